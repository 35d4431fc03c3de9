## Changes from the reference design

The ramp generator of aarampcolumn follows the I/C piecewise-linear ramp of "ADC Techniques for Optimized Conversion Time in CMOS Image Sensors" (Section IV). That design reads a 13 Mpixel sensor with a 1.1 um pixel in a 65 nm 1P5M CMOS image-sensor process. aarampcolumn keeps its principle: a thermometric array of unit current sinks discharges an integration capacitor, the slope doubles at the knee so that the ratio of the two segments is a power of two, SWOFFSET and SWRESET place an offset before the ramp and reset the capacitor, a buffer keeps comparators that switch together from distorting the ramp, and each column converts twice for digital CDS. The table gives each change and its reason. Where the paper says nothing about a point, the table says so.

| topic | reference design | aarampcolumn | reason |
| --- | --- | --- | --- |
| process | 65 nm 1P5M CMOS image-sensor process (Section IV) | SKY130 at 1.8 V (1.62 to 1.98 V), -20 to 85 C | The SKY130A kit is the process this block is built in. Every first stage and every PMOS load that sets a signal node uses lvt devices, because the kit's pfet_01v8 has a threshold near 1.1 V when slow and cold. |
| pixel and CDS | D-CDS converts the pixel's reset level and its signal level (Section II). The paper neither draws its pixel nor names its type, beyond a 13 Mpixel BSI sensor with a 1.1 um pixel. This datasheet takes it as a pinned photodiode read through a transfer gate, whose reset and signal samples share one reset (true CDS). | A 3T pixel (pfet_01v8 reset, nfet_01v8_lvt follower, drain-side pfet_01v8 select) read by delta-reset sampling. The comparator is auto-zeroed on the integrated level, the pixel is then reset, and the column's rise is converted. The first conversion measures the comparator's own offset. | The kit offers a plain junction photodiode cell but no pinned photodiode or transfer gate. Delta-reset sampling removes the follower's offset and the comparator's offset, but the two samples belong to different resets, so the pixel's reset noise stays in the code, and a pixel far above full scale can read dark (see Bright light and delta-reset sampling). |
| integration capacitor | An integration capacitance distributed in the columns, whose value the paper does not give. Three trim bits cover lot-to-lot mismatch of "the fringe capacitances" (Section IV). | 10 pF of cap_mim_m3_1 as sixteen plates of 17.21 by 17.21 um in one 4 by 4 block of the drawn ramp_core, above the unit array. The plates total 9.64 pF, so that the ramp node holds 10.0 pF at tt with its wiring. | The MIM is the kit's densest linear capacitor (about 2.0 fF/um2). Its kTC noise on 10 pF is about 20 uV. The paper itself asks for a large integration capacitance because of the kTC noise of its two resets. One block on the axis of the unit array keeps the ramp node short, and both unit groups discharge the same sixteen plates through the same path. The slope moves with the MIM corner (1.778 to 2.231 fF/um2), while the slope ratio does not. |
| ramp distribution | The paper lists an integration capacitance, a buffer, a comparator and a ripple counter as the parts of its column-parallel ADC, and distributes the integration capacitance in the columns (Section IV). | One ramp generator, with its 10 pF in one block, and one unity-gain ramp_buffer (lvt folded-cascode first stage, Miller second stage) drive all 64 comparators. | With 64 columns one capacitor and one buffer cost little power per column (a budget of 100 uA for the buffer is 1.6 uA a column). The buffer is designed for the 7 pF that the comparators' Cr present while auto-zero is closed. |
| column pitch | 2.2 um, twice the pixel pitch, with converters at the top and bottom of the array (Section IV) | Relaxed. The column is not drawn yet, so no pitch is given here. Each column holds five cap_mim_m3_1 plates of 6.92 by 6.92 um (Cp, Cr, two hold plates and the second stage's coupling capacitor), an nfet_01v8_lvt input pair of W=5 L=0.5, and a load sink of two nfet_01v8 W=12 L=2 in series. | One MIM plate alone is three times as wide as 2.2 um. The input pair is sized for the noise limit, and the load's stacked sink holds its current within 2% down to a column of 0.20 V. With 64 columns a row is short, so the column can take the width that these devices need. |
| power-down and wake-up | Not described. The paper's sensor reads 13 Mpixel at 55 frames/s and mentions no standby. | EN low opens every current path except the held ramp master. Wake-up to a ramp reset level within 250 uV and a ready comparator takes 0.73 to 0.96 us at the five corners, against a limit of 2 us (CI's run on commit ba8821a, `signoff run signoff/aarampcolumn.toml`, wakeup bench, schematic with ramp_core extracted). Standby is 0.913 uA at ff_cold and 85 C (standby bench, same run). | The sensor is duty-cycled and wakes for each frame. The heavy bias lines (about 17 pF on the units' gate line and 16 pF on the column loads' line) are held through standby or fast-started, because a diode of a few uA would need 9 to 18 us to charge them. |
| unit array and gain | An 11-bit thermometric array. 8 bits set the analog gain from 0.25 to 16, and the slope spans 30 mV/us to 0.5 V/us in 1 mV/us steps. | 16 thermometric units: 8 run in the fine segment (50 mV/us, one LSB of 500 uV a clock at 100 MHz) and all 16 in the coarse segment. The gain is fixed. | The specification asks for one 512 mV range. Programmable analog gain, with a four-segment ramp, is later work. |
| unit current and master | Not described. The paper gives no unit current and does not say how the units are biased. | 60.1 nA a unit, each unit four nfet_01v8 W=6 L=12.5 in series under a cascode, steered between the ramp and a dump node. All units and trim segments share one master gate line. | Long units keep the unit mismatch near 0.55%. A master for each group would put the difference of the two masters into the slope ratio at half its size. Steering, rather than switching, keeps each cascode node up, so the knee is a clean current step. |
| trim | 3 bits trim the lot-to-lot mismatch of the fringe capacitances and the integration current. | 3 bits steer binary segments of the shared master (0.08, 0.16 and 0.32 of a unit, drawn at the unit's length) onto the coarse group or to dump, and a fixed copy of 0.32 of a unit runs with the fine group. This trims the slope ratio from -1.9% to +1.4% in steps of 0.48%, with a ratio of exactly two at the middle code. The absolute slope is not trimmed. | The ratio sets the DNL at the knee, while the absolute slope sets only the gain, which moves with the MIM and is given as a figure. The fixed copy makes both groups equal at the middle code, so the segments' width errors cancel there. |
| knee correction | The comparator delay changes with the slope, D-CDS linearises the first segment only, and a digital calibration algorithm beside the array corrects the knee, with +/-0.5 LSB of DNL after calibration (Section IV). | Each column counter counts by one, then by two from count 512 + k. The whole-number knee pin k (held at 7) corrects the knee error in the count itself. | A pin in the counter needs no post-processing of the data. The knee error moves with the corner by about 2 LSB (6.7 LSB at tt, 8.7 LSB at ss_cold), so the pin is given for each corner once the model finds it. |
| reset level | A regulator makes the reset voltage with 63 dB of PSRR above 100 kHz, to keep line noise under 15 uV rms. | 0.80 VDD from a res_high_po divider, filtered below 1 kHz, driven onto the capacitor by a reset driver. The ramp's supply rejection is 54.3 to 56.1 dB at 100 kHz against a limit of 36 dB (CI's run on commit ba8821a, psrr bench, schematic with ramp_core extracted). | A ratio of VDD keeps the ramp within the buffer's range at every supply and does not follow the resistor corner. The specification's line-noise limit is 36 dB. |
| offset step | SWOFFSET generates an offset before the ramp starts. The paper does not say what drives it. | SWOFFSET moves a plate between VSS and Voff, a quiet level from the bias cell, and lifts the ramp by about 32 LSB. It acts in a 16-clock lead before each conversion, while the units still run into dump. | A plate driven from VDD would couple the supply onto the held ramp. An auto-zeroed comparator rests at its trip point, so the lead drives every comparator high before the first count. |
| counter | Ripple counter in each column | Synchronous SystemVerilog counter with a synchroniser, offset subtraction, a pedestal of 16 codes and a clamp to 0 to 1023 | The pedestal keeps dark-level noise from being clipped at code 0. |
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
