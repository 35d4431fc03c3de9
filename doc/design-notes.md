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

## Row logic and the convert bench

| failure | cause | fix |
| --- | --- | --- |
| The logic ran about twice as fast as the clock | With adc_bridge in_low below in_high the clock passes through an unknown state, and 0 to x to 1 gives two rising edges. | One threshold at VDD/2 on the clock bridge. |
| A second transient left the logic where it stopped | A second tran in the same ngspice process, with or without reset, does not restart the Icarus simulation. | One transient with stop, alter and resume for the first pass. |
| Dark pixels read 0 in the first rows after wake-up | A pixel last reset while deselected (the sleep reset) is lifted about 220 mV above VDD on its first select with the drain-side pfet select: the column rises from 0 V and the follower channel bootstraps the photodiode, which leaks back over microseconds. | During wake-up each pixel row is selected and reset once, so every pixel was last reset while selected. This lives in the bench's logic wrapper and is listed as open for the product. |
| The ramp never ran from a cold operating point | The held vbn_ramp line starts at 0 V, and its 0.24 uA master needs tens of microseconds. | The bench starts awake and sleeps from 20 ns until the logic wakes it. |
| Knee levels placed by column-step interpolation missed by 3 to 40 counts | The pixel transfer depends on its history and level. | Probe the photodiode and column before each pixel's light, and correct the trials with fractional trip counts. |
| The flat-field convert bench stopped at parsing ("Mismatch: 0 formal but 1 actual params") | ngspice passes m on an instance of the column subcircuit into its child subcircuits as a parameter, and an m on a kit cell breaks the parse of unrelated subcircuits. | The 60 further columns are their pixel, load and comparator, each with m=60, and their controls come from one larger kit cell each. |
