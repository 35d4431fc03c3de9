# aarampcolumn

aarampcolumn is a 10-bit single-slope column ADC for SKY130 at 1.8 V with a two-segment piecewise-linear ramp, for the column readout of a duty-cycled vision sensor that wakes for each frame. One ramp generator serves 64 columns. Each column reads a 3T pixel by delta-reset sampling and converts twice, once for the comparator's own offset and once for the pixel step, with digital CDS. The ramp runs 512 clocks at the fine slope (one LSB of 500 uV a clock) and 256 clocks at twice that slope, where photon shot noise hides the coarser step. A row therefore needs 128 + 768 = 896 conversion clocks at 100 MHz, against 1152 for a linear ramp. The ramp generator follows the I/C piecewise-linear ramp of "ADC Techniques for Optimized Conversion Time in CMOS Image Sensors" (Section IV), carried from a 65 nm image-sensor process to SKY130 with a 3T pixel, a cap_mim_m3_1 integration capacitor, a relaxed column pitch and a power-down with a defined wake-up.

```
 IREF  EN                        trim[2:0]   unit enables[15:0]
   |   |                            |               |
 +-v---v-+  bias lines  +-----------v---------------v------------+
 | bias  |------------->| ramp_core: 16 steered unit sinks, trim  |
 +-------+   Voff       |   segments, 10 pF cap_mim_m3_1          |
                        | ramp_ctrl: 0.80 VDD reset level, reset  |
                        |   driver, SWRESET, SWOFFSET             |
                        +--------------------+--------------------+
                                             | ramp
                                      +------v------+
                                      | ramp_buffer |  unity gain
                                      +------+------+
                                             | vramp to 64 comparators
 pixel --col--+--> column_load               |
  (3T)         +--Cp--> sum <--Cr------------+
                    comparator --> cmp --> column_counter (SystemVerilog)
```

## Blocks

Leaf cells are xschem schematics in `xschem/`, and the levels above them are hand-written SPICE in `spice/`. The logic is SystemVerilog in `rtl/`.

| cell | view | ports | function |
| --- | --- | --- | --- |
| pixel | xschem | vdd vss rst_b sel_b col pd | pfet_01v8 reset (L=0.5, so that it holds the photodiode when fast and hot), nfet_01v8_lvt follower, pfet_01v8 row select in the follower's drain |
| column_load | xschem | col vbn vcasn vss | cascoded nfet_01v8 sink of two stacked devices, about 3 uA, within 2% down to a column of 0.20 V |
| comparator | xschem | vdd vss col vramp az az_b cmp vbn | auto-zeroed nfet_01v8_lvt pair on an lvt mirror with a res_high_po shunt, inverter second stage behind a 100 fF coupling capacitor and auto-zeroed with the first, Cp and Cr of 100 fF; vbn (the bias cell's vbn_comparator line) feeds the tail and a foot device that opens the inverter in standby |
| ramp_core | xschem, Magic Tcl | vss ramp dump vbn_ramp vcas_ramp, unit, trim and fixed-segment enables with their complements | 16 cascoded units of four W=6 L=12.5 nfet_01v8 in series, trim segments, sixteen MIM plates |
| ramp_ctrl | xschem | vdd vss ramp ramp_sense dump voff swreset swreset_b swoffset swoffset_b en en_b fast_start_b vbn vcasn vbp vcasp | reset divider and filter, reset driver, SWRESET, SWOFFSET capacitor |
| ramp_buffer | xschem | vdd vss in inn out vbn vbp vcasn vcasp en | lvt folded-cascode first stage, Miller second stage |
| bias | xschem | vdd vss iref en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff vbn_comparator | mirrors the 1 uA reference into every line, holds the ramp master through standby, boosts the heavy lines at wake-up; vbn feeds the column loads and vbn_comparator the comparators, so that 64 comparators switching together do not move the loads' line |
| column | SPICE | vdd vss rst_b sel_b pd vramp az az_b cmp vbn vcasn vbn_comparator | pixel, load and comparator with the column-line wire |
| ramp_gen | SPICE | vdd vss vramp unit_en0..15 trim0..2 swreset swoffset en fast_start, bias lines | ramp_core, ramp_ctrl, ramp_buffer and the kit cells that bring each digital input in |
| aarampcolumn | SPICE | per-block supplies, iref, row controls, pd0..3, compare0..3 | bias, ramp_gen and four columns with their kit-cell drivers, as the convert bench uses them |
| reset_driver | SPICE | vdd vss in out | the row's pixel reset driver: a kit buffer that releases the row line through about 80 kOhm into 0.3 pF, so that each reset switch's channel charge drains to VDD |
| row_sequencer | SystemVerilog | clock reset_n enable trim_select, row controls, unit_enable[15:0], windows, count | the 1060-clock row with a 16-clock lead before each conversion, and the wake-up count |
| column_counter | SystemVerilog | clock reset_n compare knee[4:0] windows count row_done, code[9:0] | synchroniser, count by one then by two from 512 + k, offset subtraction, pedestal of 16, clamp |

The output code is the signal value less the offset code plus a pedestal of 16, clamped to 0..1023. The knee pin k is held at 7, from `make knee`, which runs the convert bench at tt with k = 0 (`signoff sim signoff/aarampcolumn.toml convert --corner tt --at knee=0 --samples 0`, schematic netlists with ramp_core extracted) and rounds the coarse codes' offset from the two-slope law: 6.738 LSB on commit 76b0944, with the convert bench as CI runs it (6.727 LSB on commit f875b59, after the last change to the comparator, with the former pulse clock). Derive it again with `make knee` after any change to the comparator, the bias cell or the ramp.

## Results

The figures below come from CI's run of `signoff run signoff/aarampcolumn.toml` before ramp_core was drawn, on the schematic netlists with estimated wire loads. The sign-off now simulates the extracted ramp_core, and its figures, with the ramp rows on the extracted core, are in `doc/ramp_core.md` until the next CI run. Noise is an estimate from .noise. A row not yet built stands in `signoff/pending` with its reason.

| row | figure (worst) | limit | run and corners | view |
| --- | --- | --- | --- | --- |
| convert_typical | 1.967 LSB | at most 3 LSB | convert bench at tt | schematic |
| convert_corners | 4.25 LSB at ss_hot (tt 1.967, ss_cold 3.169, ff_cold 1.711) | at most 6 LSB | convert bench at four corners, k = 11 | schematic |
| column_power | 23.27 uW | at most 50 uW | convert bench at tt, averaged over a row of the transient | schematic |
| wakeup | 0.936 us at ss_cold (0.739 to 0.936) | at most 2 us (stretch 1 us) | wakeup bench at four corners | schematic |
| standby (stretch) | 0.820 uA | at most 1 uA | standby bench at ff_cold and 85 C | schematic |
| slope_ratio | 1.9941 at ff_cold (1.9941 to 1.9993) | 1.97 to 2.03 | ramp bench at four corners, trim code 4 | schematic |
| slope_ratio_mismatch | 1.9913 to 2.0029 | 1.97 to 2.03 | ramp bench, 12 fixed-seed samples at each of four corners | schematic |
| ramp_inl_fine | 0.0075 LSB | at most 0.5 LSB | ramp bench at four corners | schematic (extracted core: see `doc/ramp_core.md`) |
| ramp_inl_coarse | 0.140 LSB | at most 0.5 LSB | ramp bench at four corners | schematic (extracted core: see `doc/ramp_core.md`) |
| ramp_psrr | 58.7 dB at ff_cold (58.7 to 60.7) | at least 36 dB | psrr bench at four corners, each segment held | schematic (extracted core: see `doc/ramp_core.md`) |
| buffer_stability | 60.1 deg at ff_cold (60.1 to 89.8) | at least 50 deg | stability bench at four corners, buffer with auto-zero closed and open, reset driver | schematic |
| input_noise | 250.2 uV rms | at most 400 uV rms | noise bench at ss_hot, longest trip-to-trip time | schematic, estimate from .noise |
| select_overdrive (project row) | 0.602 V at ss_cold | at least 0.150 V | pixel_dc bench at four corners | schematic |
| load_floor (project row) | 1.32% at ss_hot (0.47 to 1.32% at five corners and four crossings) | at most 2% | `signoff sim` of the pixel_dc bench at five corners and four crossings, not yet a CI run | schematic |
| pixel_hold (project row) | 23 mV/ms at ff_hot (15.5 at ss_hot, 0.1 at tt and ss_cold, 0 at ff_cold) | at most 100 mV/ms | `signoff sim` of the pixel_hold bench at five corners, not yet a CI run | schematic |
| knee_agreement, dnl_fine, dnl_coarse | not built | | the Python model is later work | model |
| logic_bench, logic_reset, flow_slack, flow_violations | not built | | later work | |

The fault coarse_unit_on_fine_enable (one coarse unit wired to a fine enable) fails slope_ratio at every corner in the same run. The crossing run (`signoff run signoff/crossing.toml`, in CI) met all its rows at four crossings of supply and passives.

## Tools

You need the SKY130A PDK under `PDK_ROOT`, ngspice 45, xschem, Magic with the kit's sky130A technology (for the ramp_core layout), KLayout's Python module under `PYTHON_EXE` (for the layout picture), Icarus Verilog (for the logic that runs in ngspice through d_cosim), Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`. The project needs `signoff` to judge every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list in `signoff/pending`.

## Commands

On a fresh machine, run the main job, a conversion of three rows at tt that prints each level's code against its ideal code, with:

```
make sim-convert CORNER=tt
```

Run the tests (the script tests, the whole sign-off, the drawn core's sign-off and the crossing run) with:

```
bash .ci/run
```

which installs the Python packages in `requirements.txt` and calls `make test`. Other targets: `make netlists`, `make layout` (build/layout/ramp_core.gds), `make picture` (doc/ramp_core_layout.png), `make sim-BENCH CORNER=corner` for one bench at one corner (ramp, psrr, stability, noise, wakeup, standby, pixel_dc, pixel_hold, comparator, convert), `make signoff`, `make crossing` and `make knee`.

The column drift deck, `benches/column_drift.sp`, is not a sign-off bench. It runs one row of the bias cell and two columns with the ramp held, and prints the largest drift of a column line between the first and last count of the signal conversion in LSB. Run it at one corner with `make column-drift CORNER=corner`, and add `AT=vdd=1.98` to move the supply.

## Documents

The design review table is in `doc/design_review.rst`, the design failures met while building in `doc/design-notes.md`, the crossing run of supply and passives in `doc/crossing.md`, and the ramp_core layout, its matching pattern and its extracted figures in `doc/ramp_core.md`.
