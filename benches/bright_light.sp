Bright pixel after its reset

.include $ROOT/spice/column.spice
.include $ROOT/spice/aarampcolumn.spice

* Row clocks, as in the row sequencer
.param period = 10n
.param select_end = 48
.param zero_end = 80
.param release_end = 84
.param reset_start = 236
.param reset_end = 252
.param signal_lead_end = 292
.param row_clocks = 1060
.param edge = 100p
.csparam supply = {vdd}
.csparam clock_period = {period}
.csparam first_count = {signal_lead_end}
.csparam last_count = {row_clocks - 1}

* Supplies, each column on its own as in the top level
Vdd_column0 vdd_column0 0 {vdd}
Vdd_column1 vdd_column1 0 {vdd}
Vdd_shared vdd_shared 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}
Vss vss 0 0
Iref vdd_shared iref 1u

* Bias cell, awake
Ven en 0 {vdd}
Vfast_start fast_start 0 0
Xbias vdd_shared vss iref en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff vbn_comparator bias

* Row controls from the bench through 50 Ohm into kit cells
Vselect select_source 0 {vdd}
Rselect select_source select 50
Vauto_zero auto_zero_source 0 pwl(0 0
+ {select_end*period} 0 {select_end*period + edge} {vdd}
+ {zero_end*period} {vdd} {zero_end*period + edge} 0)
Rauto_zero auto_zero_source auto_zero 50
Vreset reset_source 0 pwl(0 {vdd}
+ {reset_start*period} {vdd} {reset_start*period + edge} 0
+ {reset_end*period} 0 {reset_end*period + edge} {vdd})
Rreset reset_source reset_b 50
xinverter_sel select vss vss vdd_logic vdd_logic sel_b sky130_fd_sc_hd__inv_2
xreset_driver vdd_logic vss reset_b rst_b reset_driver
xbuffer_az auto_zero vss vss vdd_logic vdd_logic az sky130_fd_sc_hd__buf_2
xinverter_az auto_zero vss vss vdd_logic vdd_logic az_b sky130_fd_sc_hd__inv_2
Cw_sel_b sel_b vss 20f
Cw_rst_b rst_b vss 20f
Cw_az az vss 20f
Cw_az_b az_b vss 20f

* Hold the ramp at the reset level, and lift it 20 mV after auto-zero, as the
* offset plate does in the lead, so that no comparator trips in the run
Vramp ramp_source 0 pwl(0 {0.8*vdd}
+ {release_end*period} {0.8*vdd} {release_end*period + 10n} {0.8*vdd + 0.02})
Rramp ramp_source vramp 100

* Two columns, one dark and one far above full scale, whose photodiode has
* integrated to 0 V before the row. Its photocurrent starts with the pixel reset,
* because the bench photodiode is a plate with no junction to stop it below 0 V.
.param photocurrent = 1n
Xcolumn0 vdd_column0 vss rst_b sel_b pd0 vramp az az_b cmp0 vbn vcasn vbn_comparator column
Xcolumn1 vdd_column1 vss rst_b sel_b pd1 vramp az az_b cmp1 vbn vcasn vbn_comparator column
XCpd0 pd0 vss sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 MF=1
XCpd1 pd1 vss sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 MF=1
.ic v(pd0)={vdd} v(pd1)=0
Iphoto pd1 vss pwl(0 0 {reset_start*period} 0 {reset_start*period + edge} {photocurrent})
.csparam zero_time = {zero_end*period}
.csparam reset_time = {reset_end*period}
xbuffer_cmp0 cmp0 vss vss vdd_logic vdd_logic compare0 sky130_fd_sc_hd__buf_1
xbuffer_cmp1 cmp1 vss vss vdd_logic vdd_logic compare1 sky130_fd_sc_hd__buf_1

* Column-line load of the other rows: one pixel held deselected and in reset,
* and the follower sources of 60 more rows at about 3 fF each (estimate)
xpixel_idle0 vdd_column0 vss vss vdd_column0 xcolumn0.col pd_idle0 pixel
xpixel_idle1 vdd_column1 vss vss vdd_column1 xcolumn1.col pd_idle1 pixel
Cw_rows0 xcolumn0.col vss 180f
Cw_rows1 xcolumn1.col vss 180f

* Gate load of 62 further columns on the bias lines: the load's stacked sink
* on vbn (24 um at L=2 each), its cascode on vcasn, and the comparator's tail
* and foot device on vbn_comparator (18 um at L=2 each)
XM_vbn_load vss vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1488 nf=744 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XM_vcasn_load vss vcasn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=186 nf=62 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XM_vbn_comparator_load vss vbn_comparator vss vss sky130_fd_pr__nfet_01v8 L=2 W=1116 nf=558 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

.control
set num_threads=1
save xcolumn1.col pd1

* Run one row
echo "bright_light: one row of 1060 clocks at $&supply V"
tran 1n 10.6u 0 2n

* Take the bright column's auto-zero level at the end of auto-zero
let t_zero = zero_time
let floor = -1
meas tran floor find v(xcolumn1.col) at=$&t_zero
if floor lt -0.01
  echo "bright_light: the bright column could not be probed at auto-zero"
  quit 1
end
echo "bright_light: bright column auto-zeroed at $&floor V"

* Measure the photodiode's slope over the 20 clocks after the reset
let t_start = reset_time + 10*clock_period
let t_end = reset_time + 30*clock_period
let photodiode_start = -100
let photodiode_end = -100
meas tran photodiode_start find v(pd1) at=$&t_start
meas tran photodiode_end find v(pd1) at=$&t_end
if photodiode_start lt -50 or photodiode_end lt -50
  echo "bright_light: the photodiode could not be probed"
  quit 1
end
let photodiode_slope = (photodiode_start - photodiode_end)/(t_end - t_start)*1e-6
echo "photodiode_slope_v_per_us = $&photodiode_slope"

* Give the step above the auto-zero level at the first count, count 32 and the last count
set names = ( first count32 last )
let counts = vector(3)
let counts[0] = first_count
let counts[1] = first_count + 32
let counts[2] = last_count
let k = 0
foreach name $names
  let t_probe = counts[k]*clock_period + clock_period/2
  let column = -1
  meas tran column find v(xcolumn1.col) at=$&t_probe
  if column lt -0.01
    echo "bright_light: the bright column could not be probed at the $name count"
    quit 1
  end
  let step = (column - floor)*1e3
  echo "step_mv_$name = $&step"
  let k = k + 1
end
.endc
.end
