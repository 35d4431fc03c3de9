# Design notes

Each entry records a design failure met while building aarampcolumn, its cause and its fix.

## Ramp generator

| failure | cause | fix |
| --- | --- | --- |
| A W=6 L=50 unit cannot be simulated | The kit's nfet_01v8 models end at L=20 um. | Each unit is four W=6 L=12.5 devices in series, and the master in the bias cell is built the same way. |
| The first 100 mV of the fine segment bent by 0.31 LSB | The reset driver sensed the falling ramp while SWRESET was open, and its input pair's gate capacitance changed as it turned off. | A sense switch closes the feedback only with SWRESET, and a hold switch makes the driver follow its own output in between, which also keeps it out of saturation. |
| The coarse segment bowed by 0.6% of slope (INL 0.22 LSB) | Steering switches at L=0.5 enter triode once the ramp falls below VDD less their gate-source voltage, and their channel charge and cascode node load the ramp. | L=0.15 steering switches: 0.13 LSB at tt, 0.14 LSB at ff_cold. |
| The reset level was set by leakage (1.53 V at tt) | A pseudo-resistor of two diode-connected pfets has no defined resistance. | A replica-biased pfet_01v8_lvt W=0.42 L=20, 1/476 of its replica, gives about 0.3 GOhm set by a current ratio. |
| The reset driver rang, 835 uV off after 48 clocks | Its tail and sink sat on vbn, which every comparator's sink kicks when the ramp steps at a reset. | A local 2 uA reference from vbp into a diode with 1 pF; the error is below 1 uV at tt. |
| 52 nA leaked into the held units at ff and 85 C | The dump-switch pfet at L=0.15. | L=1, a few fA. |
| The fine slope was 7% low | The offset capacitor and node parasitics add to the 10 pF plates. | The plates total 9.64 pF, so that the ramp node holds 10.0 pF at tt (50.3 mV/us). |

## Ramp core layout

| failure | cause | fix |
| --- | --- | --- |
| LVS refused the ramp_core schematic | The schematic held the ideal wire loads Cw_ramp and Cw_dump, which LVS cannot match. | Both are gone, and the extracted layout carries the real wiring. The steering-line loads that ramp_gen put across the array went too. |
| 40 metal1 minimum-area errors (met1.6) | The steering pair's inner gate contacts are unused, and the generator leaves each at 0.067 um2. | Each is widened to 0.096 um2 of metal1. |
| 80 LU.2 errors in Magic's full rules | The series stacks run 54 um out from the centre tap, so their far devices lay over 15 um from a tap. | Two tap columns in the gaps of every stack, 15.3 and 43.3 um from the axis, plus the ring. |
| The ramp node carried 0.51 pF of extracted wiring, against a 60 fF estimate | Magic counts metal4 over each plate as 27 fF of coupling to the bottom plate, though the top plate screens it. | The top plates are contacted through a centre strip of a quarter of their width: 0.21 pF in all, and a fine slope of 49.5 mV/us at tt in the ramp bench. |
| ramp_psrr at ss_hot fell from 60.0 dB on the schematic core to 53.7 dB on the first extracted core | The dump bus, which follows the supply, ran beside the ramp bus with 9.8 fF between them. | A vss metal2 line between the two buses leaves 3.8 fF: 56.0 dB. |

## Bias cell and pixel

| failure | cause | fix |
| --- | --- | --- |
| lvt pmos mirrors gained 4% at 1 uA and 16% at 40 nA | Drain-induced barrier lowering of pfet_01v8_lvt. | Every feed is a regular pfet_01v8, which copies within 0.2%. |
| An uncascoded W=2 L=2 nmos copy moved 7% a volt at 200 nA | Output conductance at low current. | The copies of iref are cascoded, which halves the spread. |
| The first row after wake-up ran 39% steep, recovering over 5 us | A held ramp line tied to the master was refilled in standby while the units' drains were collapsed; the channels gave back about 0.6 pC at wake-up. | vbn_ramp is switched off the master in standby and keeps its charge on the units' gates. |
| The held ramp feed moved when the boost switched | Boost sinks on iref, and boost switching kicked the pmos reference pa. | A separate boost reference pb, fed from nref. |
| vbn rose 25 mV for 0.5 us after the boost | Feeds still on after the boost pumped their drains 0.4 V above VDD, and the charge leaked into vbn. | Small devices tie those drains to the rail once the boost falls. |
| vbn fell 4% when the boost let go | The boost diodes take channel charge from the line. | MIMs driven by the boost signals put the charge back. |
| A deselected L=0.15 pixel select leaked 2 mV a row into the column at ff and 85 C | Subthreshold leakage of a short select. | The drain-side pfet_01v8 select is W=1 L=0.5 (under 1 uV). |
| At wake-up the 64 comparators flipped together and pushed vbn up 25 mV | Their inputs float while the ramp comes up, and their second-stage sinks share vbn. | Auto-zero is held closed from enable until the end of the first row's auto-zero phase. |
| A mid-scale photodiode rose 12 mV/us at ff_hot, and bright columns moved 37 mV between auto-zero and the signal conversion | Subthreshold leakage of the reset pfet_01v8 at L=0.15. | The reset is W=0.42 L=0.5: 23 mV/ms at ff_hot in the pixel_hold bench on the schematic (L=0.35 gives 72, L=1 gives 20, the drain junction's floor). With the gentle release below, the convert bench at ff_hot gives 2.88 LSB of code error on the schematic. |
| The hold bench read 10.7 mV/ms at ss_cold, where the reset switch leaks nothing | ngspice puts its gmin of 1 pS across every junction, 0.2 pA from the photodiode. | The hold bench sets gmin to 1 fS; ss_cold then reads 0.1 mV/ms. |
| Every column line fell together during the signal conversion: 2.9 mV at ss_hot, 4.1 mV at ss, 1.98 V, 85 C, 15.4 mV at ff_hot, 0.75 mV at tt (column_drift deck on the schematic, L=0.15, reset line driven by a kit buffer) | The kit cell's sharp release left half of the reset switch's channel charge and its overlap charge on the photodiode, 15 to 20 mV over VDD at the first count, and it leaked back through the switch, faster when hot. vbn and vcasn moved less than 5 uV over the conversion. | The row reset driver releases through about 80 kOhm of res_high_po into 0.3 pF of MIM (10 to 90% in 47 to 80 ns), so the channel charge drains to VDD while the switch still conducts. The drift is 0.12 LSB at ff_hot and 0.05 LSB at ss_hot. |
| With the L=0.5 reset and a sharp release the photodiode sat 75 mV over VDD at ff_hot and the column fell 0.61 mV (1.2 LSB) | Three times the channel charge of L=0.15 on the same photodiode. | The gentle release above (lift 12 mV). At L=1 even the gentle release leaves 28 mV and 0.29 LSB, so L stays at 0.5. |
| Releasing the reset 8 clocks earlier in its phase did not help (0.64 mV at ff_hot with L=0.5) | The lift decays too slowly for 80 ns to matter. | Not used; the timing of the row sequencer is unchanged. |
| The column load left its 2% band at a column of 0.21 to 0.26 V; at 0.20 V its current was 2.9 to 6.8% under its value at the reset level (ss_hot and ff_hot worst) | The W=1 L=1 cascode sat in strong inversion, so at a column of 0.20 V it entered triode and took the sink's drain from 0.15 V down to 0.11 V, where the W=6 L=2 sink loses current steeply. vcasn is shared and stays as it is. | First attempt, a wider cascode on the same sink (next row). |
| With the best wider cascode, W=3 L=0.5 of W=2 to 8 and L=0.5 to 1, the load was still 2.0% low at a column of 0.20 V at ss_hot (W=4 L=0.5 2.05%, W=8 L=1 2.25%) | The single W=6 L=2 sink loses 2.0% of its current between a drain of 0.3 V and 0.2 V on its own. | Second attempt: the sink is two W=12 L=2 nf=6 in series, six stacks of two reference fingers, which copy the reference as before but lose 1.2% over the same drain range, under the W=3 L=0.5 cascode. pixel_dc on the schematic gives 0.47 to 1.32% at the five corners and the four crossings (ss_hot worst), against the limit of 2%. The sink's gate area on vbn grows from 12 to 48 um2 a column. |
| Wake-up rose from 0.94 to 1.15 us at ss_cold (1.17 us at tt, 1.20 us at ss_hot in the wakeup bench on the schematic), over the 1 us stretch goal, while the 2 us limit holds | The stacked sink puts 48 um2 of gate a column on vbn instead of 12, so vbn settles later at wake-up, and the probe comparator, whose tail and sink sit on vbn, took 1.15 us to settle against 0.71 us. | The comparators take vbn_comparator, a line of their own (see the flat-field row below), so the probe comparator no longer waits for the loads' gate on vbn. CI's run of the wakeup bench on commit 85e31ed (schematic, ramp_core extracted) gives 0.734 us at ff_cold to 0.957 us at ss_cold. |
| With the pixel mended, the convert bench at ss_hot (schematic) still showed every column line rising together: 0.15 to 0.26 mV over the first 0.4 us of the signal conversion, near 0.5 mV at 0.7 us after the first trips, and 0.28 to 0.45 mV (0.6 to 0.9 LSB) at the last count, where the first cut fell 2.35 to 2.46 mV | vbn, which the column loads share with the comparator tails and second-stage sinks, recovers from the comparators' swing at the signal lead and dips at each trip (finding W1 of the design review, section Review of the whole circuit). The column_drift deck, whose ramp is held so that nothing trips, sees vbn and vcasn move less than 5 uV; with a running ramp and two columns, vbn dips 0.2 to 0.3 mV at the trips. | The column loads and the comparators on separate lines, vbn and vbn_comparator (flat-field row below). CI's run of the convert bench on commit 85e31ed (schematic, ramp_core extracted, flat field) prints column_drift_lsb of 0.296 at ff_cold to 0.467 at ss_hot, against the project's limit of 0.5. |
| The first row after wake-up read a dark step of 3.9 to 6.9 mV (convert bench at ss_hot, ff_hot and tt, schematic), where later rows read under 1 mV | The pre-read reset in the bench's logic wrapper is released 0.46 us after enable, while vbn still wakes. The column then falls about 40 mV as the load current settles and takes the photodiode 5 mV down through the follower's gate (a short deck at tt), and the L=0.5 reset holds that offset until the row reads it. | Open, with the pre-read of the product's row logic: release it after the bias lines settle, late in the wake-up count. |
| With the 60 further columns complete and lit like column 2, the convert bench at tt read 19 LSB of code error; vbn swung 55 mV and the comparator line 79 mV over a row, and every column line moved about 10 mV as 64 comparators switched together | The column loads shared vbn with the comparators' tails and second-stage sinks, whose drains swing rail to rail. | The comparators take a line of their own, vbn_comparator, from a second feed and diode in the bias cell, so no comparator device sits on the column loads' line; the comparator's second stage became an auto-zeroed inverter with no bias line (see Comparator). vbn then swings 1.5 mV and vbn_comparator 1.1 mV over a row, and the fine-segment codes are within 0.8 LSB (convert bench at tt with k = 0, schematic). |
| CI's run on commit 0d228a9 stopped at the pixel_hold bench ("Too few parameters for subcircuit type bias"), and the core bench and the column_drift deck would have stopped the same way | The bias cell gained its vbn_comparator port after these three decks were last run, and only the benches that use the comparator were run again. | The three decks take the port. The column_drift deck's stand-ins for the 62 further columns follow the new cells: the stacked sink on vbn, the cascode on vcasn, the comparator's tail and foot device on vbn_comparator. It reads 0.055 LSB at ss_hot (`make column-drift CORNER=ss_hot`, schematic), pixel_hold 23.1 mV/ms at ff_hot, and core_inl 0.063 LSB at ss_hot on the extracted core. |

## Row logic and the convert bench

| failure | cause | fix |
| --- | --- | --- |
| The logic ran about twice as fast as the clock | With adc_bridge in_low below in_high the clock passes through an unknown state, and 0 to x to 1 gives two rising edges. | One threshold at VDD/2 on the clock bridge. |
| A second transient left the logic where it stopped | A second tran in the same ngspice process, with or without reset, does not restart the Icarus simulation. | One transient with stop, alter and resume for the first pass. |
| Dark pixels read 0 in the first rows after wake-up | A pixel last reset while deselected (the sleep reset) is lifted about 220 mV above VDD on its first select with the drain-side pfet select: the column rises from 0 V and the follower channel bootstraps the photodiode, which leaks back over microseconds. | During wake-up each pixel row is selected and reset once, so every pixel was last reset while selected: first in the bench's logic wrapper, now in row_sequencer as one pre-read pulse for every row at once (section Column logic and its flow). The wakeup bench's pixel follows it (`signoff sim signoff/aarampcolumn.toml wakeup --corner tt --samples 0`, commit e39961b, schematic with ramp_core extracted): the first row's column lies 1.0 mV from the second row's, against 237.8 mV with the pre-read left out of a scratch copy of the deck, whose photodiode then sat 17 mV over VDD at the first row. |
| The ramp never ran from a cold operating point | The held vbn_ramp line starts at 0 V, and its 0.24 uA master needs tens of microseconds. | The bench starts awake and sleeps from 20 ns until the logic wakes it. |
| Knee levels placed by column-step interpolation missed by 3 to 40 counts | The pixel transfer depends on its history and level. | Probe the photodiode and column before each pixel's light, and correct the trials with fractional trip counts. |
| The flat-field convert bench stopped at parsing ("Mismatch: 0 formal but 1 actual params") | ngspice passes m on an instance of the column subcircuit into its child subcircuits as a parameter, and an m on a kit cell breaks the parse of unrelated subcircuits. | The 60 further columns are their pixel, load and comparator, each with m=60, and their controls come from one larger kit cell each. |
| The 60 further columns fell to 0 V in a bright row and kicked vcasn by 230 mV at the pixel reset | The kit's MIM subcircuit takes MF and mult for its mismatch only, so their photodiode held 1/60 of its charge. | Each further photodiode is one plate of 60 times the area. |

## CI time

| failure | cause | fix |
| --- | --- | --- |
| A clean-clone CI run on commit 85e31ed would have taken about 90 minutes on 8 cores, against 40 at most: each convert run took about 34 minutes | The clock came from a pulse source with 100 ps edges, which cut the analog time step every 5 ns: about 94,000 time points a run against 35,000. | The convert bench generates the clock in the logic's domain with a d_osc, its edges where the pulse's crossings reached the logic, and holds the step to 1 ns (at 2 ns the knee error moved 0.4 LSB). At tt the run takes 13.5 minutes, the knee error reads 6.738 against 6.727 LSB, and column_drift_lsb and column_power are unchanged (0.344 LSB, 19.71 uW). The code error at tt rose from 1.930 to 2.184 LSB, because a dark pixel whose ideal code is 16.18 moved from code 15 to 14; two of the three dark codes at tt read 1.9 and 2.2 LSB low, the largest error left in the convert bench at tt. |
| Each ramp mismatch sample took about 4 minutes | A sample ran all three trim codes at a 2 ns step, though the mismatch row judges code 4 alone. | A sample runs code 4 alone at a 10 ns step, whose slope ratio moved 1e-5 against 2 ns: 30 s against 82 s for that transient. The nominal run keeps code 4 at 2 ns for the INL rows and runs codes 0 and 7, whose slope ratio alone is printed, at 10 ns: 1.9675 and 2.0182 at ss_hot at either step. |
| A 2 ns step in the comparator bench, tried to shorten its 505 runs of about 7.5 s each, moved knee_lsb by up to 0.11 LSB a sample against 1 ns (4 samples at tt), more than the row's sigma of 0.04 over the same samples | The output's fall is a few nanoseconds long, and the trip is read on it. | Not used: the bench keeps its 1 ns step. |
| The comparator bench's 500 samples were the last runs on CI's critical path, each about 7.5 s | Each sample also ran a 1.3 us column rise and a second idle microsecond before the coarse cycle, for charge figures that no row reads. | The coarse cycle follows the fine one at once, and the column is held: 3.2 us against 4.7 us. Over 10 samples at tt (`signoff sim signoff/aarampcolumn.toml comparator --corner tt --samples 10`) knee_lsb moved by at most 0.004 LSB a sample, its sigma read 0.0451 against 0.0445, and the runs took 24 against 33 s on 8 cores. |
| Each wakeup run took 12.5 minutes | The bench drew the 63 further columns' loads and comparators as 63 instances each. | One instance each with m=63, since the columns are identical and the bench runs no mismatch samples: 0.956 against 0.957 us at ss_cold, in 2.5 minutes. |

## Comparator

The first stage is the nfet_01v8_lvt pair on a pfet_01v8_lvt mirror with a res_high_po shunt of about 460 kOhm across the mirror. The shunt sets the stage's output resistance (gain about 11) well under the devices' own, so the stage settles on the ramp within the lead and its delay no longer follows each pair's output conductance. The second stage is an lvt inverter behind a 100 fF coupling capacitor with its own auto-zero switch, so both stages rest at their trip points when auto-zero opens. The inverter takes no bias line, so the output's rail-to-rail swing pushes almost no charge into vbn or vramp. The ports are unchanged, and vbn now feeds the tail alone (5 uA). The inverter draws 1.8 uA at its trip point at tt (0.6 uA at ss_cold, 3.3 uA at ff_hot) and less as its input leaves the trip point.

The comparator bench (benches/comparator.sp) runs one complete comparator from the bias cell on a ramp through 1 kOhm, loaded by the other 63 input stages, at 50 mV/us and again at 100 mV/us, each after an auto-zero and a 16 mV lead. It prints td1 and td2 in ns, from the ramp's return to its auto-zero level to the kit buffer's output edge, and knee_lsb = 2 td2 - td1 in clocks of 10 ns. A static offset moves both delays by its time at each slope and cancels in the knee. The bench fails when the output is not high two clocks before the first count of either conversion.

| failure | cause | fix |
| --- | --- | --- |
| The first-cut comparator's knee error spread by 0.30 to 0.39 LSB (1 sigma) over 100 samples at the five corners, 0.89 to 1.18 LSB at 3 sigma against 0.5 | The second stage's trip point was not zeroed, and the first stage's pole (its output conductance on C_band, over 100 ns) never settled within the lead, so each column tripped in its own transient, set by its offsets and currents. Its current also varied by 7% (1 sigma), mostly from the bias cell. | Both fixes below together |
| Zeroing the second stage alone (inverter behind a coupling capacitor) left 0.29 LSB (1 sigma, 30 samples at tt) | The first stage was still unsettled at the trip | A res_high_po shunt across the mirror, so that the first stage settles on the ramp and its delay is a resistor on the node capacitance |
| With a 95 kOhm shunt and C_band kept, the spread fell to 0.04 LSB but the comparator's noise rose to 630 uV at ss_hot | The first stage's band widened tenfold, and its load mirror at W=2 L=1 added a third to the pair's noise | Shunt of 460 kOhm (gain about 11, so the second stage's noise counts less), tail at 5 uA, C_band removed: 175 uV |
| Resistor loads in place of the mirror gave 430 to 460 uV at ss_hot | A single-ended output of a resistor-loaded pair takes the tail's current noise and the bias line's noise at full gain | The mirror is kept, and the shunt sits across it |
| A pfet_01v8_lvt W=1 L=4 load, chosen for its low noise, starved the tail at ss_cold (0.03 V across it, 3.5 uA of 6) | Its larger VSG put the summing node's auto-zero level 0.26 V lower than a short load does, and the tail sits one VGS of the pair below that | pfet_01v8_lvt W=2.5 L=1, the first cut's density at 2.5 uA; the tail keeps 0.24 V at ss_cold |
| With lvt auto-zero switches, stage2_in moved 123 mV in a 16 us hold at ff_hot with the output high, and the summing node moved 0.15 mV against hold | An lvt switch with cmp at a rail and its gate at the same rail leaks about 1 nA at ff and 85 C | Every auto-zero switch is nfet_01v8 with pfet_01v8 (W=0.42 L=0.5): 0.06 mV on stage2_in and 0.02 mV between sum and hold over 16 us. The nfet conducts at the lowest auto-zero levels (0.71 V on stage2_in, 0.84 V on sum at ss_cold) |
| The noise bench could no longer find the trip: its sweep of the summing node left cmp fixed | In DC the coupling capacitor isolates the second stage, whose input the bench holds through 10 GOhm | The bench balances the first stage on the summing node, then sweeps the held second-stage input until cmp crosses VDD/2 |
| A failed trip measure in the noise bench ended the run with an ngspice error rather than its own message | The measure's vector was never defined, so the check against 0 could not run | Each trip vector is set to 0 before its measure |
| The row as first written (statistic 3sigma, max 0.5) can never pass | signoff's 3sigma statistic judges the mean plus and minus 3 sigma, and the knee error itself is 2.5 to 4 LSB | The row holds the sigma at 0.1666 LSB, which is 3 sigma within 0.5 LSB |
| CI's run on commit 0d228a9 judged comparator_knee_spread at tt alone, though the row is held at every corner | A sample row without a corners key runs at the typical corner only. | The row names all five corners, so CI runs 100 samples at each. |
| The standby current rose from 0.82 to 3.81 uA (standby bench at ff_cold and 85 C, schematic) | In standby the inverter's input floats on its coupling capacitor and rests near its trip point, where the inverter draws 2.9 uA. | A foot device on vbn under the inverter's nfet opens the inverter while en is low; awake it passes up to 4 uA and sits in triode at the inverter's 1.8 uA trip current. |

The knee error still follows the comparator current. At tt it falls from 3.31 to 2.97 LSB as the tail goes from 4 to 6 uA, and the current varies by about 5% (1 sigma) over the samples, mostly from the bias cell, so this part of the spread is common to the columns of one part.

### Results

The figures below come from `signoff sim signoff/aarampcolumn.toml comparator --corner CORNER --samples 100 -j 2` on the schematic, before and after the change. The sigma is the row's, and td1, td2 and the supply current are the means of the 100 samples. You can repeat a corner with the same command, which takes about 4 minutes on two cores.

| corner | knee sigma before | 3 sigma before | knee sigma after | 3 sigma after | knee mean after | td1 after | td2 after | supply after (auto-zero, cycle) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.350 LSB | 1.05 LSB | 0.086 LSB | 0.26 LSB | 3.09 LSB | 63.3 ns | 47.1 ns | 6.8 uA, 6.5 uA |
| ss_hot | 0.338 LSB | 1.01 LSB | 0.095 LSB | 0.28 LSB | 3.83 LSB | 72.1 ns | 55.2 ns | 6.0 uA, 5.8 uA |
| ss_cold | 0.393 LSB | 1.18 LSB | 0.107 LSB | 0.32 LSB | 4.16 LSB | 79.0 ns | 60.3 ns | 5.4 uA, 5.2 uA |
| ff_cold | 0.355 LSB | 1.07 LSB | 0.072 LSB | 0.22 LSB | 2.45 LSB | 60.3 ns | 42.4 ns | 8.3 uA, 7.9 uA |
| ff_hot | 0.296 LSB | 0.89 LSB | 0.077 LSB | 0.23 LSB | 2.59 LSB | 61.5 ns | 43.7 ns | 8.5 uA, 8.2 uA |

The table was made before the foot device of the standby row above. With it, CI's run on commit ba8821a gives a sigma of 0.089, 0.096, 0.103, 0.118 and 0.103 LSB and a mean of 3.29, 3.99, 4.29, 2.81 and 2.95 LSB at tt, ss_hot, ss_cold, ff_cold and ff_hot, over 100 samples each, so 3 sigma stays within 0.35 LSB.

Before the change the knee error averaged 7.42, 8.53, 7.93, 6.28 and 6.60 LSB at the same corners, with td1 and td2 of 83.3 and 78.7 ns at tt. The supply is the comparator's own over auto-zero and averaged over the 3 us fine cycle. The output was high two clocks before the first count in every sample at every corner.

The bench integrates the current out of the comparator into vbn and into vramp over 200 ns about each trip, less the 200 ns before, for the falling trip on the fine ramp and a rising trip on a slow column rise. Mean of 100 samples at tt, in fC per comparator:

| transition | vbn before | vbn after | vramp before | vramp after |
| --- | --- | --- | --- | --- |
| output falls | -7.62 | 0.0001 | 0.018 | -0.0002 |
| output rises | 5.34 | 0.0001 | -0.015 | -0.0003 |

At every corner the charge after the change stays within 0.0002 fC on vbn and 0.001 fC on vramp. The noise bench (`signoff sim signoff/aarampcolumn.toml noise --corner ss_hot`, an estimate from .noise on the schematic) gives 222 uV rms in all, 175 uV of it from the comparator, at the longest trip-to-trip time.

The wakeup bench (`signoff sim signoff/aarampcolumn.toml wakeup --corner CORNER`, schematic) still meets its rows with the new comparator: 0.786 us at tt and 0.936 us at ss_cold, with the probe comparator's current settled by 0.62 and 0.72 us. The knee pin k = 11 of the first-cut comparator, whose knee error was about 7.4 LSB at tt against 3.1 LSB now, was derived again with `make knee` on the flat-field convert bench: 6.727 LSB on commit f875b59, so k = 7.

## Model and its bench

| failure | cause | fix |
| --- | --- | --- |
| The model's first block run read td1 = 92 ns and td2 = 88 ns at tt, so that 2 td2 - td1 was 8.4 clocks against 3.3 in the comparator bench | The bench took each column step at the first count, while the column, driven through 20 kOhm into 1 pF by an 80 ns ramp that ended 70 ns earlier, still rose by 0.8 mV | The step is the column at the trip less the column at auto-zero, and the column steps right after auto-zero opens: td1 = 69.9 ns and td2 = 52.0 ns at tt |
| The planned comparator slip, the input pair drawn as nfet_01v8 at its own W=5 L=0.5, raised input_noise at ss_hot only to 342 uV rms (noise bench on a patched copy, schematic), under the 400 uV row; an nfet_01v8_lvt pair of a tenth of the width (W=0.5) gave 333.5 uV | The comparator now has a first-stage gain of about 11 ahead of its second stage, and the regular device's flicker at 2.5 um2 stays within the row | The fault is the pair placed from the kit's nfet_01v8 symbol at its default size, W=1 L=0.15 (tests/faults/comparator_pair_nfet.patch): input_noise 867.7 uV rms and the model's noise_uv 842.1 uV rms at ss_hot, while its knee agreement stays 0.22 LSB, since both knees move together |
| With the synchroniser's latency taken as 1.5 clocks (one flop and half a clock of mean wait), the knee error of a ramp with no lag read 1.5 LSB while the code-density search found k = 2 | A coarse code spans two codes, so its mean lies half a code further from its transition than a fine code's; the search aligns transitions, not means | The latency is 2 clocks in E and in the circuit's continuous counts: a trip just after edge m reads m + 2, as the counter latches it |
| The circuit knee error read 22.3 LSB at ss_cold against 8.3 in the model, and 0.3 to 0.6 LSB off at the other corners | It used the signal trips alone, and each column had its own offset: up to 8 mV at ss_cold between the darkest and the brightest column, because the light, lit as in the convert bench, ended 150 ns before auto-zero opened, and a bright column's comparator (its second stage most) did not settle in time | The circuit knee error subtracts each column's offset-conversion count, as digital CDS does, and the row's light ends 1.1 us before auto-zero opens: 8.295 LSB at ss_cold, 0.028 LSB from the model, with every column within 0.06 LSB of its side's mean |
| The CDS-weighted noise integral moved with the time between trips by more than its flicker can: the noise bench's post script gives 210.2 uV at 9.4 us and the same spectra give 194.4 uV at 9.6 us at ss_hot | The weight \|2 sin(pi f dt)\|^2 ripples with a period of 1/dt, and the .noise sweep of 20 points a decade samples it at random above about 100 kHz, where the comparator's white noise still counts | The model carries the density onto a grid of 64 points a ripple above 1/(4 dt): 199.0 uV at either time. The noise bench's post script now integrates through the same function: on CI's ss_hot spectra of commit 38355e0 it gives 199.0 uV at 9.4 us, against 210.2 uV with the sampled weight |
| With the pin at 5, the least-DNL k at tt, the convert bench's second mismatch sample read 3.111 LSB at a knee level (row convert_mismatch, at most 3), and ss_hot read 4.259 LSB (run E, `signoff run` of the configuration without its flow bench, commit 27610e6) | The least-DNL pin starts the count by two about 1.9 LSB before the knee error E, so every coarse code and most of the knee band sit that far above the two-slope law, on top of the sample's own column drift (1.1 LSB at that level) | The search keeps the pin nearest E among those whose worst DNL about the knee stays within half a step, the most that rounding a sharp knee to a whole pin leaves: k = 6 at tt (DNL 0.44 against 0.28), 7 at ss_hot and ss_cold, 5 at ff_cold and 6 at ff_hot. With k = 6 the convert bench reads 1.967 LSB at tt, 1.467 to 2.058 over its three samples and 3.259 LSB at ss_hot (commit 3386f89); a column at 3 sigma of the comparator's spread then reaches a knee DNL of 0.71 to 0.76, which the datasheet states |

The comparator's delay changes gradually through the knee, over its lag of about 3.4 clocks, so the codes just past the knee are between one and two steps wide; a k near the coarse codes' offset from the two-slope law (6.9 LSB at tt in the model) counts the transition's codes by one and widens them, and a lower k counts them by two a little narrow but leaves the coarse codes E - k high. At tt the worst DNL about the knee is 0.28 with k = 5, 0.44 with k = 6 and 0.58 with k = 7, so the search's half-step bound gives k = 6.

## Column logic and its flow

| failure | cause | fix |
| --- | --- | --- |
| The pre-read lived in the convert bench's logic wrapper, one row after the other (X5) | The product's row logic had no pre-read, and a pre-read row by row grows with the array. | row_sequencer drives preread_select (wake-up clock 16 until ready) and preread_reset (clocks 16 to 45), which the row driver applies to every row at once; the wrapper drives both bench rows from them. With it, `signoff sim signoff/aarampcolumn.toml convert --corner tt --samples 0` on commit d0051f5 gives a code error of 2.110 LSB (2.184 before) and a knee error of 5.604 LSB against the law at k = 0 (6.738 before). That knee error rests on the first row's one coarse level (code error -1.40 LSB at k = 7), whose pixel now stays selected from the pre-read into the first row, so `make knee` would now round to k = 6 where the deck holds 7. |
| The convert bench stopped at its schedule check ("the rows are not selected at 1.555 and 12.155 us") | The check took the first row's start from the second rise of row 0's select, but row 0 now stays selected from the pre-read into the first row. | The deck takes the first row's start where row 1 is deselected, and the third row's from the second rise of row 0's select. |
| The routed column logic missed 100 MHz at the slow corner by 0.69 ns after global routing (489 endpoints) | The flow mapped each column's offset subtraction onto the kit's ripple full adders (fa_1, about 1.1 ns a bit at ss, 1.60 V, 100 C). | The flow leaves the adders to ABC (ADDER_MAP_FILE empty): +0.73 ns after global routing. |
| CI's clean-clone run on commit 8fa3957 failed at the flow bench alone ("No rule to make target ... 2_1_floorplan.sdc"); every other row and all four faults passed | `make test` runs the three configurations with `make -j3`, and the flow's `make` inherited that job server through MAKEFLAGS, so the stock flow ran its floorplan in parallel with synthesis | flow/flow.py drops MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it calls the stock flow; not yet rerun in CI |

## Knee band

The model bench's band row (`model/band.sp`) converts eighteen column steps from 12.6 LSB before the knee to 20.6 past it, and the project row knee_band holds the largest difference between the circuit's continuous counts and the model's there to 0.5 LSB (see the model's user guide, section Knee band). Each attempt below was run with `signoff sim signoff/aarampcolumn.toml model --corner C --samples 0` on the schematic with ramp_core extracted.

| failure | cause | fix |
| --- | --- | --- |
| knee_band read 0.518 LSB at ss_hot and 0.611 at ss_cold on commit b026726 | The model's comparator was one first-order lag of tc = 2 td2 - td1 (3.4 clocks at tt, 4.7 at ss_cold). Its delay then leaves the fine value and settles to the coarse one more slowly than the circuit's: at ss_cold the model's counts ran 0.5 to 0.6 counts under the circuit's from 5 LSB before the knee step to 3 past it, and were still 0.06 counts from their coarse value 20 LSB past it, where the circuit's had settled 1 LSB past it. | The lag is split over the comparator's two gain stages, two lags of tc/2 each, so the steady delays, the knee error and knee_agreement are unchanged. knee_band reads 0.252 to 0.336 LSB (commit e9e3711). |

| attempt | commit | trip law | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | b026726 | one lag of tc | 0.448 | 0.518 | 0.611 | 0.454 | 0.440 |
| 1 | e9e3711 | two lags of tc/2 | 0.252 | 0.268 | 0.336 | 0.298 | 0.273 |

The ff_hot figure of attempt 0 comes from the bench's own functions run again on the waves of an ff_hot run whose working copy of the model already had the two lags, with one lag put back; the circuit's runs do not depend on the model, so the bench would print the same. On the same waves of attempt 0's five runs, three lags of tc/3 gave 0.162 to 0.231 LSB, and a pure delay of tc gave up to 0.430 LSB, with the model's counts above the circuit's at four corners (the circuit lies between the two). Three lags were not taken, because the comparator has two gain stages and its kit buffer is fast. With two lags the search's k moves from 7 to 8 at ss_cold and from 5 to 6 at ff_cold, and stays 6 at tt and 7 at ss_hot; dnl_fine reads 0.34 to 0.49 against 0.35 to 0.46 before.

What is left has two parts that the trip law does not hold. The band row's fine steps sit 0.02 to 0.13 counts above the first row's fine-side offset, which the bench subtracts, and that offset stays on both sides of the knee. Just past the knee the coarse segment sits about 0.2 LSB above its line fit over clocks 542 to 758 at tt (its bow, the coarse INL), so the circuit's trips there come about 0.1 clock later than on the model's two straight lines.

## Further columns as scaled copies

The benches stand for the array's other columns by explicitly scaled copies of the leaf cells. `make netlists` runs `scripts/scale_cells.py` on the leaf netlists and writes `build/netlist/scaled_cells.spice`, in which a cell CELL_xN stands for N copies of CELL: every MOS has N times its width, fingers, junction areas and junction perimeters (the script evaluates xschem's as, ad, ps and pd formulas for one device and multiplies them), every kit MIM and res_high_po is repeated N times at its own size, so that area, perimeter and mismatch all follow, and every wire capacitor is N times its value. The script fails, naming the line, on any device line that it does not know how to scale and on a missing or garbled netlist. No m= stands on a project cell in any bench.

| bench | further columns | copies |
| --- | --- | --- |
| convert | 60, lit like column 2 in every row | four groups of 15 (pixel_x15 in each of three rows, column_load_x15, comparator_x15, photodiodes as 15 repeated MIM plates), each with its own kit-cell drivers, row reset drivers and mismatch draw |
| wakeup | 63 loads and comparators, held in auto-zero | column_load_x63 and comparator_x63 |
| comparator | 63 comparators, column held at 0.57 VDD | comparator_x63 on the comparator line and the same auto-zero lines |
| model block runs | 62 and 56 comparators, column held at 0.45 VDD | comparator_x62 and comparator_x56 in the model's input-stage wrappers |

| failure | cause | fix |
| --- | --- | --- |
| The convert bench's further columns did not trip with column 2, and its wakeup bench carried m=63 on project cells (finding Y1 of the design review, section Review of the model, logic, flow and datasheet) | One pixel, load and comparator with m=60 stood for 60 columns, and their photodiode was one MIM plate of 60 times the area, whose edge term does not scale with the area. | The scaled copies above. |
| The copies for 56 and 62 columns stopped ngspice ("could not find a valid modelname") | The kit's bins start at the drawn finger width (0.42 um), and W/nf of the scaled width rounded just below it in ngspice. A margin of one part in 1e9 still failed; one in 1e8 passed. | Each scaled width is one part in a million wider. |
| A resistor cannot be scaled by its mult | The kit's res_high_po takes mult for its mismatch only, as its MIM takes MF, so mult leaves the resistance unchanged. | Each kit resistor is repeated N times. |
| The comparator bench's and the model's lumps of input stages no longer matched the comparator | They were hand-scaled first stages with lvt auto-zero switches, which the comparator no longer has, and each MIM scaled by area with its perimeter left at one plate's. | Complete comparators scaled from the leaf netlist. |

A check of the copies against repeated instances (one ngspice deck at tt, schematic): comparator_x15 drew the supply current of 15 comparators within 0.02% during auto-zero, and a pixel_x15 with its load and 15 photodiode plates drew 15 pixels' current within 0.02%, with the column and photodiode within 0.05 mV.

### Times and figures

Each convert run below is `signoff sim` at tt with `--samples 0` and one ngspice thread, on the schematic with ramp_core extracted. The lump is the deck of commit fc5fed4, run from a copy under build/ through a configuration that includes signoff/aarampcolumn.toml. The scaled copies are commit 940e07d (`signoff sim signoff/aarampcolumn.toml convert --corner tt --samples 0`). The lump ran on an idle machine and the scaled deck beside another job of four threads, and each time is the wall time of one run on 8 cores.

| figure at tt | lump, m=60 | four groups of 15 |
| --- | --- | --- |
| run time | 5.3 min | 5.8 min |
| code_error_lsb | 1.967 | 2.033 |
| column_drift_lsb | 0.344 | 0.330 |
| column_power_uw | 19.73 | 19.73 |
| knee_error_lsb (at k = 0, from the coarse levels) | | 5.900 |
| vbn_comparator swing over the second row | 9.72 mV | 8.86 mV |
| dark codes, rows 0, 1, 2 (ideal) | 24 (25.14), 24 (24.99), 14 (15.97) | 23 (23.84), 23 (23.86), 15 (15.88) |
| dark_trip_error_lsb, rows 0, 1, 2 | -1.114, -0.759, -1.187 | -0.483, -0.111, -0.480 |

The scaled deck costs about a tenth more time than the lump, so a CI run that took about 12.5 minutes with the lump should take about 14 minutes. The other corners of the scaled deck took 6.2 to 8.3 minutes each with two convert runs and other jobs sharing the machine.

The wakeup bench at tt (`signoff sim signoff/aarampcolumn.toml wakeup --corner tt --samples 0`, commit 3349137) gives 0.80076 us in 67 s, against 0.80073 us in 63 s with the m=63 lump. The comparator bench at tt, nominal, gives td1 = 71.5 ns, td2 = 51.1 ns and knee_lsb = 3.075, against 68.0 ns, 50.3 ns and 3.258 with the lumped input stages, because the 63 complete comparators now trip with the one under test and kick its bias line. The model bench at tt (`signoff sim signoff/aarampcolumn.toml model --corner tt --samples 0`, commit 3349137 with the model's wrappers of commit 8dc7a2c) keeps k = 6 and gives a knee agreement of 0.135 LSB (0.042 in run F), a model knee error of 7.013 LSB and dnl_fine of 0.43.

### Dark levels at the corners

The convert bench (deck and netlists of commit 1476a84, unchanged to 940e07d; tt from commit 940e07d) at each corner, on the schematic with ramp_core extracted. Each dark level is column 0 of its row. dark_trip_error_lsb is the difference of the level's signal and offset trips in clocks, before the synchroniser rounds them, less its column step in LSB (the post script of commit 940e07d, run again on the earlier runs' waves). The dark steps of rows 0 and 1 are the first read after wake-up (see Bias cell and pixel).

| corner | code_error_lsb | column_drift_lsb | column_power_uw | dark code (ideal), rows 0, 1, 2 | dark_trip_error_lsb, rows 0, 1, 2 |
| --- | --- | --- | --- | --- | --- |
| tt | 2.033 | 0.330 | 19.73 | 23 (23.84), 23 (23.86), 15 (15.88) | -0.483, -0.111, -0.480 |
| ss_hot | 2.676 | 0.444 | 17.27 | 25 (25.44), 25 (24.00), 16 (16.02) | -0.276, +0.584, -0.451 |
| ss_cold | 3.032 | 0.327 | 16.39 | 24 (24.81), 25 (24.16), 16 (16.24) | -0.622, +0.382, -0.505 |
| ff_cold | 1.071 | 0.289 | 22.91 | 23 (23.55), 23 (23.48), 15 (15.95) | -0.293, -0.315, -0.411 |
| ff_hot | 2.091 | 0.424 | 24.61 | 25 (25.18), 24 (24.43), 15 (15.65) | -0.072, -0.167, -0.311 |

Every dark code lies within 1.0 LSB of its ideal, against 1 to 2 LSB low with the lump. The largest code error at every corner but ff_cold is the level placed just past the count switch (+2.0 to +3.0 LSB), with the pin held at k = 6 at every corner; run F gave 1.967, 3.259, 2.884, 0.873 and 2.714 LSB with the lump. column_power is a row at tt only.

A dark code is the difference of two rounded counts, so it moves by a whole LSB when the two trips fall on either side of a clock edge: at tt the third row's offset trip fell at 37.33 clocks and its signal trip at 36.73. The trips before rounding show what is systematic: 0.1 to 0.6 LSB, low at most corners.

| failure | cause | fix |
| --- | --- | --- |
| With the scaled copies, dark levels still tripped 0.3 to 0.6 LSB early against their offset conversion (dark_trip_error_lsb above; finding Y5 of the design review, section Review of the model, logic, flow and datasheet) | Probed at tt on a copy of the deck under build/: in both conversions the dark column's first-stage output and second-stage input follow the same path to the trip, but the summing node stands 0.09 mV nearer its hold level at the signal trip than at the offset trip. The comparator line vbn_comparator then lies 0.7 mV lower: it carries a ripple of 8.9 mV over a row, a dip when the 64 comparators go high at each lead and another when they trip, each recovering over microseconds, and the comparator's trip point follows its tail current, since its second stage keeps the threshold stored at auto-zero. Both ramp leads lift vramp by 13.93 to 13.97 mV and vramp moves under 0.01 mV at the 60 trips, so the ramp is not the cause. With column 0's comparator fed through 10 MOhm into 100 pF (a diagnostic only), the same row's error fell from -0.480 to -0.143 LSB and the other two rows' to -0.133 and +0.189. The rest comes from the signal lead, which lifts the ramp 0.03 mV less than the offset lead (0.07 LSB), and from the column line, which falls 0.05 mV more over the signal conversion. | Open: the fix lies in the comparator or the bias cell, for example each comparator sampling its tail bias on a local capacitor when auto-zero opens, or a stiffer vbn_comparator line. |

## Column latches and the shared readout

| failure | cause | fix |
| --- | --- | --- |
| The reset test counted 2 unknown outputs on the first cut of column_readout (`python3 tb/logic_bench.py` on the working tree of commit fc5fed4 with the new RTL) | The readout's shift output was row_done ORed with a register, so the unknown row_done of the test's own inputs passed straight through to an output | column_readout registers shift itself, set by the row's last count (signal_window with count 767), so shifting still starts on the clock of row_done: 0 unknown outputs, and the convert bench's logic gives the same outputs as before on every clock (an Icarus run of both side by side over eleven rows) |

## Knee pin in the faithful flat field

| failure | cause | fix |
| --- | --- | --- |
| CI's clean-clone run on commit b743fd4 failed convert_mismatch: its second sample at tt read 3.234 LSB (at most 3), at a knee level that tripped at count 524, six counts past the switch; the three samples gave 1.586 to 3.234 LSB and the nominal run 2.033 LSB | With the further columns as four scaled groups, each with its own draw, the whole circuit's knee error at k = 0 spreads from 5.90 LSB (nominal) to 7.02, 7.54 and 8.73 LSB over the three samples. The pin held at 6, below the model's E of 7.01 at tt, leaves every coarse code E - k high, and a bright column's line rises 0.5 to 1.2 LSB over the signal conversion on top of that. The search took the pin nearest E among those whose DNL about the knee stays within half a step, and k = 7 gave 0.51 | The search now takes the pin nearest E among those whose DNL about the knee stays within the specification's 0.7 of a step: k = 7 at tt (DNL about the knee 0.51 of a step in the model), held in the convert bench. Each coarse code moves one LSB down, towards the law |

## Reset level at wake-up

The wakeup bench once took the level 12 us after enable as final, while the reset level was still creeping back through the filter's sub-kHz pole, so it gave 0.73 to 0.96 us where the true figure was milliseconds. It now takes the final level from the awake circuit's own operating point, runs a second case with 1 ms of standby held for 6 ms, and a new bench, wakeup_power, wakes the circuit from 0 V after supply ramps of 1 us and 1 ms. On the old ramp_ctrl with its 60-clock fast start, at tt (`signoff sim signoff/aarampcolumn.toml wakeup wakeup_power --corner tt`, commit 617150d with the old circuit): 3333 uV off at ready after 8 us of standby, 2626 us after 1 ms of standby, 1884 and 3831 us after power-up.

| failure | cause | fix |
| --- | --- | --- |
| The level left fast start 2.3 mV above its final value | The replica that biases the pseudo-resistor drew 40 to 70 nA from the divider tap, and its bias came up only after fast start. | The replica has a divider of its own (L=88, 4.4 uA), and the main divider is a third of its resistance (11 kOhm at the tap). |
| Opening the fast-start switch lifted the level 1.2 mV | Channel charge of the W=2 switch on 3.2 pF. | W=0.84 with a half-size dummy driven from fast_start. |
| Attempt 1: the level still ended 0.29 mV under its final value at tt | p+ junctions on reset_level reverse-biased to vdd leak through the pseudo-resistor, so the final level sits above the tap. | Attempt 2: the switch, dummy and pseudo-resistor bodies on reset_tap. The level then matched the tap, but the pseudo-resistor's settling gate pulled the tap through its body in fast start (-0.15 mV). |
| Attempt 3: after 1 ms of standby the level ended 0.84 mV low at tt | The reset driver's local bias decays in standby, so the driver was still slewing when fast start ended, and its input pair coupled that swing into the filter. | The pseudo-resistor's body on the replica's tap, and fast start of 120 clocks (FAST_START_CLOCKS in the row sequencer). |

Results of attempt 3 on the schematic with ramp_core extracted (`signoff sim signoff/aarampcolumn.toml wakeup wakeup_power psrr stability standby --samples 0` and `signoff sim signoff/crossing.toml wakeup`, commit 0658905):

| case | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| wakeup, 8 us of standby | 1.376 | 1.410 | 1.441 | 1.348 | 1.397 us |
| wakeup, 1 ms of standby | 1.414 | 1.327 | 1.458 | 3.881 | 3.880 us |
| wakeup_power, 1 us and 1 ms supply ramps | 1.461, 1.512 | 1.505, at least 6000 | 860, 1205 | 1.425, 1.447 | 1.471, 1.476 us |

The crossings give 1.37 to 1.56 us. standby stays at 0.913 uA, ramp_psrr at 54.2 dB or more and buffer_stability at 59.3 deg or more at every corner. The divider's extra 21 uA costs about 0.6 uW a column and nothing in standby. Two cases stayed out of their band: 3.88 us after 1 ms of standby at ff, and milliseconds after power-up at ss.

| failure | cause | fix |
| --- | --- | --- |
| 3.88 us at ff_cold and ff_hot after 1 ms of standby | The bench's long-standby run, meant to hold the level with no rows, still ran the first row's pixel reset, light and auto-zero; at ff the pixel reset kicked the held level by 266 uV at 3.88 us after en. | The column stays idle after the pre-read when rows = 0. ff_cold and ff_hot then give 1.35 to 1.43 us (commit 7bffa00). |
| At least 6000 us at ss_hot after a 1 ms supply ramp | wakeup_power set method=gear before reset, which drops it, so the run took trapezoidal steps of up to 1 us and rang from step to step by about 2.5 mV on the divider tap. | Set gear after reset. ss_hot then gives 1.35 and 1.50 us (commit 7bffa00). |
| 991 and 1247 us at ss_cold after power-up | From 0 V the reset driver's local bias (2 uA into 1 pF and the tail and sink gates) came up 0.8 us after en, so the driver was still slewing the ramp when fast start ended at 1.2 us, and its input pair left 0.57 mV on the filtered level. | Attempt 4: a boosted diode on the local bias, eight fingers each side, for the length of fast start. Its hand-over stepped the local bias by 6 to 9 mV and pushed the held ramp out of its band until after ready at ss_hot and ss_cold (473 and 310 uV at ready after 8 us of standby). |
| Attempt 4's hand-over step | The boost switches' channel charge and the boost diode's drain overlap, on a node of about 1.4 pF. | Attempt 5: no boost; the local reference and its diode carry 8 uA (eight fingers each) at all times, so the node comes up about 0.15 us after vbp and the tail and sink keep their currents. The ramp generator is shared by the 64 columns, so the extra 6 uA costs about 0.2 uW a column. |

The benches now hold the level for 2 ms after en rather than 6 ms: with the final value taken from the awake operating point, two time constants of the filter show whether it stays. Results of attempt 5 on the schematic with ramp_core extracted (`signoff sim signoff/aarampcolumn.toml wakeup wakeup_power ramp --samples 0`, commit ac6ec5f), in us:

| case | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| wakeup, 8 us of standby | 1.368 | 1.397 | 1.414 | 1.340 | 1.375 |
| wakeup, 1 ms of standby | 1.407 | 1.430 | 1.430 | 1.381 | 1.518 |
| wakeup_power, 1 us and 1 ms supply ramps | 1.450, 1.443 | 1.487, 1.484 | 1.471, 1.473 | 1.379, 1.380 | 1.623, 1.632 |

Every case is within 6 uV of the awake operating point 2 ms after en. The same change, with the 6 ms holds, gave standby 0.926 uA, ramp_psrr 54.2 dB or more and buffer_stability 59.3 deg or more at every corner (`signoff sim signoff/aarampcolumn.toml psrr stability standby --samples 0`), and the ramp rows stay met (slope_ratio 1.9905 to 1.9993). What is left of the wake-up at every case is the bias cell's hand-over at the end of fast start, which moves the held ramp by 4.2 to 4.6 mV at ss_hot and ss_cold (probe runs of this change) and settles 0.14 to 0.43 us after fast start ends.
