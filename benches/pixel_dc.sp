Pixel and column load DC transfer

* Supplies and the bench reference current
Vsupply vdd 0 {vdd}
Vground vss 0 0
Iref vdd iref 1u

* Bias cell, awake
Ven en 0 {vdd}
Vfast_start fast_start 0 0
Xbias vdd vss iref en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff vbn_comparator bias

* Pixel controls through kit cells: row selected, second row deselected, reset off
Vselect select_source 0 {vdd}
Xselect_invert select_source vss vss vdd vdd sel_b sky130_fd_sc_hd__inv_1
Vdeselect deselect_source 0 0
Xdeselect_invert deselect_source vss vss vdd vdd sel_b_other sky130_fd_sc_hd__inv_1
Vreset_b reset_source 0 {vdd}
Xreset_drive reset_source vss vss vdd vdd rst_b sky130_fd_sc_hd__buf_1

* Pixel under test, its photodiode node swept by the control block
Vpd pd 0 {vdd}
Xpixel vdd vss rst_b sel_b col pd pixel

* Hold the deselected pixel at its reset level, where its follower gate is highest.
Vpd_other pd_other 0 {vdd}
Xpixel_other vdd vss rst_b sel_b_other col pd_other pixel

* Column load on its own ground, so that its current is read alone. The
* comparator's Cp and the column wire carry no DC current and are left out.
Vground_load vss_load 0 0
Xload col vbn vcasn vss_load column_load

.control
set num_threads=1
save v(vdd) v(pd) v(col) i(vground_load) v(xpixel_other.follower_drain)
let failed = 0

* Reset level: select overdrive, follower headroom, column reset
op
let vdd_level = v(vdd)
let vgs = abs(@m.xpixel.xm_select.msky130_fd_pr__pfet_01v8[vgs])
let vth = abs(@m.xpixel.xm_select.msky130_fd_pr__pfet_01v8[vth])
let overdrive = vgs - vth
let follower_vds = @m.xpixel.xm_follower.msky130_fd_pr__nfet_01v8_lvt[vds]
let follower_vdsat = @m.xpixel.xm_follower.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let follower_margin = follower_vds - follower_vdsat
let column_reset = v(col)
let load_reset_ua = i(vground_load)*1e6
let other_drain = v(xpixel_other.follower_drain)
echo "reset level: select vgs $&vgs V, threshold $&vth V"
echo "reset level: follower vds $&follower_vds V, vdsat $&follower_vdsat V"
echo "reset level: load current $&load_reset_ua uA, deselected follower drain $&other_drain V"
if vth < 0.1 or vgs < 0.1 or load_reset_ua < 0.5
  echo "pixel_dc: operating point at the reset level is not valid"
  let failed = failed + 1
end

* Keep the reset-level figures as strings, since the sweep opens a new plot.
set overdrive_text = "$&overdrive"
set column_reset_text = "$&column_reset"
set follower_margin_text = "$&follower_margin"
set load_reset_text = "$&load_reset_ua"
set failed_text = "$&failed"

* Sweep pd from vdd to 0 in 5 mV steps
echo "sweeping pd from $&vdd_level V to 0 V"
dc vpd $&vdd_level 0 -5m
let pd_level = v(pd)
let column = v(col)
let points = length(pd_level)
let failed = $failed_text
if points < 300
  echo "pixel_dc: the sweep stopped after $&points points"
  quit 1
end

* Keep the sweep for the datasheet's transfer curve
wrdata pixel_transfer.txt v(pd) v(col)

* Gain over the first 100 mV below reset
let gain_reset = (column[0] - column[20])/(pd_level[0] - pd_level[20])
let gain_reset_least = 10
let k = 0
while k < 20
  let step_gain = (column[k] - column[k + 2])/(pd_level[k] - pd_level[k + 2])
  if step_gain < gain_reset_least
    let gain_reset_least = step_gain
  end
  let k = k + 2
end

* Gain mid-range, 0.25 to 0.35 V below reset
let gain_mid = (column[50] - column[70])/(pd_level[50] - pd_level[70])
let column_mid = column[60]

* Load current at a column of 0.20 V, against 0.5 V and the reset level
let load_low = -1
meas dc load_low find i(vground_load) when v(col)=0.2
let load_high = -1
meas dc load_high find i(vground_load) when v(col)=0.5
if load_low <= 0 or load_high <= 0
  echo "pixel_dc: the column did not cross 0.5 V and 0.20 V in the sweep"
  let failed = failed + 1
end

* Find the lowest column at which the load holds 98% of its current at the reset level
let load_reset = $load_reset_text*1e-6
let target = 0.98*load_reset
let load_floor = -1
meas dc load_floor find v(col) when i(vground_load)=$&target
if load_floor <= 0
  echo "pixel_dc: the load current never fell 2% below its value at the reset level"
  let failed = failed + 1
end
let bottom = vecmin(column)
echo "lowest column in the sweep $&bottom V, column mid-range $&column_mid V"

if failed > 0
  echo "pixel_dc: $&failed measurements failed, no figures"
  quit 1
end
let load_ratio = load_low/load_high
let load_error_pct = abs(load_low - load_reset)/load_reset*100
let load_low_ua = load_low*1e6
let load_high_ua = load_high*1e6
echo "select_overdrive_v = $overdrive_text"
echo "column_reset_v = $column_reset_text"
echo "follower_margin_v = $follower_margin_text"
echo "gain_reset = $&gain_reset"
echo "gain_reset_least = $&gain_reset_least"
echo "gain_mid = $&gain_mid"
echo "load_reset_current_ua = $load_reset_text"
echo "load_current_ua = $&load_high_ua"
echo "load_current_low_ua = $&load_low_ua"
echo "load_current_ratio = $&load_ratio"
echo "load_floor_v = $&load_floor"
echo "load_current_error_pct = $&load_error_pct"
.endc
.end
