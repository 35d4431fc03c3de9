# aarampcolumn datasheet

aarampcolumn is a 10-bit single-slope column ADC for SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C) with a two-segment piecewise-linear ramp. One ramp generator, buffer and bias cell serve 64 columns. Each column reads a 3T pixel by delta-reset sampling (DRS) and converts twice in every row, once for its comparator's offset and once for the pixel's step, and subtracts the two codes (digital CDS). The ramp falls at the fine slope, one LSB of 500 uV a clock at tt, for 512 clocks and at twice that slope for 256 more, so a row needs 128 + 768 = 896 conversion clocks at 100 MHz, against 1152 for a linear ramp. The ramp generator follows the I/C piecewise-linear ramp of "ADC Techniques for Optimized Conversion Time in CMOS Image Sensors" (Section IV); the changes from that design are listed below.

You drive the block with a 100 MHz clock, an enable and a 1 uA reference current. After enable rises it wakes in 150 clocks, pre-reads every pixel row once and raises ready; from then on it converts one pixel row every 1060 clocks (10.6 us) and reads the 64 codes out one a clock.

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
                    comparator --> compare --> column_logic (row_sequencer, 64 column_latch, column_readout)
```

## Pins

The analog pins are those of the `aarampcolumn` subcircuit in `spice/aarampcolumn.spice` and of `ramp_gen` and `column` below it; the digital pins are those of `column_logic` in `rtl/column_logic.sv`, which holds the row sequencer, the 64 column latches and the readout that they share.

| pin | direction | function |
| --- | --- | --- |
| vdd_shared, vdd_column0..3, vdd_logic, vss | supply | 1.8 V supplies of the shared blocks, of each column and of the logic and kit cells; ground (the SPICE top holds four of the 64 columns, as the benches use it) |
| iref | in | 1 uA reference current into the bias cell; keep it on in standby, because the held ramp master is fed from it |
| pd0..3 | analog | the photodiode node of each column's bench pixel; in a sensor the pixel array takes its place |
| clock | in | 100 MHz |
| reset_n | in | asynchronous reset, low active |
| enable | in | wake the block; low puts every current path except the held ramp master in standby |
| ready | out | high from wake-up clock 150; the first row starts there |
| preread_select, preread_reset | out | the wake-up pre-read: the sensor's row driver applies them to every pixel row at once (select from wake-up clock 16 until ready, reset for clocks 16 to 45) |
| select, pixel_reset_b | out | the addressed pixel row's select and reset (low active) |
| trim_select[2:0] | in | ramp trim code; 4 is the middle code |
| knee[4:0] | in | the knee pin k, signed, -16 to 15; each row is decoded with the pin held at its last signal count |
| compare0..3 (SPICE top), compare[63:0] (column_logic) | out, in | each column's comparator output, through one kit buffer, into its column latch |
| readout_code[9:0], readout_valid, readout_first | out | one column's code a clock, column 0 first, starting three clocks after the row is done |

### Knee pin

Each column latches the shared count at its trip, and the readout counts it by one up to count 512 + k and by two from there, so that the trips delayed by the buffer's lag and by the comparator's slower response to the fine slope land on the coarse law. Hold k at the value for your operating corner. The table gives the k that the model's code-density search finds at each corner: the whole number that makes the codes about the knee closest to one step wide. The benches hold k = 7, the value at tt.

| corner | VDD, temperature | k from the model | knee error E, model | knee error, whole circuit | worst DNL with that k (fine, coarse) | worst DNL about the knee with k held at 7 |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.80 V, 27 C | 7 | 7.013 LSB | 6.878 LSB | 0.51, 0.175 | 0.51 |
| ss_hot | 1.62 V, 85 C | 8 | 8.177 LSB | 8.086 LSB | 0.50, 0.185 | 0.36 |
| ss_cold | 1.62 V, -20 C | 8 | 8.342 LSB | 8.295 LSB | 0.49, 0.195 | 0.35 |
| ff_cold | 1.98 V, -20 C | 6 | 6.165 LSB | 6.107 LSB | 0.45, 0.175 | 0.65 |
| ff_hot | 1.98 V, 85 C | 7 | 6.831 LSB | 6.726 LSB | 0.54, 0.15 | 0.54 |

The model's search takes, among the pins that keep the codes about the knee within the specification's 0.7 of a step, the one nearest the knee error E, so that the coarse codes sit as near the two-slope law as that bound allows; a pin below E starts the count by two early and leaves the coarse codes E - k high. The figures come from CI's run on commit 588cb32 (model bench, schematic with ramp_core extracted); the whole-circuit knee error is the model bench's own one-row run, and the last column takes the worst DNL about the knee that the search printed for k = 7 at each corner.

Temperature and supply move k by up to two: it rises when slow and falls when fast. With k held at 7, the coarse codes sit about 1.4 LSB higher at ss_cold than at tt, which the convert bench's code error at ss_cold includes.

### Trim pins

trim_select steers three binary segments of the ramp's shared master (drawn as 0.08, 0.16 and 0.32 of a unit) onto the coarse units or to dump, while a fixed copy of the middle code's segments runs with the fine units. At the middle code 4 both groups carry the same current and the slope ratio is two by construction. The trim covers -1.6% to +1.1% of the ratio at tt (codes 0 and 7 in the table). The segments' drawn shares are not their currents: the narrow segments carry less than their drawn share, 0.066, 0.116 and 0.270 of a unit at tt, so the steps are unequal, 0.25% to 0.44% of the ratio. The slope-ratio rows below hold the pins at code 4.

| trim_select | slope ratio at tt | at ss_hot | at ss_cold | at ff_cold | at ff_hot |
| --- | --- | --- | --- | --- | --- |
| 0 | 1.9644 | 1.9675 | 1.9683 | 1.9589 | 1.9568 |
| 4 (middle) | 1.9966 | 1.9990 | 1.9993 | 1.9922 | 1.9904 |
| 7 | 2.0180 | 2.0182 | 2.0190 | 2.0164 | 2.0140 |

From CI's run on commit 588cb32, ramp bench (schematic with ramp_core extracted); the coarse over fine slope at the buffer output.

### Enable, ready and the pre-read

| wake-up clocks | action |
| --- | --- |
| 0 to 119 | fast_start high: the heavy bias lines start from boosted diodes, the reset level's filter node is held on its divider tap; every comparator in auto-zero |
| 16 to 45 | preread_select and preread_reset high: every pixel row selected and reset together |
| 46 to 149 | preread_select high: every row selected, the column lines settle on the reset level |
| 150 | ready high, preread_select low; the first row's select phase starts |

A pixel last reset while deselected (in standby every row is held in reset) is lifted above VDD on its first select through the drain-side select and leaks back for microseconds. The pre-read makes every pixel's last reset one taken while selected. Without it the wakeup bench's first row read its column 238 mV off the second row's; with it, 0.3 to 2.8 mV (run named in Results).

## Row timing

| row clocks | phase | action |
| --- | --- | --- |
| 0 to 47 | select | the row selected; the column settles to the integrated level; SWRESET holds the ramp at its reset level |
| 48 to 79 | auto-zero | every comparator zeroes on its column |
| 80 to 83 | release | auto-zero opens, then SWRESET at clock 82 |
| 84 to 99 | offset lead | SWOFFSET lifts the ramp by about 16 mV (32 LSB) while the units run into dump, so every comparator is high before the first count |
| 100 to 227 | offset conversion | 8 units; count 0 to 127 |
| 228 to 275 | ramp and pixel reset | units off, SWOFFSET down, SWRESET closed; the pixel reset for clocks 236 to 251; the column rises by the pixel's step |
| 276 to 291 | signal lead | SWRESET opens, SWOFFSET lifts the ramp from clock 277 |
| 292 to 1059 | signal conversion | 8 units for 512 clocks, 16 units for 256; count 0 to 767 |

The code is the signal value less the offset code plus a pedestal of 16, clamped to 0 to 1023. A comparator that never trips gives 1023, and one still low at the first count gives 0. The offset step spends the first 32 codes of the signal conversion, so the usable column step is about 490 mV at tt and scales with the ramp's swing at the other corners.

## Results

Each figure names its run and its view. Schematic means the leaf cells' xschem netlists; wherever a bench holds ramp_core, it is simulated from its extracted layout (capacitance only), and `extracted` marks a row on that layout alone. Noise figures are estimates from .noise. Where a bench prints more than one value at a corner, the table gives the worst.

Every figure here comes from CI's clean-clone run on commit 7403b13 (`bash .ci/run` with an empty HOME, 4880 s on 8 cores), which ended SIGNOFF PASS in all three configurations: aarampcolumn (28 of 28 rows, 4 of 4 faults), ramp_core (the drawn core alone, extracted) and crossing.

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

The same run caught every fault: coarse_unit_on_fine_enable fails slope_ratio, comparator_pair_nfet (the comparator's input pair drawn from the kit's nfet_01v8 symbol at its default size) fails input_noise and, as comparator_pair_nfet_model, the model's own noise row, count_by_two_early (the shared readout's count by two starting a clock early) fails logic_bench, and top_plates_off_ramp fails the drawn core's LVS, which otherwise matches with no DRC error.

## Knee DNL of one column

The DNL rows judge the model, which has no mismatch. A single column's comparator moves its own knee error by its delay spread, whose 3 sigma the comparator bench gives (row comparator_knee_spread); added to the model's worst DNL about the knee it bounds the worst column at each corner, with the pin set for that corner.

| corner | model's worst fine DNL | comparator 3 sigma | worst column, fine | model's worst coarse DNL | worst column, coarse (3 sigma over the two-LSB step) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.51 | 0.245 | 0.76 | 0.175 | 0.30 |
| ss_hot | 0.50 | 0.256 | 0.76 | 0.185 | 0.31 |
| ss_cold | 0.49 | 0.282 | 0.77 | 0.195 | 0.34 |
| ff_cold | 0.45 | 0.359 | 0.81 | 0.175 | 0.36 |
| ff_hot | 0.54 | 0.347 | 0.89 | 0.15 | 0.32 |

Both columns of figures come from CI's run on commit 588cb32 (model bench and comparator bench, 100 fixed-seed samples a corner).

A column at 3 sigma does not keep within 0.7 of the fine step at any corner: it reaches 0.76 to 0.89. The coarse codes keep within 0.36 of their step. A pin nearer the least DNL narrows this (k = 6 at tt gave 0.33 about the knee in the model), but it leaves the coarse codes a further LSB above the law, and with the further columns carried as scaled groups with their own draws one of the convert bench's mismatch samples then read 3.234 LSB at a knee level, over that row's 3 LSB; the pin nearest the knee error within the specification's 0.7 trades the one against the other.

## Curves

`scripts/datasheet_plots.py` draws these from a signoff run's folders (`python3 scripts/datasheet_plots.py build/signoff/aarampcolumn/spec doc/`); the ones here come from CI's clean-clone run on commit 588cb32 (`bash .ci/run`).

| curve | picture | run |
| --- | --- | --- |
| codes against column step across the knee, model and whole circuit | ![knee codes](knee_codes.png) | model bench, five corners |
| DNL about the knee, each corner with its own k | ![DNL](dnl.png) | model bench, five corners |
| noise sources at ss_hot, referred to the column | ![noise](noise.png) | model bench, ss_hot |
| wake-up of the held ramp level against the awake operating point, after 8 us of standby | ![wake-up](wakeup.png) | wakeup bench, run 1, five corners, `signoff sim` on commit ac6ec5f |
| slope ratio over mismatch | ![slope ratio](slope_ratio_mismatch.png) | ramp bench, 12 samples a corner |
| pixel transfer | ![pixel transfer](pixel_transfer.png) | pixel_dc bench, five corners |
| ramp_core layout | ![ramp_core](ramp_core_layout.png) | `make picture` from `make layout` |
| routed column logic | ![column_logic](column_logic_layout.png) | `make flow-picture` after `make flow` on commit 3d15223 (960 by 100.64 um) |

The noise plot's shot noise rows are those of a photodiode step of 0.05 to 0.50 V on the bench's 14 fF photodiode; the pixel reset and shot noise are outside the 400 uV row.

## Changes from the reference design

The ramp generator of aarampcolumn follows the I/C piecewise-linear ramp of "ADC Techniques for Optimized Conversion Time in CMOS Image Sensors" (Section IV). That design reads a 13 Mpixel sensor with a 1.1 um pixel in a 65 nm 1P5M CMOS image-sensor process. aarampcolumn keeps its principle: a thermometric array of unit current sinks discharges an integration capacitor, the slope doubles at the knee so that the ratio of the two segments is a power of two, SWOFFSET and SWRESET place an offset before the ramp and reset the capacitor, a buffer keeps comparators that switch together from distorting the ramp, and each column converts twice for digital CDS. The table gives each change and its reason. Where the paper says nothing about a point, the table says so.

| topic | reference design | aarampcolumn | reason |
| --- | --- | --- | --- |
| process | 65 nm 1P5M CMOS image-sensor process (Section IV) | SKY130 at 1.8 V (1.62 to 1.98 V), -20 to 85 C | The SKY130A kit is the process this block is built in. Every first stage and every PMOS load that sets a signal node uses lvt devices, because the kit's pfet_01v8 has a threshold near 1.1 V when slow and cold. |
| pixel and CDS | D-CDS converts the pixel's reset level and its signal level (Section II). The paper neither draws its pixel nor names its type, beyond a 13 Mpixel BSI sensor with a 1.1 um pixel. This datasheet takes it as a pinned photodiode read through a transfer gate, whose reset and signal samples share one reset (true CDS). | A 3T pixel (pfet_01v8 reset, nfet_01v8_lvt follower, drain-side pfet_01v8 select) read by delta-reset sampling. The comparator is auto-zeroed on the integrated level, the pixel is then reset, and the column's rise is converted. The first conversion measures the comparator's own offset. | The kit offers a plain junction photodiode cell but no pinned photodiode or transfer gate. Delta-reset sampling removes the follower's offset and the comparator's offset, but the two samples belong to different resets, so the pixel's reset noise stays in the code, and a pixel far above full scale can read dark (see Bright light and delta-reset sampling). |
| integration capacitor | An integration capacitance distributed in the columns, whose value the paper does not give. Three trim bits cover lot-to-lot mismatch of "the fringe capacitances" (Section IV). | 10 pF of cap_mim_m3_1 as sixteen plates of 17.21 by 17.21 um in one 4 by 4 block of the drawn ramp_core, above the unit array. The plates total 9.64 pF, so that the ramp node holds 10.0 pF at tt with its wiring. | The MIM is the kit's densest linear capacitor (about 2.0 fF/um2). Its kTC noise on 10 pF is about 20 uV. The paper itself asks for a large integration capacitance because of the kTC noise of its two resets. One block on the axis of the unit array keeps the ramp node short, and both unit groups discharge the same sixteen plates through the same path. The slope moves with the MIM corner (1.778 to 2.231 fF/um2), while the slope ratio does not. |
| ramp distribution | The paper lists an integration capacitance, a buffer, a comparator and a ripple counter as the parts of its column-parallel ADC, and distributes the integration capacitance in the columns (Section IV). | One ramp generator, with its 10 pF in one block, and one unity-gain ramp_buffer (lvt folded-cascode first stage, Miller second stage) drive all 64 comparators. | With 64 columns one capacitor and one buffer cost little power per column (a budget of 100 uA for the buffer is 1.6 uA a column). The buffer is designed for the 7 pF that the comparators' Cr present while auto-zero is closed. |
| column pitch | 2.2 um, twice the pixel pitch, with converters at the top and bottom of the array (Section IV) | Relaxed. The column is not drawn yet, so no pitch is given here. Each column holds five cap_mim_m3_1 plates of 6.92 by 6.92 um (Cp, Cr, two hold plates and the second stage's coupling capacitor), an nfet_01v8_lvt input pair of W=5 L=0.5, and a load sink of two nfet_01v8 W=12 L=2 in series. | One MIM plate alone is three times as wide as 2.2 um. The input pair is sized for the noise limit, and the load's stacked sink holds its current within 2% down to a column of 0.20 V. With 64 columns a row is short, so the column can take the width that these devices need. |
| power-down and wake-up | Not described. The paper's sensor reads 13 Mpixel at 55 frames/s and mentions no standby. | EN low opens every current path except the held ramp master. Wake-up to a ramp reset level within 250 uV of the awake operating point's and a ready comparator takes 1.34 to 1.52 us after standby of 8 us or 1 ms and 1.38 to 1.63 us at the first enable after power-up, against a limit of 2 us (Results). Standby is 0.926 uA at ff_cold and 85 C for the block alone (standby bench, `signoff sim` on commit ac6ec5f); the 1 uA reference must keep flowing to feed the held ramp master, so with it standby is about 1.93 uA, over the stretch goal of 1 uA. | The sensor is duty-cycled and wakes for each frame. The heavy bias lines (about 17 pF on the units' gate line and 16 pF on the column loads' line) are held through standby or fast-started, because a diode of a few uA would need 9 to 18 us to charge them. |
| unit array and gain | An 11-bit thermometric array. 8 bits set the analog gain from 0.25 to 16, and the slope spans 30 mV/us to 0.5 V/us in 1 mV/us steps. | 16 thermometric units: 8 run in the fine segment (50 mV/us, one LSB of 500 uV a clock at 100 MHz) and all 16 in the coarse segment. The gain is fixed. | The specification asks for one 512 mV range. Programmable analog gain, with a four-segment ramp, is later work. |
| unit current and master | Not described. The paper gives no unit current and does not say how the units are biased. | 60.1 nA a unit, each unit four nfet_01v8 W=6 L=12.5 in series under a cascode, steered between the ramp and a dump node. All units and trim segments share one master gate line. | Long units keep the unit mismatch near 0.55%. A master for each group would put the difference of the two masters into the slope ratio at half its size. Steering, rather than switching, keeps each cascode node up, so the knee is a clean current step. |
| trim | 3 bits trim the lot-to-lot mismatch of the fringe capacitances and the integration current. | 3 bits steer binary segments of the shared master (drawn as 0.08, 0.16 and 0.32 of a unit, at the unit's length) onto the coarse group or to dump, and a fixed copy of 0.32 of a unit (drawn) runs with the fine group. The segments carry 0.066, 0.116 and 0.270 of a unit at tt, less than their drawn shares. This trims the slope ratio from -1.6% to +1.1% at tt in unequal steps of 0.25% to 0.44%, with a ratio of exactly two at the middle code. The absolute slope is not trimmed. | The ratio sets the DNL at the knee, while the absolute slope sets only the gain, which moves with the MIM and is given as a figure. The fixed copy makes both groups equal at the middle code, so the segments' width errors cancel there. |
| knee correction | The comparator delay changes with the slope, D-CDS linearises the first segment only, and a digital calibration algorithm beside the array corrects the knee, with +/-0.5 LSB of DNL after calibration (Section IV). | Each column latches the shared count at its trip, and the readout that the 64 columns share counts it by one, then by two from count 512 + k. The whole-number knee pin k (held at 7, the model's k at tt) corrects the knee error in the count itself. | A pin in the counter needs no post-processing of the data. The knee error moves with the corner by about 2 LSB (7.01 LSB at tt, 8.34 LSB at ss_cold), so the pin is given for each corner once the model finds it. |
| reset level | A regulator makes the reset voltage with 63 dB of PSRR above 100 kHz, to keep line noise under 15 uV rms. | 0.80 VDD from a res_high_po divider, filtered below 1 kHz, driven onto the capacitor by a reset driver. The ramp's supply rejection is 54.3 to 56.1 dB at 100 kHz against a limit of 36 dB (CI's run on commit ba8821a, psrr bench, schematic with ramp_core extracted). | A ratio of VDD keeps the ramp within the buffer's range at every supply and does not follow the resistor corner. The specification's line-noise limit is 36 dB. |
| offset step | SWOFFSET generates an offset before the ramp starts. The paper does not say what drives it. | SWOFFSET moves a plate between VSS and Voff, a quiet level from the bias cell, and lifts the ramp by about 32 LSB. It acts in a 16-clock lead before each conversion, while the units still run into dump. | A plate driven from VDD would couple the supply onto the held ramp. An auto-zeroed comparator rests at its trip point, so the lead drives every comparator high before the first count. |
| counter | Ripple counter in each column | One synchronous SystemVerilog count shared by the 64 columns; each column keeps a synchroniser and the counts it latched, and one shared readout applies the knee law, the offset subtraction, a pedestal of 16 codes and a clamp to 0 to 1023, one column a clock | The pedestal keeps dark-level noise from being clipped at code 0. A law and a subtractor built once, rather than in every column, halve the logic's cells. |
| timing and power | A row time of 5.5 us at 55 frames/s. Two segments cut the conversion time by 25%. 25 uW per column (Table 1). The paper does not give the clock rate. | 1060 clocks of 10 ns (10.6 us) a row. The two conversions take 128 + 768 = 896 clocks, against 1152 for a linear ramp (22% fewer, or 25% fewer in the signal conversion alone). 19.71 uW per column at tt, against a limit of 50 uW (CI's run on commit ba8821a, convert bench). | The specification sets the 100 MHz clock and the 896 conversion clocks. The row adds the select, auto-zero and pixel reset phases and the two leads. The power is held by the specification's limit. |

## Pixel transfer

The pixel's follower drives the column through the cascoded column load. The table gives the transfer at each corner from the pixel_dc bench, which sweeps the photodiode node of a selected pixel from VDD to 0 V in 5 mV steps, with a deselected pixel at its reset level on the same column and the load biased from the bias cell. All figures are on the schematic, from

```
signoff sim signoff/aarampcolumn.toml pixel_dc --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 1
```

on commit 4be2f7d. Each corner takes about 7 s on one core.

| corner | VDD | column reset level | gain near reset | gain mid-range | select overdrive | follower vds less vdsat | lowest column | load floor (2%) | load current at reset | load current error at 0.20 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.80 V | 1.046 V | 0.894 (0.892) | 0.886 | 0.876 V | 0.611 V | 0 V | 0.158 V | 2.750 uA | 0.76% |
| ss_hot | 1.62 V | 0.876 V | 0.883 (0.882) | 0.876 | 0.778 V | 0.566 V | 0 V | 0.179 V | 2.798 uA | 1.32% |
| ss_cold | 1.62 V | 0.834 V | 0.889 (0.887) | 0.880 | 0.602 V | 0.649 V | 0 V | 0.143 V | 2.741 uA | 0.51% |
| ff_cold | 1.98 V | 1.220 V | 0.903 (0.902) | 0.896 | 0.993 V | 0.645 V | 0 V | 0.141 V | 2.695 uA | 0.47% |
| ff_hot | 1.98 V | 1.260 V | 0.896 (0.895) | 0.890 | 1.169 V | 0.564 V | 0 V | 0.176 V | 2.788 uA | 1.20% |

The gain near reset is taken over the first 100 mV of the photodiode below VDD, with the least gain of any 10 mV step in that span in parentheses. The mid-range gain is taken from 0.25 V to 0.35 V below VDD. The select overdrive is that of the drain-side pfet_01v8 select with the pixel at its reset level, and the project row select_overdrive asks for at least 0.150 V. The lowest column is the column with the photodiode at 0 V, where the follower is off and the load pulls the column to ground (under 1 uV at every corner). The load floor is the lowest column at which the load still carries 98% of its current at the reset level, and the load current error is the change of that current at a column of 0.20 V, which the project row load_floor holds within 2%.

The gain stays between 0.876 and 0.903 from the reset level down to mid-range at every corner, so the column step is close to 0.89 times the photodiode step. The transfer stays nearly linear down to a column of 0.20 V (gain 0.86 from 0.40 to 0.20 V), which the photodiode reaches at 0.78 to 0.90 V. Below that the follower runs out of current and the column bends down to within 1 mV of 0 V, which it reaches with the photodiode at 0.31 to 0.49 V. The usable full scale of the ramp (about 490 mV at tt) takes the column from its reset level down to 0.56 V at tt and to 0.42 V at ss_cold, well above the load floor.

`scripts/datasheet_plots.py` draws the column against the photodiode at the five corners as `pixel_transfer.png`, from the `pixel_transfer.txt` that each pixel_dc run writes into its run folder.

## Bright light and delta-reset sampling

Delta-reset sampling measures the column's rise when the pixel is reset after the comparator has been auto-zeroed on the integrated level. The pixel is reset from row clock 236 to 251 and released at clock 252. From then on the photodiode integrates again, so during the signal conversion (clock 292 to 1060) the column falls back towards its auto-zeroed level at a rate set by the photocurrent over the photodiode capacitance. Within full scale this fall costs only a small share of the step, at most t/T of it for a trip at time t after the release and an integration time T (0.8% for a full-scale pixel at 1 ms, 0.08% at 10 ms). For a pixel far above full scale the integrated level has reached the bottom of the column's range, and the step that the comparator sees shrinks while the ramp runs. Two things can then go wrong. When the step left at the last count is smaller than the ramp's usable swing, the comparator trips and the code falls below the full code. When the step is gone before the ramp has passed its reset level after the offset step, the code is the dark code of 16.

### Equations

| symbol | meaning |
| --- | --- |
| V_R | column reset level (pixel_dc) |
| V_F | column level at auto-zero for a pixel far above full scale, the lowest column (0 V) |
| A | usable full scale at the column: the ramp's swing less the 32-LSB offset step, 992/1024 of the swing |
| dV_FS | photodiode swing that moves the column by A from its reset level, about A / 0.89 |
| V_D | photodiode level at which the column is within one LSB of V_F (0.29 to 0.46 V) |
| T | integration time |
| L | light level in multiples of full scale, so that the pixel integrates a column step of L times A in T |
| t_1, t_32, t_2 | time from the reset release to the first count (40 clocks, 0.40 us), to count 32 (0.72 us) and to the end of the conversion (808 clocks, 8.08 us) |

A light level L gives a photocurrent of L C_pd dV_FS / T, so after the release the photodiode falls at s = L dV_FS / T and the column, while the follower tracks, at about L A / T. The step above the auto-zero level is then

S(t) = V_R - V_F - L A t / T.

The comparator does not trip, and the code is the full code, while S(t_2) is at least A:

L_full = (V_R - V_F - A) T / (A t_2).

The column reaches its auto-zero level once the photodiode has fallen to V_D, where the follower is off. If that happens before count 32, where the ramp returns to its reset level after the offset step, the comparator trips at the offset conversion's own count and the code reads dark:

L_dark = (V_DD - V_D) T / (dV_FS t_32).

The photodiode capacitance C_pd cancels from both thresholds. It enters only through the ratio of photocurrent to capacitance, so a photodiode of another capacitance gives the same thresholds in multiples of full scale, while the photocurrents scale with it. Both thresholds scale with T, so the figures at 10 ms are ten times those at 1 ms.

The equations assume that the column follows the photodiode. The column load can pull the column down only at its current over the column's capacitance. The bright-light runs below show the column falling at 2.0 to 2.1 V/us at 12,000 times full scale, which is the load's 2.7 uA into about 1.3 pF (the 1 pF wire estimate, 180 fF of further rows and the comparator's Cp). The column can never fall from its reset level to 0 V in the 0.40 us before the first count, whatever the light. The step is never gone at the first count, and the dark code comes from the offset step's 32 counts of margin. The bright-light deck (`benches/bright_light.sp`) runs the row with this load and shows it.

### Thresholds

The table takes V_R, the gain and V_D from the pixel_dc runs above (schematic, commit 4be2f7d), and the ramp's swing from the fine slope of CI's ramp bench on commit ba8821a (schematic with ramp_core extracted: 49.5, 42.4, 41.6, 58.6 and 58.6 mV/us) times 10.24 us. The swing in the architecture's ranges table (512, 459 and 576 mV) moves L_full by at most 15% (108 at ss_cold, 156 at ff_hot). The columns marked run come from the bright-light deck, which runs one row of the bias cell and two columns with the ramp held, and gives a column far above full scale a photocurrent from the start of its reset:

```
make bright-light CORNER=corner AT=photocurrent=I1,I2,...
```

on commit dd026ca, on the schematic, with ten photocurrents a corner from about 0.97 L_full to 12,000 times full scale (9 s a run). The deck prints the photodiode's slope, from which L is taken, and the step above the auto-zero level at the first count, at count 32 and at the last count. L_full (run) is interpolated where the last step equals A. L_dark (run) is interpolated where the step at count 32 falls to 2 LSB, so that the code is within 2 LSB of the dark code.

| corner | V_R | A | dV_FS | photocurrent at full scale, 1 ms | L_full, 1 ms (equation, run) | L_full, 10 ms (ten times the run) | L_dark, 1 ms (equation, run) | L_dark, 10 ms (ten times the run) | step at the first count at 12,000 times full scale, 1 ms |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.046 V | 491 mV | 0.554 V | 9.0 pA | 140, 141 | 1410 | 3570, 4080 | 40,800 | 211 mV |
| ss_hot | 0.876 V | 421 mV | 0.479 V | 9.2 pA | 134, 133 | 1330 | 3720, 4190 | 41,900 | 71 mV |
| ss_cold | 0.834 V | 413 mV | 0.468 V | 8.9 pA | 126, 127 | 1270 | 3460, 3680 | 36,800 | 35 mV |
| ff_cold | 1.220 V | 581 mV | 0.650 V | 9.0 pA | 136, 138 | 1380 | 3370, 4020 | 40,200 | 384 mV |
| ff_hot | 1.260 V | 581 mV | 0.654 V | 9.1 pA | 145, 145 | 1450 | 3600, 7720 | 77,200 | 411 mV |

The photocurrent at full scale is the deck's photodiode node capacitance times dV_FS over 1 ms. That node is the 14 fF bench photodiode, a MIM plate, with the follower's gate and the reset switch's drain. It measures about 16.3 fF at tt, 19.2 fF at ss and 13.9 fF at ff, since the plate follows the MIM corner. The threshold photocurrents at 1 ms are therefore 1.1 to 1.3 nA for the full code and 33 to 39 nA for the dark code (70 nA at ff_hot) at this node.

You can expect the full code up to about 125 times full scale at 1 ms at every corner (127 at ss_cold, the lowest), and up to about 1250 times at 10 ms. Above that the code falls with the light, through about 145 at 1000 times full scale and 1 ms at tt (from the equations with the fine segment's trip, n = (S(t_1) + 32 LSB) / (1 LSB + L A T_clk / T)), and reads dark above about 3700 to 4200 times full scale at 1 ms (37,000 to 42,000 times at 10 ms). At ff_hot the column's last millivolts above its auto-zero level settle more slowly. The step at count 32 is still 3.6 LSB at 5000 times full scale and 1.5 LSB at 12,000 times, so the code there comes down to the dark code more gradually. These runs do not show the cause. The run's L_full agrees with the equation within 2%, while its L_dark lies 6 to 19% above the equation's (114% at ff_hot), because the load cannot pull the column down as fast as the photodiode falls.

The architecture's first estimate (section Knee correction and codes), that the code is lost above roughly 80 times full scale at 1 ms, is low by a factor of about 1.7. The equation gives 73 to 86 if the column is taken to auto-zero at 0.25 or 0.20 V, the lowest column that the column load was asked to serve (finding R9 and section Ranges at the corners of the architecture), with the architecture's column reset of 1.03 V at tt. The schematic takes the column of a pixel far above full scale to 0 V instead, so its step starts 0.20 to 0.25 V larger and lasts longer. For the same reason the code at 1000 times full scale and 1 ms is about 145 at tt, not about 103 as the design review estimated (finding R8). The over-range level of the convert bench, twice full scale, lies far below every threshold. An eclipse detector, which would flag these pixels, is later work.
