Unit array and ramp capacitor alone: integral nonlinearity of each segment

* ramp_core discharges its own plates with nothing else on the ramp: a reset switch
* holds the ramp at 0.80 vdd until 2000 ns, then 8 units (with the fixed 0.32 copy)
* run for 512 clocks of 10 ns and all 16 (with trim segment 0.32, middle code) for 256.
* Each segment is judged against the line through its own end points, 16 clocks
* inside each end, so that the steering steps stay out of the window.

.include $ROOT/build/netlist/bias.spice

* Supply and reference
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Vground vss 0 0
Iref vdd iref 1u

* Bias cell
Xbias vdd vss iref en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff vbn_comparator bias

* Digital inputs: 100 ps edges, 100 Ohm source resistance
* Times in ns: fast start ends 1000, reset opens 2000, fine units 2050, coarse units 7170, end 9730.
Ven en_source 0 {vdd}
Ren en_source en 100
Vfast fast_source 0 pwl(0 {vdd} 1000n {vdd} 1000.1n 0)
Rfast fast_source fast_start 100
Vreset reset_source 0 pwl(0 {vdd} 2000n {vdd} 2000.1n 0)
Rreset reset_source reset 100
Vfine fine_source 0 pwl(0 0 2050n 0 2050.1n {vdd} 9730n {vdd} 9730.1n 0)
Vcoarse coarse_source 0 pwl(0 0 7170n 0 7170.1n {vdd} 9730n {vdd} 9730.1n 0)
Vtrim0 trim0_source 0 dc 0
Rtrim0 trim0_source trim0 100
Vtrim1 trim1_source 0 dc 0
Rtrim1 trim1_source trim1 100
Vtrim2 trim2_source 0 dc {vdd}
Rtrim2 trim2_source trim2 100
Rfine0 fine_source unit_en0 100
Rfine1 fine_source unit_en1 100
Rfine2 fine_source unit_en2 100
Rfine3 fine_source unit_en3 100
Rfine4 fine_source unit_en4 100
Rfine5 fine_source unit_en5 100
Rfine6 fine_source unit_en6 100
Rfine7 fine_source unit_en7 100
Rcoarse0 coarse_source unit_en8 100
Rcoarse1 coarse_source unit_en9 100
Rcoarse2 coarse_source unit_en10 100
Rcoarse3 coarse_source unit_en11 100
Rcoarse4 coarse_source unit_en12 100
Rcoarse5 coarse_source unit_en13 100
Rcoarse6 coarse_source unit_en14 100
Rcoarse7 coarse_source unit_en15 100

* Steering levels, as the ramp generator makes them
Xunit_invert0 unit_en0 vss vss vdd vdd fine_en_b0 sky130_fd_sc_hd__inv_1
Xunit_drive0 fine_en_b0 vss vss vdd vdd fine_en0 sky130_fd_sc_hd__inv_1
Xunit_invert1 unit_en1 vss vss vdd vdd fine_en_b1 sky130_fd_sc_hd__inv_1
Xunit_drive1 fine_en_b1 vss vss vdd vdd fine_en1 sky130_fd_sc_hd__inv_1
Xunit_invert2 unit_en2 vss vss vdd vdd fine_en_b2 sky130_fd_sc_hd__inv_1
Xunit_drive2 fine_en_b2 vss vss vdd vdd fine_en2 sky130_fd_sc_hd__inv_1
Xunit_invert3 unit_en3 vss vss vdd vdd fine_en_b3 sky130_fd_sc_hd__inv_1
Xunit_drive3 fine_en_b3 vss vss vdd vdd fine_en3 sky130_fd_sc_hd__inv_1
Xunit_invert4 unit_en4 vss vss vdd vdd fine_en_b4 sky130_fd_sc_hd__inv_1
Xunit_drive4 fine_en_b4 vss vss vdd vdd fine_en4 sky130_fd_sc_hd__inv_1
Xunit_invert5 unit_en5 vss vss vdd vdd fine_en_b5 sky130_fd_sc_hd__inv_1
Xunit_drive5 fine_en_b5 vss vss vdd vdd fine_en5 sky130_fd_sc_hd__inv_1
Xunit_invert6 unit_en6 vss vss vdd vdd fine_en_b6 sky130_fd_sc_hd__inv_1
Xunit_drive6 fine_en_b6 vss vss vdd vdd fine_en6 sky130_fd_sc_hd__inv_1
Xunit_invert7 unit_en7 vss vss vdd vdd fine_en_b7 sky130_fd_sc_hd__inv_1
Xunit_drive7 fine_en_b7 vss vss vdd vdd fine_en7 sky130_fd_sc_hd__inv_1
Xunit_invert8 unit_en8 vss vss vdd vdd coarse_en_b0 sky130_fd_sc_hd__inv_1
Xunit_drive8 coarse_en_b0 vss vss vdd vdd coarse_en0 sky130_fd_sc_hd__inv_1
Xunit_invert9 unit_en9 vss vss vdd vdd coarse_en_b1 sky130_fd_sc_hd__inv_1
Xunit_drive9 coarse_en_b1 vss vss vdd vdd coarse_en1 sky130_fd_sc_hd__inv_1
Xunit_invert10 unit_en10 vss vss vdd vdd coarse_en_b2 sky130_fd_sc_hd__inv_1
Xunit_drive10 coarse_en_b2 vss vss vdd vdd coarse_en2 sky130_fd_sc_hd__inv_1
Xunit_invert11 unit_en11 vss vss vdd vdd coarse_en_b3 sky130_fd_sc_hd__inv_1
Xunit_drive11 coarse_en_b3 vss vss vdd vdd coarse_en3 sky130_fd_sc_hd__inv_1
Xunit_invert12 unit_en12 vss vss vdd vdd coarse_en_b4 sky130_fd_sc_hd__inv_1
Xunit_drive12 coarse_en_b4 vss vss vdd vdd coarse_en4 sky130_fd_sc_hd__inv_1
Xunit_invert13 unit_en13 vss vss vdd vdd coarse_en_b5 sky130_fd_sc_hd__inv_1
Xunit_drive13 coarse_en_b5 vss vss vdd vdd coarse_en5 sky130_fd_sc_hd__inv_1
Xunit_invert14 unit_en14 vss vss vdd vdd coarse_en_b6 sky130_fd_sc_hd__inv_1
Xunit_drive14 coarse_en_b6 vss vss vdd vdd coarse_en6 sky130_fd_sc_hd__inv_1
Xunit_invert15 unit_en15 vss vss vdd vdd coarse_en_b7 sky130_fd_sc_hd__inv_1
Xunit_drive15 coarse_en_b7 vss vss vdd vdd coarse_en7 sky130_fd_sc_hd__inv_1
Xtrim_gate0 trim0 unit_en8 vss vss vdd vdd trim_en_b0 sky130_fd_sc_hd__nand2_1
Xtrim_drive0 trim_en_b0 vss vss vdd vdd trim_en0 sky130_fd_sc_hd__inv_1
Xtrim_gate1 trim1 unit_en8 vss vss vdd vdd trim_en_b1 sky130_fd_sc_hd__nand2_1
Xtrim_drive1 trim_en_b1 vss vss vdd vdd trim_en1 sky130_fd_sc_hd__inv_1
Xtrim_gate2 trim2 unit_en8 vss vss vdd vdd trim_en_b2 sky130_fd_sc_hd__nand2_1
Xtrim_drive2 trim_en_b2 vss vss vdd vdd trim_en2 sky130_fd_sc_hd__inv_1
Xfixed_invert unit_en0 vss vss vdd vdd fixed_en_b sky130_fd_sc_hd__inv_1
Xfixed_drive fixed_en_b vss vss vdd vdd fixed_en sky130_fd_sc_hd__inv_1
Xen_invert en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
Xreset_invert reset vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1

* Reset level: 0.80 vdd behind 100 Ohm, through a pfet_01v8_lvt W=20 L=0.35 switch like SWRESET
Vtop top_source 0 {0.8*vdd}
Rtop top_source top 100
XMreset ramp reset_b top vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Dump held at vdd through a pfet_01v8 W=1 L=1, like the ramp control's dump switch
XMdump dump en_b vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Unit array and ramp capacitor
Xcore vss ramp dump vbn_ramp vcas_ramp fine_en0 fine_en1 fine_en2 fine_en3 fine_en4 fine_en5 fine_en6 fine_en7
+ fine_en_b0 fine_en_b1 fine_en_b2 fine_en_b3 fine_en_b4 fine_en_b5 fine_en_b6 fine_en_b7 coarse_en0 coarse_en1
+ coarse_en2 coarse_en3 coarse_en4 coarse_en5 coarse_en6 coarse_en7 coarse_en_b0 coarse_en_b1 coarse_en_b2 coarse_en_b3
+ coarse_en_b4 coarse_en_b5 coarse_en_b6 coarse_en_b7 fixed_en fixed_en_b trim_en0 trim_en1 trim_en2 trim_en_b0
+ trim_en_b1 trim_en_b2
+ ramp_core

.control
set num_threads=1
save v(ramp)
let lsb = 500e-6
let clock = 10e-9
let start = 2050e-9
let knee = start + 512*clock
let stop = knee + 256*clock
let failed = 0
tran 1n 9740n 0 1n
linearize v(ramp)
let t = time
let v = v(ramp)
let dt = t[1] - t[0]

* Take the fine segment against its end-point line
let i1 = floor((start + 16*clock)/dt + 0.5)
let i2 = floor((knee - 16*clock)/dt + 0.5)
let tf = t[i1,i2]
let vf = v[i1,i2]
let slope_fine = (v[i2] - v[i1])/(t[i2] - t[i1])
let inl_fine = vecmax(abs(vf - v[i1] - slope_fine*(tf - t[i1])))/lsb

* Take the coarse segment against its end-point line
let i3 = floor((knee + 16*clock)/dt + 0.5)
let i4 = floor((stop - 16*clock)/dt + 0.5)
let tc = t[i3,i4]
let vc = v[i3,i4]
let slope_coarse = (v[i4] - v[i3])/(t[i4] - t[i3])
let inl_coarse = vecmax(abs(vc - v[i3] - slope_coarse*(tc - t[i3])))/lsb

* Check the run before printing
let top = v[floor(start/dt)]
let bottom = v[i4]
let vdd_level = @vsupply[dc]
if abs(top - 0.8*vdd_level) > 0.05
  echo "core bench: the ramp starts at $&top V, not near 0.80 vdd"
  let failed = failed + 1
end
if slope_fine >= -1e3
  echo "core bench: no falling fine segment"
  let failed = failed + 1
end
if slope_coarse >= -1e3
  echo "core bench: no falling coarse segment"
  let failed = failed + 1
end
if top - bottom < 0.1
  echo "core bench: the ramp swings less than 0.1 V"
  let failed = failed + 1
end
if failed > 0
  echo "core bench: $&failed checks failed, no figures"
  quit 1
end

let fine_mv_us = -slope_fine*1e-3
let ratio = slope_coarse/slope_fine
let inl = inl_fine
if inl_coarse > inl_fine
  let inl = inl_coarse
end
echo "core: fine slope $&fine_mv_us mV/us, coarse over fine $&ratio, top $&top V, bottom $&bottom V"
echo "inl_fine_lsb = $&inl_fine"
echo "inl_coarse_lsb = $&inl_coarse"
echo "inl_lsb = $&inl"
echo "core_slope_ratio = $&ratio"
echo "core_fine_slope_mv_us = $&fine_mv_us"
.endc
.end
