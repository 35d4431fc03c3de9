* column input-referred noise

.include $ROOT/spice/column.spice

* supplies, and the bench reference current into the bias cell
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 1u
Ven en 0 {vdd}
Vfast_start fast_start 0 0
xbias vdd vss iref en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff vbn_comparator bias

* Load the bias lines with the gates of the other 63 columns (estimate):
* 48 um2 of L=2 load gate on vbn, 20 um2 of L=2 comparator tail gate on
* vbn_comparator and 1.5 um2 of cascode gate on vcasn per column.
Cload_vbn vbn vss 16p
Cload_vbn_comparator vbn_comparator vss 7p
Cload_vcasn vcasn vss 0.5p

* Hold pd with a source, so that pixel reset noise stays out, 0.30 V under VDD
* (a column about 0.26 V under its reset level, the middle of the range).
Vpd pd 0 dc {vdd-0.30} ac 1
Vsel sel_b 0 0
Vrst rst_b 0 {vdd}

* Drive the ramp input quietly: its noise is the ramp path's share.
Vramp vramp_src 0 {0.8*vdd}
Rramp vramp_src vramp 200 noisy=0

* auto-zero controls, closed for the first operating point
Vaz az 0 {vdd}
Vazb az_b 0 0

xcol vdd vss rst_b sel_b pd vramp az az_b cmp vbn vcasn vbn_comparator column

* Hold the floating summing, hold and second-stage input nodes at their
* auto-zero levels through 10 GOhm each (corner about 80 Hz on 200 fF, 160 Hz
* on 100 fF), noiseless so that only the circuit's own noise is counted.
Vhold_sum hold_sum_src 0 1.0
Rhold_sum hold_sum_src xcol.xcomparator.sum 10G noisy=0
Vhold_neg hold_neg_src 0 1.0
Rhold_neg hold_neg_src xcol.xcomparator.hold 10G noisy=0
Vhold_stage2 hold_stage2_src 0 1.0
Rhold_stage2 hold_stage2_src xcol.xcomparator.stage2_in 10G noisy=0

* one sky130_fd_sc_hd input on cmp
xinv cmp vss vss vdd vdd out sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* find the auto-zero levels with AZ closed
op
let level = v(xcol.xcomparator.sum)
set az_sum = "$&level"
let level = v(xcol.xcomparator.hold)
set az_hold = "$&level"
let level = v(xcol.xcomparator.stage2_in)
set az_stage2 = "$&level"
let level = v(cmp)
set az_cmp = "$&level"
let level = v(vdd)
set vdd_v = "$&level"
echo "az_sum_v = $az_sum"
echo "az_hold_v = $az_hold"
echo "az_stage2_v = $az_stage2"
echo "az_cmp_v = $az_cmp"

* open AZ and hold the three nodes at those levels
alter Vhold_sum dc = $az_sum
alter Vhold_neg dc = $az_hold
alter Vhold_stage2 dc = $az_stage2
alter Vaz dc = 0
alter Vazb dc = $vdd_v
op
let level = v(xcol.xcomparator.sum)
echo "open_sum_v = $&level"
let level = v(cmp)
echo "open_cmp_v = $&level"

* Move the summing node in 401 steps of 0.1 mV about its auto-zero level and
* take the level where the first stage's output returns to its auto-zero
* level, so that .noise sees the first stage balanced.
let level = $az_sum - 0.02
set sweep_start = "$&level"
let level = $az_sum + 0.02
set sweep_stop = "$&level"
dc Vhold_sum $sweep_start $sweep_stop 0.0001
let trip_sum = 0
meas dc trip_sum find v(hold_sum_src) when v(xcol.xcomparator.first_out)=$az_sum cross=1
if trip_sum = 0
  echo "noise bench: the first stage never balanced about the auto-zero level"
  quit 1
end
set trip_sum = "$&trip_sum"
let level = ($trip_sum - $az_sum)*1e6
echo "trip_sum_v = $trip_sum"
echo "trip_offset_uv = $&level"
alter Vhold_sum dc = $trip_sum

* Move the second stage's input in 201 steps of 0.5 mV about its auto-zero
* level and take the level where cmp crosses VDD/2, so that the second stage
* sits at its trip too, where its gain is real. The coupling capacitor keeps
* the first sweep from reaching it.
let level = $az_stage2 - 0.05
set sweep_start = "$&level"
let level = $az_stage2 + 0.05
set sweep_stop = "$&level"
let level = $vdd_v/2
set cmp_half = "$&level"
dc Vhold_stage2 $sweep_start $sweep_stop 0.0005
let trip_stage2 = 0
meas dc trip_stage2 find v(hold_stage2_src) when v(cmp)=$cmp_half cross=1
if trip_stage2 = 0
  echo "noise bench: cmp never crossed VDD/2 about the second stage's auto-zero level"
  quit 1
end
set trip_stage2 = "$&trip_stage2"
let level = ($trip_stage2 - $az_stage2)*1e3
echo "trip_stage2_v = $trip_stage2"
echo "trip_stage2_offset_mv = $&level"
alter Vhold_stage2 dc = $trip_stage2
op
let level = v(cmp)
echo "trip_cmp_v = $&level"
let level = v(xcol.col)
echo "trip_col_v = $&level"
let level = v(xcol.xcomparator.sum)
echo "held_sum_v = $&level"
let level = v(xcol.xcomparator.hold)
echo "held_hold_v = $&level"

* gain from the column to cmp
ac dec 20 1 1e9
let gain = mag(v(cmp))/mag(v(xcol.col))
wrdata gain.txt gain

* output noise at cmp and at the column, both with pd as the input
noise v(cmp) Vpd dec 20 1 1e9
setplot previous
wrdata noise_cmp.txt onoise_spectrum
noise v(xcol.col) Vpd dec 20 1 1e9
setplot previous
wrdata noise_col.txt onoise_spectrum
.endc
.end
