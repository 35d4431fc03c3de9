Wake-up from standby to a ready ramp and comparator

* The circuit of benches/wakeup_circuit.spice starts awake, sleeps for a standby time and
* wakes as the row sequencer drives it: en rises at wake, fast_start stays high for 120
* clocks, ready comes 150 clocks after en. The final values are those of the awake circuit's
* own operating point, with the probe comparator in auto-zero.
* Run 1: 8 us of standby (1 us to 9 us), then two rows, the first right after ready. The
* column's pixel sleeps in reset, deselected, as the row driver holds every row in standby,
* and follows the pre-read inside the wake-up count: every row selected from wake-up clock
* 16 and reset from clock 16 to 45. The first row reads that pixel right after ready, and the
* bench prints its photodiode and column levels, fine slope, trip and column currents against
* the second row's.
* Run 2: 1 ms of standby, then the ramp held at its reset level for 2 ms with no rows.
* wakeup_us: from en to the later of the held ramp level (vramp) within 250 uV of its final
* value for good and the probe comparator within 1% of its final supply current. Run 1
* judges the level before ready and 12 us after en; run 2 to the end of its 2 ms.

.include $ROOT/benches/wakeup_circuit.spice

* Scenario: wake is the time of en. rows = 0 holds SWRESET closed and the units on dump,
* and leaves the column idle after the pre-read: no row's pixel reset, light or auto-zero.
.param wake=9u rows=1

* Supplies: shared blocks, the column under test, the other columns, bench logic
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Vdd_column vdd_column 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vdd_probe vdd_probe 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}
Vground vss 0 0
* bench reference current from its own supply
Vdd_reference vdd_reference 0 {vdd}
Iref vdd_reference iref 1u

* Ramp inputs (100 Ohm in the circuit): 100 ps edges, times from en
Ven en_source 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 {wake} 0 {wake+1e-10} {vdd})
Vfast fast_source 0 pwl(0 0 {wake} 0 {wake+1e-10} {vdd} {wake+1.2e-6} {vdd} {wake+1.2001e-6} 0)
Vswreset swreset_source 0 pwl(0 {vdd} {wake+2.32e-6} {vdd} {wake+2.3201e-6} {vdd*(1-rows)}
+ {wake+3.78e-6} {vdd*(1-rows)} {wake+3.7801e-6} {vdd} {wake+12.92e-6} {vdd} {wake+12.9201e-6} {vdd*(1-rows)}
+ {wake+14.38e-6} {vdd*(1-rows)} {wake+14.3801e-6} {vdd})
Vswoffset swoffset_source 0 pwl(0 0 {wake+2.34e-6} 0 {wake+2.3401e-6} {vdd*rows} {wake+3.78e-6} {vdd*rows}
+ {wake+3.7801e-6} 0 {wake+12.94e-6} 0 {wake+12.9401e-6} {vdd*rows} {wake+14.38e-6} {vdd*rows} {wake+14.3801e-6} 0)
Vfine fine_source 0 pwl(0 0 {wake+2.5e-6} 0 {wake+2.5001e-6} {vdd*rows} {wake+3.78e-6} {vdd*rows}
+ {wake+3.7801e-6} 0 {wake+13.1e-6} 0 {wake+13.1001e-6} {vdd*rows} {wake+14.38e-6} {vdd*rows} {wake+14.3801e-6} 0)
Vcoarse coarse_source 0 0

* Column controls: select from the pre-read on (wake-up clock 16); the pixel reset in
* standby, in the pre-read (clocks 16 to 45) and in the first row (row clocks 236 to 251);
* auto-zero in each row
Vselect select_source 0 pwl(0 0 {wake+0.16e-6} 0 {wake+0.1601e-6} {vdd})
Vreset_b reset_source 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 {wake} 0 {wake+1e-10} {vdd} {wake+0.16e-6} {vdd}
+ {wake+0.1601e-6} 0 {wake+0.46e-6} 0 {wake+0.4601e-6} {vdd} {wake+3.86e-6} {vdd} {wake+3.8601e-6} {vdd*(1-rows)}
+ {wake+4.02e-6} {vdd*(1-rows)} {wake+4.0201e-6} {vdd})
Vaz az_source 0 pwl(0 0 {wake} 0 {wake+1e-10} {vdd} {wake+2.3e-6} {vdd} {wake+2.3001e-6} 0 {wake+12.58e-6} 0
+ {wake+12.5801e-6} {vdd*rows} {wake+12.9e-6} {vdd*rows} {wake+12.9001e-6} 0)

* Photodiode of the column under test, lit after the pre-read and after the first row's
* reset, each time to about 0.30 V under its reset level before the next row selects it,
* and dark while a row reads it
Iphoto pd vss pwl(0 0 {wake+0.6e-6} 0 {wake+0.6001e-6} 5.25n {wake+1.4e-6} 5.25n {wake+1.4001e-6} 0
+ {wake+4.1e-6} 0 {wake+4.1001e-6} {0.538n*rows} {wake+11.9e-6} {0.538n*rows} {wake+11.9001e-6} 0)

* Probe comparator and the 63 further comparators in auto-zero throughout, at mid-range
Vprobe_az probe_az_source 0 {vdd}
Vprobe_col probe_col_source 0 {0.5*vdd}
Vload_col load_col_source 0 {0.5*vdd}

.control
set num_threads=1

* Final values: the awake operating point, probe comparator in auto-zero
op
let level_op = v(vramp)
let probe_op = i(vdd_probe)
if level_op < 0.5 or probe_op > 0
  echo "wakeup: the awake operating point has no ramp level or no comparator current"
  quit 1
end
set level_final = "$&level_op"
set probe_final = "$&probe_op"
let probe_ua = -probe_op*1e6
echo "reset_level_v = $&level_op"
echo "probe_comparator_ua = $&probe_ua"

* Run 1: 8 us of standby and two rows
save v(vramp) v(cmp) i(vdd_probe) i(vdd_column) i(vload_col) v(vdd_logic) v(pd) v(xcolumn.col)
tran 2n 23500n

let half_level = v(vdd_logic)[0]/2
set half = "$&half_level"
* Keep the held level, the probe comparator's current and the final level for the datasheet's wake-up curve
let level_final_vector = 0*v(vramp) + $level_final
wrdata wakeup_curve.txt v(vramp) i(vdd_probe) level_final_vector

* Last time each leaves its band before ready: 250 uV for the level, 1% for the comparator current
let level_error = abs(v(vramp) - $level_final)
let probe_error = abs(i(vdd_probe)/$probe_final - 1)
let t_level = -1
meas tran t_level when level_error=250e-6 fall=LAST from=9000n to=10500n
let t_probe = -1
meas tran t_probe when probe_error=0.01 fall=LAST from=9000n to=10500n
let level_at_ready = -1
meas tran level_at_ready find level_error at=10500n
let probe_at_ready = -1
meas tran probe_at_ready find probe_error at=10500n
let level_late = -1
meas tran level_late avg level_error from=20800n to=21100n
let probe_late = -1
meas tran probe_late avg probe_error from=20800n to=21100n
if level_at_ready < 0 or probe_at_ready < 0 or level_late < 0 or probe_late < 0
  echo "wakeup: run 1 levels not measured"
  quit 1
end
let level_at_ready_uv = level_at_ready*1e6
let level_late_uv = level_late*1e6
echo "short_standby_level_at_ready_uv = $&level_at_ready_uv"
echo "short_standby_level_late_uv = $&level_late_uv"

* Judge run 1 at ready and 12 us after en. Where either misses, the run is too short to
* give the wake-up time, so print its length from en as a lower bound.
if t_level < 0 or t_probe < 0 or level_at_ready > 250e-6 or probe_at_ready > 0.01 or level_late > 250e-6 or probe_late > 0.01
  let short_wakeup = (23500e-9 - 9000e-9)*1e6
  echo "wakeup: after 8 us of standby the level is $&level_at_ready_uv uV off at ready and $&level_late_uv uV off 12 us after en; not settled in this run, so its figure is a lower bound"
else
  let level_us = (t_level - 9000e-9)*1e6
  let probe_us = (t_probe - 9000e-9)*1e6
  echo "reset_level_settle_us = $&level_us"
  echo "comparator_settle_us = $&probe_us"
  let short_wakeup = level_us
  if probe_us > level_us
    let short_wakeup = probe_us
  end
end
echo "short_standby_wakeup_us = $&short_wakeup"
echo "wakeup_us = $&short_wakeup"

* Row 1: fine slope, trip and column currents
let va1 = -1
meas tran va1 find v(vramp) at=11700n
let vb1 = -1
meas tran vb1 find v(vramp) at=12680n
let slope1 = (va1 - vb1)/0.98
let trip1 = -1
meas tran trip1 when v(cmp)=$half fall=1 from=11500n to=12780n
let column_select1 = 0
meas tran column_select1 avg i(vdd_column) from=10800n to=10980n
let column_convert1 = 0
meas tran column_convert1 avg i(vdd_column) from=11600n to=12680n
let loads1 = 0
meas tran loads1 avg i(vload_col) from=10800n to=10980n
if va1 < 0 or vb1 < 0 or trip1 < 0
  echo "wakeup: row 1 did not convert (no slope or no trip)"
  quit 1
end

* Row 2: fine slope, trip and column currents
let va2 = -1
meas tran va2 find v(vramp) at=22300n
let vb2 = -1
meas tran vb2 find v(vramp) at=23280n
let slope2 = (va2 - vb2)/0.98
let trip2 = -1
meas tran trip2 when v(cmp)=$half fall=1 from=22100n to=23380n
let column_select2 = 0
meas tran column_select2 avg i(vdd_column) from=21400n to=21580n
let column_convert2 = 0
meas tran column_convert2 avg i(vdd_column) from=22200n to=23280n
let loads2 = 0
meas tran loads2 avg i(vload_col) from=21400n to=21580n
if va2 < 0 or vb2 < 0 or trip2 < 0
  echo "wakeup: row 2 did not convert (no slope or no trip)"
  quit 1
end

let fine_slope_mv_per_us = slope1*1e3
let settled_slope_mv_per_us = slope2*1e3
let slope_error_pct = (slope1/slope2 - 1)*100
let trip_clocks = (trip1 - 11500e-9)/10e-9
let settled_trip_clocks = (trip2 - 22100e-9)/10e-9
let trip_shift_clocks = trip_clocks - settled_trip_clocks
let column_select_ua = -column_select1*1e6
let settled_column_select_ua = -column_select2*1e6
let column_select_error_pct = (column_select1/column_select2 - 1)*100
let column_convert_ua = -column_convert1*1e6
let settled_column_convert_ua = -column_convert2*1e6
let column_convert_error_pct = (column_convert1/column_convert2 - 1)*100
let load_ua = -loads1*1e6/63
let settled_load_ua = -loads2*1e6/63
let load_error_pct = (loads1/loads2 - 1)*100
echo "fine_slope_mv_per_us = $&fine_slope_mv_per_us"
echo "settled_slope_mv_per_us = $&settled_slope_mv_per_us"
echo "slope_error_pct = $&slope_error_pct"
echo "trip_clocks = $&trip_clocks"
echo "settled_trip_clocks = $&settled_trip_clocks"
echo "trip_shift_clocks = $&trip_shift_clocks"
echo "column_select_ua = $&column_select_ua"
echo "settled_column_select_ua = $&settled_column_select_ua"
echo "column_select_error_pct = $&column_select_error_pct"
echo "column_convert_ua = $&column_convert_ua"
echo "settled_column_convert_ua = $&settled_column_convert_ua"
echo "column_convert_error_pct = $&column_convert_error_pct"
echo "load_ua = $&load_ua"
echo "settled_load_ua = $&settled_load_ua"
echo "load_error_pct = $&load_error_pct"

* Pixel read by each row: photodiode and column at the end of select, and the
* photodiode's highest level over vdd from the pre-read to the first auto-zero
let photodiode1 = -1
meas tran photodiode1 find v(pd) at=10980n
let photodiode2 = -1
meas tran photodiode2 find v(pd) at=21580n
let column1 = -1
meas tran column1 find v(xcolumn.col) at=10980n
let column2 = -1
meas tran column2 find v(xcolumn.col) at=21580n
let photodiode_peak = -1
meas tran photodiode_peak max v(pd) from=9460n to=10980n
if photodiode1 < 0 or photodiode2 < 0 or column1 < 0 or column2 < 0 or photodiode_peak < 0
  echo "wakeup: the pixel levels were not measured"
  quit 1
end
let photodiode_over_vdd_mv = (photodiode_peak - v(vdd_logic)[0])*1e3
let first_row_column_error_mv = (column1 - column2)*1e3
echo "first_row_photodiode_v = $&photodiode1"
echo "settled_photodiode_v = $&photodiode2"
echo "first_row_column_v = $&column1"
echo "settled_column_v = $&column2"
echo "first_row_column_error_mv = $&first_row_column_error_mv"
echo "photodiode_over_vdd_mv = $&photodiode_over_vdd_mv"

* Run 2: 1 ms of standby, then the level held for 2 ms. Take gear's steps of up to 1 us,
* since the trapezoidal rule rings on the kit cells' outputs at such steps.
alterparam wake=1001u
alterparam rows=0
reset
option method=gear
save v(vramp) i(vdd_probe)
tran 10n 3001u 0 1u
let level_error = abs(v(vramp) - $level_final)
let probe_error = abs(i(vdd_probe)/$probe_final - 1)
let level_end = -1
meas tran level_end find level_error at=3001u
let probe_end = -1
meas tran probe_end find probe_error at=3001u
let t_level = -1
meas tran t_level when level_error=250e-6 fall=LAST from=1001u
let t_probe = -1
meas tran t_probe when probe_error=0.01 fall=LAST from=1001u
if level_end < 0 or probe_end < 0 or t_level < 0 or t_probe < 0
  echo "wakeup: run 2 levels not measured"
  quit 1
end
let level_end_uv = level_end*1e6
echo "long_standby_level_end_uv = $&level_end_uv"
if level_end > 250e-6 or probe_end > 0.01
  let long_wakeup = 2000
  echo "wakeup: after 1 ms of standby the level is still $&level_end_uv uV off 2 ms after en; its figure is a lower bound"
else
  let long_wakeup = (t_level - 1001e-6)*1e6
  let probe_us = (t_probe - 1001e-6)*1e6
  if probe_us > long_wakeup
    let long_wakeup = probe_us
  end
end
echo "long_standby_wakeup_us = $&long_wakeup"
echo "wakeup_us = $&long_wakeup"
.endc
.end
