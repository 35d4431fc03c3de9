Standby supply current of the ramp generator, bias and one column

* Standby current of the bias cell, ramp_gen (with its buffer) and one column at sleep:
* en and fast_start low, SWRESET high and SWOFFSET low as the row sequencer leaves them,
* every unit on dump, trim at the middle code, the pixel deselected and out of reset, and
* auto-zero open. The three blocks share one supply; the bench reference current (1 uA
* into iref, which stays on to hold the ramp master) and the bench logic have their own.
* standby_ua is that supply's current averaged over 10 us of a transient that starts from
* the sleep operating point and runs 10 us before the average.

.include $ROOT/spice/ramp_gen.spice
.include $ROOT/spice/column.spice

* Supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vdd_logic vdd_logic 0 {vdd}
Vdd_reference vdd_reference 0 {vdd}
Iref vdd_reference iref 1u

* Sleep levels of the ramp_gen and bias inputs, 100 Ohm each
Ren vss en 100
Rfast vss fast_start 100
Vswreset swreset_source 0 {vdd}
Rswreset swreset_source swreset 100
Rswoffset vss swoffset 100
Rtrim0 vss trim0 100
Rtrim1 vss trim1 100
Vtrim2 trim2_source 0 {vdd}
Rtrim2 trim2_source trim2 100
Runit0 vss unit_en0 100
Runit1 vss unit_en1 100
Runit2 vss unit_en2 100
Runit3 vss unit_en3 100
Runit4 vss unit_en4 100
Runit5 vss unit_en5 100
Runit6 vss unit_en6 100
Runit7 vss unit_en7 100
Runit8 vss unit_en8 100
Runit9 vss unit_en9 100
Runit10 vss unit_en10 100
Runit11 vss unit_en11 100
Runit12 vss unit_en12 100
Runit13 vss unit_en13 100
Runit14 vss unit_en14 100
Runit15 vss unit_en15 100

* Bias cell, ramp generator and one column
Xbias vdd vss iref en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff vbn_comparator bias
Xramp vdd vss vramp unit_en0 unit_en1 unit_en2 unit_en3 unit_en4 unit_en5 unit_en6 unit_en7
+ unit_en8 unit_en9 unit_en10 unit_en11 unit_en12 unit_en13 unit_en14 unit_en15
+ trim0 trim1 trim2 swreset swoffset en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff ramp_gen
* column controls through kit cells: deselected, out of reset, auto-zero open
Vlogic_high logic_high 0 {vdd}
Xselect_drive logic_high vss vss vdd_logic vdd_logic sel_b sky130_fd_sc_hd__buf_1
Xreset_drive logic_high vss vss vdd_logic vdd_logic rst_b sky130_fd_sc_hd__buf_1
Xaz_invert logic_high vss vss vdd_logic vdd_logic az sky130_fd_sc_hd__inv_1
Xaz_drive az vss vss vdd_logic vdd_logic az_b sky130_fd_sc_hd__inv_1
Vpd pd 0 {vdd-0.30}
Xcolumn vdd vss rst_b sel_b pd vramp az az_b cmp vbn vcasn vbn_comparator column
Xcmp_load cmp vss vss vdd_logic vdd_logic cmp_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save i(vsupply) v(vbn_ramp) v(vbn) v(vbp)
tran 10n 20u
let standby = 1
meas tran standby avg i(vsupply) from=10u to=20u
let drift = -1
meas tran drift pp v(vbn_ramp) from=10u to=20u
if standby > 0
  echo "standby: the supply current was not measured"
  quit 1
end
let standby_ua = -standby*1e6
let master_drift_uv = drift*1e6
echo "standby_ua = $&standby_ua"
echo "vbn_ramp_drift_uv = $&master_drift_uv"
.endc
.end
