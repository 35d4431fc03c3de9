# aarampcolumn

aarampcolumn is a 10-bit single-slope column ADC for SKY130 at 1.8 V with a two-segment piecewise-linear ramp, for the column readout of a duty-cycled vision sensor. One ramp generator serves 64 columns. Each column reads a 3T pixel by delta-reset sampling and converts twice, once for the comparator's offset and once for the pixel step, with digital CDS. The ramp runs 512 clocks at the fine slope (one LSB of 500 uV a clock) and 256 clocks at twice that slope, so a row needs 128 + 768 = 896 conversion clocks at 100 MHz against 1152 for a linear ramp. The ramp generator follows the I/C piecewise-linear ramp of "ADC Techniques for Optimized Conversion Time in CMOS Image Sensors" (Section IV).

```
 IREF EN                       trim[2:0]   unit enables[15:0]
   |  |                           |               |
 +-v--v-+  bias lines  +----------v---------------v-----------+
 | bias |------------->| ramp_core (16 steered unit sinks,     |
 +------+   Voff       |  10 pF MIM) + ramp_ctrl (reset level, |
                       |  reset driver, SWRESET, SWOFFSET)     |
                       +------------------+--------------------+
                                          | ramp
                                   +------v------+
                                   | ramp_buffer |
                                   +------+------+
                                          | vramp to 64 comparators
 pixel --col--+--> column_load            |
  (3T)         +--Cp--> sum <--Cr---------+
                   comparator --> cmp --> column_counter
```

## Status

The pixel, column load, comparator and ramp buffer have first cuts. The ramp core, ramp control, bias cell, the whole-circuit bench and the model are not built yet, and every row that waits for them stands in `signoff/pending` with its reason.

## Results

| row | figure | limit | run | view |
| --- | --- | --- | --- | --- |
| buffer_stability | 70.3 deg worst (ff_cold), 12 values | at least 50 deg | `signoff run signoff/aarampcolumn.toml`, stability bench, four corners | schematic, bias lines from bench stand-ins |
| input_noise | 231.1 uV rms (longest trip-to-trip time) | at most 400 uV rms | same run, noise bench at ss_hot | schematic, estimate from .noise |

## Tools

You need the SKY130A PDK under `PDK_ROOT`, ngspice, xschem, Icarus Verilog and the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list in `signoff/pending`.

## Commands

On a fresh machine, run the main job (one bench at the typical corner) with:

```
make sim-stability CORNER=tt
```

Run the tests (script tests, then the whole sign-off) with:

```
bash .ci/run
```

which installs the Python packages in `requirements.txt` and calls `make test`.
