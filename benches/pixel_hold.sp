Pixel hold after integration

.include $ROOT/spice/aarampcolumn.spice

* Timing: reset released at 0.2 us, light from 0.5 us to 2.5 us, hold to 15 us
.param release = 200n
.param light_start = 500n
.param light_end = 2.5u
.param hold_start = 5u
.param hold_end = 15u
.param edge = 10n
.csparam supply = {vdd}
.csparam release_time = {release}
.csparam light_end_time = {light_end}
.csparam hold_start_time = {hold_start}
.csparam hold_end_time = {hold_end}

* Lower gmin to 1 fS. ngspice puts gmin across every junction, and the default
* 1 pS alone drains about 0.2 pA from the photodiode, 12 mV/ms at any corner.
* Tighten vntol to 1 nV, so that a drift of 0.1 mV/ms (1 uV over the hold) is
* resolved.
.option gmin=1e-15 vntol=1e-9

* Photocurrent that takes the bench photodiode about 0.25 V under its reset level
.param photocurrent = 2n

* Supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vdd_logic vdd_logic 0 {vdd}
Iref vdd iref 1u

* Bias cell, awake
Ven en 0 {vdd}
Vfast_start fast_start 0 0
Xbias vdd vss iref en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff vbn_comparator bias

* Row held selected, reset released once through the row reset driver
Vselect select_source 0 {vdd}
Rselect select_source select 50
xinverter_sel select vss vss vdd_logic vdd_logic sel_b sky130_fd_sc_hd__inv_2
Vreset reset_source 0 pwl(0 0 {release} 0 {release + 100p} {vdd})
Rreset reset_source reset_b 50
xreset_driver vdd_logic vss reset_b rst_b reset_driver
Cw_sel_b sel_b vss 20f
Cw_rst_b rst_b vss 20f

* Pixel with its bench photodiode, on the column load
Xpixel vdd vss rst_b sel_b col pd pixel
XCpd pd vss sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 MF=1
Iphoto pd vss pwl(0 0 {light_start} 0 {light_start + edge} {photocurrent}
+ {light_end} {photocurrent} {light_end + edge} 0)
Xload col vbn vcasn vss column_load

* Estimate the column line as 1 pF of wire and 180 fF of other rows' sources
Cw_col col vss 1.18p

.control
set num_threads=1
save pd col rst_b

* Reset, integrate, then hold
echo "pixel_hold: reset, 2 us of light, then a hold to 15 us"
tran 2n 15.2u 0 5n

* Take the reset level after release and the integrated level
let t_reset = release_time + 200n
let t_integrated = light_end_time + 100n
let reset_level = -1
let integrated = -1
let start = -1
let end = -1
meas tran reset_level find v(pd) at=$&t_reset
meas tran integrated find v(pd) at=$&t_integrated
meas tran start find v(pd) at=$&hold_start_time
meas tran end find v(pd) at=$&hold_end_time
if reset_level lt 0 or integrated lt 0 or start lt 0 or end lt 0
  echo "pixel_hold: the photodiode could not be probed"
  quit 1
end
let step_mv = (reset_level - integrated)*1e3
echo "pixel_hold: reset level $&reset_level V, integrated to $&step_mv mV under it"
if step_mv lt 150 or step_mv gt 350
  echo "pixel_hold: the light did not take the photodiode to mid-scale"
  quit 1
end

* Give the photodiode's drift over the hold as a size (V/s is mV/ms)
let rate_mv_per_ms = (end - start)/(hold_end_time - hold_start_time)
let drift_mv_per_ms = abs(rate_mv_per_ms)
echo "pixel_hold: photodiode moved $&rate_mv_per_ms mV/ms from $&start V"
echo "integrated_step_mv = $&step_mv"
echo "drift_mv_per_ms = $&drift_mv_per_ms"
.endc
.end
