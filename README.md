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
                    comparator --> cmp --> column_latch (SystemVerilog)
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
| row_sequencer | SystemVerilog | clock reset_n enable trim_select[2:0], row controls, preread_select preread_reset, unit_enable[15:0] trim[2:0], offset_window signal_window count[9:0] row_done | the 1060-clock row with a 16-clock lead before each conversion, the count that every column latches, and the wake-up count with the pre-read of every pixel row at once |
| column_latch | SystemVerilog | clock reset_n compare, offset_window signal_window first_count count[9:0], shift shift_in, counts | one column: a two-flop synchroniser and, at its first low synchronised sample in each window, the shared count (offset: 7 bits and a flag for a comparator that never trips; signal: 10 bits and flags for a comparator low at the first count and one that never trips); passes its counts one column towards column 0 while a row is read out |
| column_readout | SystemVerilog | clock reset_n knee[4:0] signal_window last_count head, shift code[9:0] code_valid code_first | the readout path that the 64 columns share, one column a clock: the knee pin held from the signal conversion, count by one then by two from 512 + k, offset subtraction, pedestal of 16, clamp |
| column_logic | SystemVerilog | clock reset_n enable trim_select knee compare[63:0], the sequencer's controls, readout_code[9:0] readout_valid readout_first | one row sequencer, 64 column latches and the shared readout on a 10-bit bus, column 0 first from three clocks after the row; the block of the OpenROAD flow in `flow/`, a strip 960 um wide under the columns |

The output code is the signal value less the offset code plus a pedestal of 16, clamped to 0..1023. The knee pin k is held at 7, the model's k at tt: the model bench (`make sim-model CORNER=tt`, see `doc/model.md`) runs its own block simulations, finds k by a code-density search as the pin nearest the knee error among those that keep the codes about the knee within the specification's 0.7 of a step, and its project row knee_pin holds the pin in `benches/convert.sp` to that search. The datasheet, `doc/datasheet.md`, gives the pin for each corner (k = 8 at ss_hot and ss_cold, 6 at ff_cold, 7 at ff_hot). `make knee` still prints the convert bench's own knee error at k = 0.

## Results

Every figure here comes from CI's clean-clone run on commit 7403b13 (`bash .ci/run` with an empty HOME, 4880 s on 8 cores), which ended SIGNOFF PASS in all three configurations: aarampcolumn (28 of 28 rows, 4 of 4 faults), ramp_core (the drawn core alone, extracted) and crossing.

The view column says whether ramp_core was extracted in that bench; every other cell is a schematic. Noise is an estimate from .noise. Where a bench prints more than one value at a corner, the table gives the worst and says which.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | bench | view |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| convert_typical | at most 3 LSB | 1.070 LSB |  |  |  |  | convert, k = 7 | schematic, ramp_core extracted |
| convert_corners | at most 6 LSB | 1.070 | 1.688 | 1.943 | 1.485 | 1.164 LSB | convert, k = 7 | schematic, ramp_core extracted |
| convert_mismatch (project row) | at most 3 LSB | 1.875 LSB (1.255 to 1.875 over 3 samples) |  |  |  |  | convert, 3 fixed-seed samples | schematic, ramp_core extracted |
| column_drift (project row) | at most 0.5 LSB | 0.330 | 0.445 | 0.328 | 0.290 | 0.425 LSB | convert | schematic, ramp_core extracted |
| column_power | at most 50 uW | 20.43 uW |  |  |  |  | convert, averaged over a row | schematic, ramp_core extracted |
| wakeup | at most 2 us | 1.407 | 1.430 | 1.430 | 1.381 | 1.518 us | wakeup, worst of 8 us and 1 ms of standby | schematic, ramp_core extracted |
| wakeup_stretch (stretch, unmet) | at most 1 us | 1.407 | 1.430 | 1.430 | 1.381 | 1.518 us | wakeup | schematic, ramp_core extracted |
| wakeup_power_up (project row) | at most 2 us | 1.450 | 1.487 | 1.473 | 1.380 | 1.632 us | wakeup_power, worst of 1 us and 1 ms supply ramps | schematic, ramp_core extracted |
| standby (stretch) | at most 1 uA |  |  |  | 0.926 uA at 85 C, the block alone; with the 1 uA reference about 1.93 uA, over the 1 uA stretch goal |  | standby, without the reference | schematic, ramp_core extracted |
| slope_ratio | 1.97 to 2.03 | 1.9967 | 1.9990 | 1.9993 | 1.9922 | 1.9905 | ramp, trim code 4 | schematic, ramp_core extracted |
| slope_ratio_mismatch | 1.97 to 2.03 | 1.993 to 2.000 | 1.996 to 2.001 | 1.996 to 2.003 | 1.989 to 1.996 | 1.989 to 1.994 | ramp, 12 fixed-seed samples a corner | schematic, ramp_core extracted |
| ramp_inl_fine | at most 0.5 LSB | 0.0038 | 0.0026 | 0.0023 | 0.0086 | 0.0354 LSB | ramp | schematic, ramp_core extracted |
| ramp_inl_coarse | at most 0.5 LSB | 0.168 | 0.034 | 0.008 | 0.204 | 0.087 LSB | ramp | schematic, ramp_core extracted |
| core_inl | at most 0.5 LSB | 0.286 | 0.063 | 0.008 | 0.262 | 0.107 LSB | core (ramp_core configuration), worse segment | extracted |
| ramp_psrr | at least 36 dB | 55.2 | 56.0 | 56.1 | 54.4 | 54.2 dB | psrr, worse of the fine and coarse holds | schematic, ramp_core extracted |
| buffer_stability | at least 50 deg | 62.5 | 64.7 | 68.6 | 59.7 | 59.3 deg | stability, worst of the three loops (the reset driver's) | schematic, ramp_core extracted |
| input_noise | at most 400 uV rms |  | 199.0 uV rms |  |  |  | noise, longest trip-to-trip time | schematic, estimate from .noise |
| knee_agreement | at most 1 LSB | 0.129 | 0.104 | 0.066 | 0.044 | 0.102 LSB | model | model against schematic, ramp_core extracted |
| dnl_fine | at most 0.7 step | 0.51 | 0.50 | 0.49 | 0.46 | 0.54 step | model, k found at each corner | model |
| dnl_coarse | at most 0.7 step | 0.17 | 0.185 | 0.195 | 0.175 | 0.15 step | model, k found at each corner | model |
| knee_pin (project row) | held pin less k, 0 at tt | 0 (k = 7) |  |  |  |  | model; k = 8, 8, 6 and 7 at the other corners | model |
| knee_band (project row) | at most 0.5 LSB | 0.285 | 0.279 | 0.310 | 0.268 | 0.252 LSB | model, second row through the knee band | model against schematic, ramp_core extracted |
| model_noise (project row) | at most 400 uV rms |  | 199.1 uV rms |  |  |  | model, longest trip-to-trip time | model on .noise of the schematic |
| comparator_knee_spread (project row) | sigma at most 0.1666 LSB | 0.082 | 0.085 | 0.094 | 0.120 | 0.116 LSB | comparator, 100 fixed-seed samples a corner | schematic |
| select_overdrive (project row) | at least 0.150 V | 0.876 | 0.778 | 0.602 | 0.993 | 1.169 V | pixel_dc | schematic |
| load_floor (project row) | at most 2% | 0.76 | 1.32 | 0.51 | 0.47 | 1.20% | pixel_dc | schematic |
| pixel_hold (project row) | at most 100 mV/ms | 0.1 | 15.5 | 0.1 | 0.1 | 23.1 mV/ms | pixel_hold | schematic |
| logic_bench | 0 mismatches | 0 of 1280 codes |  |  |  |  | logic | RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 |  |  |  |  | logic, reset test | RTL in Icarus |
| flow_slack | at least 0 ns | 0.1279 ns (hold, fast corner; setup 2.814 ns at the slow corner) |  |  |  |  | flow, 5% derate | routed column_logic, sky130_fd_sc_hd slow and fast Liberty |
| flow_violations | 0 | 0 (0 routing DRC, 0 antenna nets) |  |  |  |  | flow | routed column_logic |

Wake-up is met. Against the awake operating point the held ramp level is within 250 uV for good 1.34 to 1.52 us after enable, after 8 us and after 1 ms of standby, and 1.38 to 1.63 us after enable at the first enable after a supply ramp of 1 us or 1 ms, at every corner; 2 ms after enable every case is within 6 uV of its final value. The last of that time is the bias cell's hand-over at the end of fast start (wake-up clock 120), which moves the held ramp by a few mV for 0.14 to 0.43 us. The reset driver's local bias now draws 8 uA rather than 2 uA, so that the driver has settled before fast start ends after power-up; with the change standby is 0.926 uA at ff_cold and 85 C and ramp_psrr and buffer_stability hold at every corner (Design notes, section Reset level at wake-up). The wakeup bench holds the level for 2 ms in its long-standby case, and the wakeup_power bench for 2 ms after each supply ramp.

The same run caught every fault: coarse_unit_on_fine_enable fails slope_ratio, comparator_pair_nfet fails input_noise and, as comparator_pair_nfet_model, the model's noise row, count_by_two_early fails logic_bench, and in the ramp_core configuration top_plates_off_ramp fails LVS, where the drawn core has no DRC error and an LVS match. At the four crossings the worst figures are a slope ratio of 1.9904, a coarse INL of 0.236 LSB, a phase margin of 55.0 deg, a wake-up of 1.568 us (ff, 1.62 V, 85 C, passives low, after 1 ms of standby), a select overdrive of 0.602 V and a load error of 1.32%.

The convert bench carries its 60 further columns as four scaled copies of 15 complete columns, each with its own mismatch draw, written at build time from the leaf netlists by `scripts/scale_cells.py`; no deck puts m= on a cell of the project's own. In that run the slowest benches were the convert bench (24.5 to 25.2 minutes a run at the five corners and 16 to 17 minutes for each of its three mismatch samples, with every core busy), the comparator's 500 samples (20.5 minutes), the model bench (16 to 17 minutes a corner) and the flow (11 minutes on four threads), and the faults took 813 s after the benches. At 4880 s the run is over the 40 minutes that CI may take. On commit 588cb32 the same convert bench took 7.8 to 9.7 minutes a run and the whole run 1746 s; the wakeup bench (4 to 10 minutes a corner in this run) and the wakeup_power bench (1.4 to 1.6 minutes a corner) came since. CI's length is still open.

The knee error that the pin corrects moves with the corner: the model bench gives 7.01 LSB at tt, 8.18 at ss_hot, 8.34 at ss_cold, 6.17 at ff_cold and 6.83 at ff_hot, and its own whole-circuit row agrees within 0.135 LSB at every corner. A column at 3 sigma of the comparator's spread reaches a knee DNL of 0.76 to 0.89 of the fine step with the pin set for its corner, so it does not keep within 0.7; the datasheet gives each corner.

Outside CI, `make ramp-mismatch` runs 100 fixed-seed samples of the ramp bench at tt and writes the slope ratio's mean and 3 sigma to `doc/slope_ratio_mismatch.md`.

## Tools

You need the SKY130A PDK under `PDK_ROOT`, ngspice 45, xschem, Magic with the kit's sky130A technology (for the ramp_core layout), KLayout's Python module under `PYTHON_EXE` (for the layout picture), Icarus Verilog (for the logic that runs in ngspice through d_cosim), Python 3 with numpy, scipy, pytest and matplotlib (for the datasheet's curves), the kit's OpenROAD flow under `FLOW_HOME` (for the column logic's flow), and the sign-off command `signoff`. The project needs `signoff` to judge every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list in `signoff/pending`.

## Commands

On a fresh machine, run the main job, a conversion of three rows at tt that prints each level's code against its ideal code, with:

```
make sim-convert CORNER=tt
```

Run the tests (the script tests, the whole sign-off, the drawn core's sign-off and the crossing run) with:

```
bash .ci/run
```

which installs the Python packages in `requirements.txt` and calls `make test`. Other targets: `make netlists`, `make layout` (build/layout/ramp_core.gds), `make picture` (doc/ramp_core_layout.png), `make sim-BENCH CORNER=corner` for one bench at one corner (ramp, psrr, stability, noise, wakeup, wakeup_power, standby, pixel_dc, pixel_hold, comparator, convert, model), which runs the nominal circuit alone unless you add `SAMPLES=N` for N mismatch samples as well, `make model-test` for the model's tests alone, `make signoff`, `make crossing`, `make knee`, `make ramp-mismatch`, `make logic` (the logic bench and reset test), `make flow` (the OpenROAD flow of the column logic) and `make flow-picture`.

The column drift deck, `benches/column_drift.sp`, is not a sign-off bench. It runs one row of the bias cell and two columns with the ramp held, and prints the largest drift of a column line between the first and last count of the signal conversion in LSB. Run it at one corner with `make column-drift CORNER=corner`, and add `AT=vdd=1.98` to move the supply.

The bright-light deck, `benches/bright_light.sp`, is not a sign-off bench either. It runs the same row with one column far above full scale, whose photodiode integrates again from its reset, and prints the photodiode's slope and the column's step above its auto-zero level at the first count, at count 32 and at the last count. Run it with `make bright-light CORNER=corner AT=photocurrent=1n,2n`. The datasheet derives the light level at which delta-reset sampling loses the full code and reads dark from it.

## Documents

The datasheet, a user guide with the pins, the row timing, every result at every corner and the main curves, is `doc/datasheet.md`; `python3 scripts/datasheet_plots.py build/signoff/aarampcolumn/spec doc` draws its curves from the last `signoff run` into `doc/`. The design review table is in `doc/design_review.rst`, the design failures met while building in `doc/design-notes.md`, the crossing run of supply and passives in `doc/crossing.md`, the ramp_core layout, its matching pattern and its extracted figures in `doc/ramp_core.md`, the slope ratio over 100 mismatch samples in `doc/slope_ratio_mismatch.md`, the model, its knee search and its bench in `doc/model.md`, and the logic, its benches and its flow in `doc/logic.md`.
