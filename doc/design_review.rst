Design review
=============

The plan of aarampcolumn was reviewed before any circuit existed, then again after the first cut of the column
cells and the buffer. This table keeps each fault that the reviews found, how the design closes it, and the test or
run that shows it closed. The result column says what the last run gave, or why it has not run yet; unless it names another run, that is
CI's clean-clone run on commit ba8821a, on the schematic netlists with ramp_core extracted where a bench holds it.

Serious findings of the first review
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - R1
     - A reset level of a fixed current times res_high_po follows the resistor corner: 1.51 V at ss_hot and
       1.11 V at ff_cold, so the ramp top or bottom leaves the buffer's range.
     - serious
     - The reset level is 0.80 VDD from a res_high_po divider, filtered below 1 kHz, with a fast-start switch.
     - ramp bench at ss_hot and ff_cold prints the ramp top and bottom; ramp_inl_fine and ramp_inl_coarse there
     - met: ramp top and bottom 1.308 and 0.875 V at ss_hot, 1.600 and 1.001 V at ff_cold; INL at most 0.201 LSB
   * - R2
     - pfet_01v8 loads (threshold near 1.1 V at ss_cold) leave no headroom for a pair and its tail at 1.62 V.
     - serious
     - Every first stage and every PMOS load that sets a signal node is lvt; the buffer and reset driver use a
       folded-cascode input.
     - convert and ramp benches at ss_cold
     - met: convert bench at ss_cold 1.731 LSB, ramp bench slope ratio 1.9993 at ss_cold
   * - R3
     - With auto-zero closed each Cr is a full 100 fF to ground, so the buffer drives about 7 pF.
     - serious
     - The buffer is designed for 7 pF and its loop is measured in both auto-zero states.
     - stability bench, buffer_stability, at every corner
     - met: 59.3 deg worst (reset driver at ff_hot), buffer 70.4 deg or more in both states
   * - R4
     - A SWOFFSET plate driven from VDD and a 10 MHz buffer give 37.5 dB of supply rejection against 36 dB.
     - serious
     - The SWOFFSET plate switches between VSS and Voff; buffer GBW at least 16 MHz.
     - psrr bench, ramp_psrr, at every corner, one value a held segment
     - met: 54.3 to 56.4 dB over both held segments at the five corners, ramp_core extracted
   * - R5
     - nfet_01v8 flicker at the input size that the summing-node divider allows exceeds the noise row alone.
     - serious
     - The comparator's input pair is nfet_01v8_lvt.
     - noise bench at ss_hot, input_noise, comparator share printed apart
     - met: 210.2 uV rms at the longest trip-to-trip time, schematic, .noise estimate, bias lines from the bias cell
   * - R6
     - Pixel levels placed in column volts miss the knee band at ss and ff, because the LSB moves with the MIM.
     - serious
     - A first pass of the convert deck measures the slope and places the knee levels; the bench fails when no
       level lands in the knee band.
     - convert bench at every corner
     - met: 3 of 4 knee levels land in the band at each corner, 2 at ss_cold
   * - R7
     - .noise with auto-zero open sees the summing node pulled to 0 V by gmin; with it closed, the stage is in
       unity feedback.
     - serious
     - Auto-zero open, each floating node held at its auto-zero level by a 10 GOhm noiseless bench resistor,
       levels found first with auto-zero closed.
     - noise bench, which prints the summing-node bias it used
     - met: the bench prints az_sum_v and held_sum_v and moves the summing node to the trip before .noise
   * - R8
     - A pixel far above full scale decays after reset during the conversion and reads dark.
     - serious
     - The datasheet states the light level above which delta-reset sampling reads dark; twice full scale must
       give the full code.
     - convert bench, over-range level
     - met: a step of 973 mV gives code 1023 at tt; the light level above which a pixel reads dark is not yet in a datasheet
   * - R9
     - An nfet_01v8 row select at 0.87 V of source bias drops the column reset to 0.78 V at ss_cold.
     - serious
     - Superseded by F2: the select moves to the follower's drain.
     - convert bench at ss_cold with low-light steps of 5 to 50 mV
     - met: convert_corners 1.731 LSB at ss_cold, with low-light steps of 9.1 and 33.0 mV converted within 0.9 LSB

Minor findings of the first review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, result now
   * - m1
     - The trim had no path to the coarse units, and 0.5% steps on 8 units gave 0.25% of ratio a step.
     - minor
     - Trim segments of the shared master steer onto the coarse group or to dump (see S3 and T2).
     - ramp bench: ratio 1.964 at code 0 and 2.018 at code 7 at tt
   * - m2
     - The reset driver could not settle 0.5 V to 50 uV in 48 clocks at a 60 ns time constant.
     - minor
     - Settling counts to auto-zero release (80 clocks), the mid-row reset is 48 clocks, tau at most 55 ns at ss.
     - a settling run of the ramp generator outside CI, not yet a bench of the project: 3 uV after 80 clocks, 27 uV after the 48-clock step at ss_hot
   * - m3
     - A dark pixel's code is zero plus or minus noise, so half of the conversions clamp at 0.
     - minor
     - The output adds a pedestal of 16 codes.
     - convert bench: dark pixels give codes 14 and 15 at tt, 14 to 18 over the five corners, none clamped at 0
   * - m4
     - 64 comparators tripping together kick the ramp by about one LSB; four columns cannot show it.
     - minor
     - A flat-field make target with 64 complete comparators, outside CI, recorded in the datasheet.
     - the convert bench itself carries the 60 further columns complete and lit like column 2, in CI (see W1)
   * - m5
     - The CI estimate divided the CPU total by 8, but one convert run is the critical path.
     - minor
     - The convert bench is budgeted at about 12 minutes at one corner.
     - one convert run with the flat field takes about 12.5 minutes in CI; the whole of CI's run on commit
       ba8821a took 2208 s (36.8 minutes) on 8 cores, with the convert bench's three samples last on the
       critical path (see X1)

Second review and review of the first cut
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run, result now
   * - S1
     - An auto-zeroed comparator rests at its trip point; with SWOFFSET, the units and the count on one clock, a
       column that rests low stores an offset of 0 and a dark pixel clamps to black.
     - serious
     - A 16-clock lead before each conversion: SWRESET opens and SWOFFSET steps up while the units stay on dump.
     - convert bench with a dark pixel in every row at every corner: met
   * - S2
     - At 1.62 V with the MIM low the ramp ends at 0.74 V and a full step takes the column to about 0.23 V.
     - serious
     - Buffer and reset driver from 0.72 V to VDD - 0.30 V, column load from 0.20 V, and a crossing run of each
       block's shortest bench outside CI.
     - crossing run at four crossings, in CI: met; the column load holds within 2% at a column of 0.20 V (load_floor
       row, 0.47 to 1.32% at the five corners and the four crossings)
   * - S3
     - Separate fine and coarse masters put half their difference into the slope ratio: 3 sigma of 1.7% before
       the systematic error.
     - serious
     - One master for all sixteen units; trim as segments of that master.
     - ramp bench, slope_ratio_mismatch: 1.9882 to 2.0032 over 60 samples at the five corners
   * - S4
     - The knee-agreement row had no independent source for the comparator delays.
     - serious
     - The model measures tau, td1 and td2 in its own runs; the transistor knee error is interpolated from
       whole-circuit trips.
     - model bench, knee_agreement: 0.008 to 0.042 LSB over the five corners (model 6.10 to 8.32 LSB, whole circuit
       6.07 to 8.30 LSB), from its own block runs and its own one-row whole-circuit run (`doc/model.md`)
   * - F1
     - After auto-zero the first-cut comparator rests at 0.63 V at ss_cold, under the logic threshold.
     - serious
     - The leads of S1 in the row sequencer; no change to the comparator.
     - as S1
   * - F2
     - The source-side nfet_01v8_lvt select has 20 mV of overdrive at the reset level at ss_cold.
     - serious
     - A pfet_01v8 select between VDD and the follower's drain with at least 150 mV of overdrive.
     - pixel_dc bench: select overdrive 0.602 V at ss_cold, gain 0.889 near reset; convert at ss_cold met
   * - F3
     - The noise and stability benches take their bias lines from ideal stand-ins.
     - serious
     - Every bench takes its bias lines from the bias cell.
     - noise and stability benches take their lines from the bias cell: met
   * - F4
     - The noise row used the middle trip-to-trip time, although the longest gives more flicker noise.
     - minor
     - The post script prints noise_uv at both the middle (2.3 us) and the longest (9.4 us) time, so the larger is
       judged.
     - noise bench at ss_hot: 197.8 and 210.2 uV rms, the larger judged
   * - T1
     - The ramp's own knee step was counted in the transistor knee error only.
     - serious
     - The model adds the ramp's knee step, measured as the gap at clock 512 between line fits to the two segments.
     - model bench: knee step 0.64 to 1.05 LSB over the corners, in the model's knee error; knee_agreement within
       0.042 LSB at every corner
   * - T2
     - One-sided trim segments give a ratio of 2.04 at the middle code.
     - serious
     - A fixed copy of the middle code's segments runs with the fine group; range -1.6% to +1.1% at tt in unequal
       steps of 0.25% to 0.44%; the segments drawn as 0.08, 0.16 and 0.32 of a unit carry 0.066, 0.116 and 0.270.
     - slope_ratio 1.9904 to 1.9993 at the middle code: met
   * - T3
     - The heavy bias lines (about 17 pF and 16 pF) take 9 to 18 us to start from a diode of a few uA.
     - serious
     - Each heavy line is held through standby or fast-started by a boosted diode that hands over before ready.
     - wakeup against the awake operating point after 8 us and 1 ms of standby, 1.34 to 1.52 us, and wakeup_power from 0 V, 1.38 to 1.63 us: met; standby 0.926 uA without the reference (about 1.93 uA with it): stretch, unmet
   * - T4
     - A comparator delay slip moves the model's knee and the transistors' alike and fails no check.
     - serious
     - The model-moving fault is the input pair drawn as nfet_01v8, which fails input_noise at ss_hot.
     - drawn as nfet_01v8 at W=5 L=0.5 the pair gave 342 uV, under the row, so the fault is the pair placed from
       the kit's nfet_01v8 symbol at its default W=1 L=0.15: input_noise 867.7 uV and the model's noise_uv
       842.1 uV at ss_hot, knee agreement 0.22 LSB; entries comparator_pair_nfet and comparator_pair_nfet_model

Review of the whole circuit
---------------------------

The first whole circuit (commit ceefb7a) was run in the scene a user meets: a flat field in which all 64
comparators switch together, the leakage corner ff_hot, and 100 mismatch samples of the comparator. The result
column gives the clean-clone CI run of `signoff run signoff/aarampcolumn.toml` on commit ba8821a, at the five
corners, on the schematic netlists with ramp_core extracted, unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run, result now
   * - W1
     - A flat field broke the conversion: with the 60 further comparators complete, vbn fell 12 mV at each of their
       trips and every column line moved about 10 mV, since the column loads, the comparator tails and the
       second-stage sinks shared vbn.
     - serious
     - The comparators take a line of their own, vbn_comparator, from a second feed and diode in the bias cell,
       and the comparator's second stage is an inverter auto-zeroed behind a coupling capacitor, with no bias line.
     - convert bench with the 60 further columns complete (one instance of each cell with m=60), lit like
       column 2: convert_typical 2.184 LSB at tt, convert_corners 0.997 to 2.184 LSB at the five corners, and convert_mismatch 1.344 to 1.807 LSB over three fixed-seed samples at tt: met
   * - W2
     - All four column lines drifted together during the signal conversion, -2.3 mV over 7.6 us at ss_hot. The
       probes showed the bias lines still within 5 uV; the reset switch's channel charge, left above VDD on each
       photodiode by the sharp release of the row reset, leaked back during the conversion.
     - serious
     - The row's reset_driver releases the reset line through about 80 kOhm into 0.3 pF, so the channel charge
       drains to VDD while the switch still conducts.
     - convert bench, column_drift row (at most 0.5 LSB): 0.298 to 0.467 LSB at the five corners, ss_hot worst: met
   * - W3
     - The comparator's knee error 2 td2 - td1 spread by 0.23 to 0.26 LSB (1 sigma) from column to column,
       because neither the second stage's trip point nor the first stage's settling was set.
     - serious
     - The second stage is zeroed (see W1), and a res_high_po shunt across the first stage's mirror lets it settle
       on the ramp.
     - comparator bench, 100 fixed-seed samples at every corner, comparator_knee_spread row (sigma at most
       0.1666 LSB): sigma 0.089 at tt, 0.096 at ss_hot, 0.103 at ss_cold, 0.118 at ff_cold and 0.103 LSB at ff_hot, so 3 sigma
       stays within 0.35 LSB: met
   * - W4
     - The knee error moves with the corner, so one pin leaves the coarse codes off at the extreme corners.
     - serious
     - None in the circuit: the model finds k at each corner and the datasheet gives the pin at each.
     - the convert bench prints the knee error before the pin: with k = 7 it reads 6.738 LSB at tt, 7.418 at
       ss_hot, 8.731 at ss_cold, 6.828 at ff_cold and 6.700 at ff_hot; the model bench finds k = 6, 7, 7, 5 and 6
       at tt, ss_hot, ss_cold, ff_cold and ff_hot, with knee_agreement within 0.042 LSB, dnl_fine within 0.46 and
       dnl_coarse within 0.235 of the step at every corner (CI's run on commit 8fa3957); with the further
       columns as scaled copies and the search bounded by the specification's 0.7 step, CI's run on commit
       588cb32 finds k = 7, 8, 8, 6 and 7, knee_agreement within 0.135 LSB, dnl_fine within 0.54 and dnl_coarse
       within 0.195; the datasheet gives the pin at each corner
   * - W5
     - The reset pfet_01v8 at L=0.15 leaked about 0.7 nA at ff and 85 C, and bright columns rose 37 mV between
       auto-zero and the signal conversion.
     - serious
     - A fifth corner, ff_hot, under every row, and a reset pfet_01v8 of W=0.42 L=0.5.
     - pixel_hold bench, pixel_hold row (at most 100 mV/ms): 0.1 to 23.1 mV/ms at the five corners, ff_hot worst: met
   * - W6
     - The column load left its 2% band at a column of 0.21 to 0.26 V, above 0.20 V.
     - minor
     - Its sink is two stacked W=12 L=2 devices under a W=3 L=0.5 cascode, which lose 1.2% between a drain of
       0.3 and 0.2 V.
     - pixel_dc bench, load_floor row (at most 2%): 0.47 to 1.32% at the five corners, ss_hot worst: met; and at the four crossings in CI's run of
       `signoff run signoff/crossing.toml`: 0.47 to 1.32%, ss_hot_mim_low worst: met

Review of the plan after the whole circuit
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run, result now
   * - X1
     - Five corners, mismatch samples of the convert bench and a model bench that reran it would take CI past its
       time.
     - serious
     - Three convert mismatch samples at tt (convert_mismatch row); the model's whole-circuit run will convert one
       row about the knee only.
     - .ci/run prints its time: 2208 s (36.8 minutes) on 8 cores for the clean-clone run on commit ba8821a. The
       model bench converts one row (about 3.4 minutes a corner). CI's run on commit 8fa3957 spent 1968 s on the
       whole sign-off's rows and 200 s on its faults, but failed at the flow bench (see doc/design-notes.md,
       section Column logic and its flow). With the column logic as latches (Y2), CI's clean-clone run on commit
       588cb32 took 1746 s (29.1 minutes) on 8 cores, flow included
   * - X2
     - A comparator at 3 sigma within 0.5 LSB, added to the whole-number pin's rounding, can take a column's knee
       DNL to about 1.0 of the fine step, and no row sees the sum.
     - serious
     - The budget stays 0.5 LSB; the datasheet will state the worst column's knee DNL at each corner.
     - comparator bench row, as W3; the datasheet's section Knee DNL of one column adds the model's DNL (CI's run
       on commit 8fa3957) to the comparator row's 3 sigma: 0.71 to 0.76 of the fine step, so a column at 3 sigma
       does not keep within 0.7 at any corner, stated there plainly
   * - X3
     - A faster comparator or a new bias moves the knee error by several LSB, so the convert bench would judge the
       circuit on a stale pin.
     - serious
     - `make knee` derives k again after each change to the comparator, the bias or the ramp; once the model
       exists, the pin is the model's k at tt.
     - `make knee` on commit f875b59, after the last change to the comparator: 6.727 LSB at tt, so k = 7 (it was
       11 for the first-cut comparator); again on commit 76b0944, with the convert bench's digital clock: 6.738
       LSB, k = 7; the pin is now the model's k at tt, 6, held by the project row knee_pin (0 at tt in CI's run on
       commit 8fa3957), and the convert bench with k = 6 gives convert_typical 1.967 LSB at tt and 1.467 to 2.058
       LSB over its three samples; since the faithful flat field (Y1) the pin is 7, knee_pin 0 and
       convert_typical 1.100 LSB with 1.590 to 2.782 LSB over the three samples (CI's run on commit 588cb32)
   * - X4
     - The comparator-slip fault fails a transistor row only, so it never shows a figure of the model moving.
     - serious
     - The model bench prints its own noise, held at 400 uV at ss_hot, and the slip gets a second fault entry.
     - model bench: noise_uv 199.1 uV at ss_hot (project row model_noise); with the slip, 842.1 uV, and the
       entry comparator_pair_nfet_model aims at that row; comparator_pair_nfet aims at input_noise (867.7 uV)
   * - X5
     - A pre-read row by row would grow with the array and push ready past the wake-up limit.
     - serious
     - One pre-read pulse inside the wake-up count, applied to every row at once.
     - row_sequencer drives preread_select (wake-up clock 16 until ready) and preread_reset (clocks 16 to 45); the
       convert bench's wrapper applies them to both its pixel rows, and the wakeup bench's pixel follows them,
       its first row right after ready: at tt its column at the end of select lies 1.0 mV from the second row's,
       against 237.8 mV with the pre-read left out of a scratch copy of the deck (`signoff sim
       signoff/aarampcolumn.toml wakeup --corner tt --samples 0`, commit e39961b); ready stays at wake-up clock
       150 and the wakeup row at every corner (see the README's results)

Review of the model, logic, flow and datasheet
----------------------------------------------

A clean-clone run of the landed block on commit fc5fed4 passed every configuration but took 98 minutes, most of it
in the flow of a column logic with a whole code law in every column. The rows below take CI's run on commit
588cb32 (`bash .ci/run` on a clean clone with an empty HOME) unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run, result now
   * - Y1
     - The convert and wakeup benches put m=60 and m=63 on the project's own cells, and the lumped photodiode held
       13% less than 60 pixels' plates, so the further columns did not trip with column 2.
     - serious
     - scripts/scale_cells.py writes explicitly scaled copies of the leaf cells at build time (every MOS's W, nf
       and junctions, each MIM and resistor repeated, failing on any line it does not scale). The convert bench
       carries its 60 further columns as four copies of 15 with their own draws; the wakeup, comparator and model
       decks carry their further comparators the same way.
     - no m= on a project cell in any deck; convert bench: convert_mismatch 1.590 to 2.782 LSB over three samples, convert_corners
       1.087 to 1.911 LSB at the five corners: met. The first CI run with the scaled groups (commit b743fd4, k = 6)
       read 3.234 LSB on one sample, which moved the pin to 7 (doc/design-notes.md, section Knee pin in the
       faithful flat field)
   * - Y2
     - CI took 98 minutes, 57 of them in the flow of 12,458 cells in a square die.
     - serious
     - Each column keeps a synchroniser and two latched counts; the law, offset, pedestal and clamp act once in a
       shared readout. The block is a strip 960 um wide with each compare input above its column. The long
       benches are listed first.
     - the flow routes 6,683 cells in a strip 960 by 100.64 um with no violation and a worst slack of
       0.1235 ns (hold, fast corner) in 12.5 minutes on four threads beside the other benches (9.1 minutes alone,
       doc/logic.md); .ci/run took 1746 s (29.1 minutes) on 8 cores
   * - Y3
     - The relaxed column pitch cannot be stated, and the summing and hold nodes' parasitics are estimates.
     - serious
     - Draw the comparator and column load at a pitch of at most 15 um.
     - open: the column is not drawn yet; it is the next piece of work
   * - Y4
     - No transistor run checked the band about the knee that sets the DNL rows.
     - serious
     - The model bench converts a second row of 18 complete columns with steps every 1.95 LSB from 12.6 before
       the knee to 20.6 past it, and prints the largest difference between the circuit's continuous counts and
       the model's. The model's comparator lag is split over its two gain stages, which brought the figure from
       0.44 to 0.61 LSB down to 0.25 to 0.34 LSB (doc/design-notes.md, section Knee band).
     - project row knee_band, at most 0.5 LSB at every corner: 0.278, 0.284, 0.316, 0.261 and 0.257 LSB at tt, ss_hot, ss_cold, ff_cold and ff_hot: met
   * - Y5
     - The dark levels read 1 to 2 LSB low at every corner.
     - minor
     - With faithful further columns the dark codes sit within 1 LSB of ideal at every corner. The rest, 0.1 to
       0.6 LSB before rounding, was traced to the comparator bias line, which dips when the 64 comparators go
       high at each lead and trip, so a dark column's signal trip sees its tail current 0.7 mV lower than its
       offset trip did. Not fixed: a comparator that samples its tail bias at auto-zero, or a stiffer line, is
       later work.
     - convert bench, dark levels and their error before rounding at every corner: every dark code within 1.0 LSB of its ideal;
       the worst error before rounding is -0.535, +0.584, -0.622, -0.390 and -0.347 LSB at tt, ss_hot, ss_cold,
       ff_cold and ff_hot (doc/design-notes.md, section Further columns as scaled copies)
   * - Z3
     - With the further columns repeated, a convert run would take 63 to 64 minutes.
     - serious
     - Four scaled copies of 15 columns in place of 60 instances.
     - a convert run took 7.8 to 9.7 minutes in CI, eight runs in one wave (5.8 minutes alone at
       tt against 5.3 for the lump); the whole sign-off of aarampcolumn took 1459 s of the run's 1746 s
