First wake-up after power-up

* The circuit of benches/wakeup_circuit.spice starts with every node at 0 V. Every supply
* and the reference current ramp up together over supply_ramp with en low, en rises 1 us
* after the supplies are up, fast_start stays high for 120 clocks, and the ramp is then held
* at its reset level for 2 ms with no rows. The final values are those of the awake
* circuit's own operating point, with the probe comparator in auto-zero. Run 1 ramps the
* supplies in 1 us, run 2 in 1 ms.
* wakeup_us: from en to the later of the held ramp level (vramp) within 250 uV of its final
* value for good and the probe comparator within 1% of its final supply current.

.include $ROOT/benches/wakeup_circuit.spice

.param supply_ramp=1u

* Supplies and reference: the dc values give the awake operating point
Vsupply vdd_source 0 dc {vdd} pwl(0 0 {supply_ramp} {vdd})
Rsupply vdd_source vdd 1
Vdd_column vdd_column 0 dc {vdd} pwl(0 0 {supply_ramp} {vdd})
Vdd_load vdd_load 0 dc {vdd} pwl(0 0 {supply_ramp} {vdd})
Vdd_probe vdd_probe 0 dc {vdd} pwl(0 0 {supply_ramp} {vdd})
Vdd_logic vdd_logic 0 dc {vdd} pwl(0 0 {supply_ramp} {vdd})
Vground vss 0 0
Iref 0 iref dc 1u pwl(0 0 {supply_ramp} 1u)

* Ramp inputs: en and fast start from en, SWRESET closed, units on dump
Ven en_source 0 dc {vdd} pwl(0 0 {supply_ramp+1e-6} 0 {supply_ramp+1.0001e-6} {vdd})
Vfast fast_source 0 dc 0 pwl(0 0 {supply_ramp+1e-6} 0 {supply_ramp+1.0001e-6} {vdd} {supply_ramp+2.2e-6} {vdd} {supply_ramp+2.2001e-6} 0)
Vswreset swreset_source 0 dc {vdd} pwl(0 0 {supply_ramp} {vdd})
Vswoffset swoffset_source 0 0
Vfine fine_source 0 0
Vcoarse coarse_source 0 0

* Column under test deselected and dark, its pixel in reset
Vselect select_source 0 0
Vreset_b reset_source 0 0
Vaz az_source 0 0
Iphoto pd vss 0

* Probe comparator and the 63 further comparators in auto-zero, at mid-range
Vprobe_az probe_az_source 0 dc {vdd} pwl(0 0 {supply_ramp} {vdd})
Vprobe_col probe_col_source 0 dc {0.5*vdd} pwl(0 0 {supply_ramp} {0.5*vdd})
Vload_col load_col_source 0 dc {0.5*vdd} pwl(0 0 {supply_ramp} {0.5*vdd})

.control
set num_threads=1

* Final values: the awake operating point
op
let level_op = v(vramp)
let probe_op = i(vdd_probe)
if level_op < 0.5 or probe_op > 0
  echo "wakeup_power: the awake operating point has no ramp level or no comparator current"
  quit 1
end
set level_final = "$&level_op"
set probe_final = "$&probe_op"
echo "reset_level_v = $&level_op"

save v(vramp) i(vdd_probe)
foreach ramp 1e-6 1e-3
  alterparam supply_ramp=$ramp
  reset
  * Take gear's steps of up to 1 us, since the trapezoidal rule rings on the kit cells'
  * outputs at such steps. Set it after reset, which drops an option set before it.
  option method=gear
  let wake_time = $ramp + 1e-6
  let stop_time = wake_time + 2e-3
  set wake = "$&wake_time"
  set stop = "$&stop_time"
  tran 10n $stop 0 1u uic

  * Last time each leaves its band after en, and the errors at the end
  let level_error = abs(v(vramp) - $level_final)
  let probe_error = abs(i(vdd_probe)/$probe_final - 1)
  let level_end = -1
  meas tran level_end find level_error at=$stop
  let probe_end = -1
  meas tran probe_end find probe_error at=$stop
  let t_level = -1
  meas tran t_level when level_error=250e-6 fall=LAST from=$wake
  let t_probe = -1
  meas tran t_probe when probe_error=0.01 fall=LAST from=$wake
  if level_end < 0 or probe_end < 0 or t_level < 0 or t_probe < 0
    echo "wakeup_power: levels not measured"
    quit 1
  end
  let ramp_us = $ramp*1e6
  let level_end_uv = level_end*1e6
  echo "supply_ramp_us = $&ramp_us"
  echo "level_end_uv = $&level_end_uv"
  if level_end > 250e-6 or probe_end > 0.01
    let wakeup = 2000
    echo "wakeup_power: the level is still $&level_end_uv uV off 2 ms after en; its figure is a lower bound"
  else
    let wakeup = (t_level - $wake)*1e6
    let probe_us = (t_probe - $wake)*1e6
    if probe_us > wakeup
      let wakeup = probe_us
    end
  end
  echo "wakeup_us = $&wakeup"
end
.endc
.end
