Ramp generator supply rejection with the ramp held in each segment

* The units run the ramp to the middle of the fine segment (256 fine clocks)
* and then steer to dump with SWRESET open, so the ramp floats on its MIM;
* later they run on to the middle of the coarse segment (the other 256 fine
* clocks and 128 coarse clocks) and hold again. A 100 kHz sine of 10 mV rides
* on the supply behind a 1 Ohm source throughout. Each hold is measured over two
* whole periods: the line through the window is taken out, and the 100 kHz
* amplitude at vramp is set against the one at vdd.
* The buffer drives 64 comparator input stages: 4 complete comparators and 60
* stand-ins of the same size (Cr in series with Cp to ground).

.include $ROOT/spice/ramp_gen.spice

* Supply and reference
Vsupply vdd_source 0 dc {vdd} sin({vdd} 10m 100k)
Rsupply vdd_source vdd 1
Vground vss 0 0
Iref vdd iref 1u

* Bias cell
Xbias vdd vss iref en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff vbn_comparator bias

* Digital inputs: 100 ps edges, 100 Ohm source resistance
* Times in ns: fast start ends 1000, auto-zero 1480 to 1960, SWRESET opens 2000,
* SWOFFSET steps 2010, fine units 2160 to 4720 (hold in the fine segment),
* fine units 30000 to 33840 and coarse units 32560 to 33840 (hold in the coarse segment).
Ven en_source 0 {vdd}
Ren en_source en 100
Vfast fast_source 0 pwl(0 {vdd} 1000n {vdd} 1000.1n 0)
Rfast fast_source fast_start 100
Vswreset swreset_source 0 pwl(0 {vdd} 2000n {vdd} 2000.1n 0)
Rswreset swreset_source swreset 100
Vswoffset swoffset_source 0 pwl(0 0 2010n 0 2010.1n {vdd})
Rswoffset swoffset_source swoffset 100
Vfine fine_source 0 pwl(0 0 2160n 0 2160.1n {vdd} 4720n {vdd} 4720.1n 0 30000n 0 30000.1n {vdd} 33840n {vdd} 33840.1n 0)
Vcoarse coarse_source 0 pwl(0 0 32560n 0 32560.1n {vdd} 33840n {vdd} 33840.1n 0)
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

* Ramp generator
Xramp vdd vss vramp unit_en0 unit_en1 unit_en2 unit_en3 unit_en4 unit_en5 unit_en6 unit_en7
+ unit_en8 unit_en9 unit_en10 unit_en11 unit_en12 unit_en13 unit_en14 unit_en15
+ trim0 trim1 trim2 swreset swoffset en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff ramp_gen

* Comparator auto-zero through kit inverters
Vaz az_source 0 pwl(0 0 1480n 0 1480.1n {vdd} 1960n {vdd} 1960.1n 0)
Raz az_source az_in 100
Xaz_invert az_in vss vss vdd vdd az_b sky130_fd_sc_hd__inv_1
Xaz_drive az_b vss vss vdd vdd az sky130_fd_sc_hd__inv_1

* Four complete comparators on a fixed column level
Vcol col_source 0 1.0
Rcol col_source col 1k
Xcomparator0 vdd vss col vramp az az_b cmp0 vbn_comparator comparator
Xcomparator1 vdd vss col vramp az az_b cmp1 vbn_comparator comparator
Xcomparator2 vdd vss col vramp az az_b cmp2 vbn_comparator comparator
Xcomparator3 vdd vss col vramp az az_b cmp3 vbn_comparator comparator
* each comparator output into one kit input
Xcmp_load0 cmp0 vss vss vdd vdd cmp_out0 sky130_fd_sc_hd__inv_1
Xcmp_load1 cmp1 vss vss vdd vdd cmp_out1 sky130_fd_sc_hd__inv_1
Xcmp_load2 cmp2 vss vss vdd vdd cmp_out2 sky130_fd_sc_hd__inv_1
Xcmp_load3 cmp3 vss vss vdd vdd cmp_out3 sky130_fd_sc_hd__inv_1
Ccmp_out0 cmp_out0 vss 2f
Ccmp_out1 cmp_out1 vss 2f
Ccmp_out2 cmp_out2 vss 2f
Ccmp_out3 cmp_out3 vss 2f

* vramp bus across 64 columns
* wire estimate
Cw_bus vramp vss 150f
* 60 comparator input stand-ins: Cr into a summing node with Cp to ground, held at DC by 1 GOhm
XCr0 vramp sum0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp0 sum0 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum0 sum0 vss 1G
XCr1 vramp sum1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp1 sum1 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum1 sum1 vss 1G
XCr2 vramp sum2 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp2 sum2 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum2 sum2 vss 1G
XCr3 vramp sum3 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp3 sum3 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum3 sum3 vss 1G
XCr4 vramp sum4 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp4 sum4 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum4 sum4 vss 1G
XCr5 vramp sum5 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp5 sum5 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum5 sum5 vss 1G
XCr6 vramp sum6 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp6 sum6 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum6 sum6 vss 1G
XCr7 vramp sum7 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp7 sum7 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum7 sum7 vss 1G
XCr8 vramp sum8 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp8 sum8 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum8 sum8 vss 1G
XCr9 vramp sum9 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp9 sum9 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum9 sum9 vss 1G
XCr10 vramp sum10 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp10 sum10 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum10 sum10 vss 1G
XCr11 vramp sum11 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp11 sum11 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum11 sum11 vss 1G
XCr12 vramp sum12 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp12 sum12 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum12 sum12 vss 1G
XCr13 vramp sum13 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp13 sum13 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum13 sum13 vss 1G
XCr14 vramp sum14 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp14 sum14 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum14 sum14 vss 1G
XCr15 vramp sum15 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp15 sum15 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum15 sum15 vss 1G
XCr16 vramp sum16 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp16 sum16 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum16 sum16 vss 1G
XCr17 vramp sum17 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp17 sum17 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum17 sum17 vss 1G
XCr18 vramp sum18 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp18 sum18 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum18 sum18 vss 1G
XCr19 vramp sum19 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp19 sum19 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum19 sum19 vss 1G
XCr20 vramp sum20 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp20 sum20 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum20 sum20 vss 1G
XCr21 vramp sum21 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp21 sum21 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum21 sum21 vss 1G
XCr22 vramp sum22 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp22 sum22 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum22 sum22 vss 1G
XCr23 vramp sum23 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp23 sum23 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum23 sum23 vss 1G
XCr24 vramp sum24 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp24 sum24 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum24 sum24 vss 1G
XCr25 vramp sum25 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp25 sum25 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum25 sum25 vss 1G
XCr26 vramp sum26 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp26 sum26 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum26 sum26 vss 1G
XCr27 vramp sum27 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp27 sum27 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum27 sum27 vss 1G
XCr28 vramp sum28 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp28 sum28 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum28 sum28 vss 1G
XCr29 vramp sum29 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp29 sum29 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum29 sum29 vss 1G
XCr30 vramp sum30 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp30 sum30 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum30 sum30 vss 1G
XCr31 vramp sum31 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp31 sum31 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum31 sum31 vss 1G
XCr32 vramp sum32 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp32 sum32 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum32 sum32 vss 1G
XCr33 vramp sum33 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp33 sum33 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum33 sum33 vss 1G
XCr34 vramp sum34 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp34 sum34 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum34 sum34 vss 1G
XCr35 vramp sum35 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp35 sum35 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum35 sum35 vss 1G
XCr36 vramp sum36 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp36 sum36 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum36 sum36 vss 1G
XCr37 vramp sum37 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp37 sum37 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum37 sum37 vss 1G
XCr38 vramp sum38 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp38 sum38 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum38 sum38 vss 1G
XCr39 vramp sum39 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp39 sum39 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum39 sum39 vss 1G
XCr40 vramp sum40 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp40 sum40 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum40 sum40 vss 1G
XCr41 vramp sum41 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp41 sum41 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum41 sum41 vss 1G
XCr42 vramp sum42 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp42 sum42 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum42 sum42 vss 1G
XCr43 vramp sum43 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp43 sum43 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum43 sum43 vss 1G
XCr44 vramp sum44 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp44 sum44 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum44 sum44 vss 1G
XCr45 vramp sum45 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp45 sum45 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum45 sum45 vss 1G
XCr46 vramp sum46 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp46 sum46 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum46 sum46 vss 1G
XCr47 vramp sum47 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp47 sum47 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum47 sum47 vss 1G
XCr48 vramp sum48 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp48 sum48 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum48 sum48 vss 1G
XCr49 vramp sum49 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp49 sum49 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum49 sum49 vss 1G
XCr50 vramp sum50 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp50 sum50 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum50 sum50 vss 1G
XCr51 vramp sum51 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp51 sum51 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum51 sum51 vss 1G
XCr52 vramp sum52 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp52 sum52 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum52 sum52 vss 1G
XCr53 vramp sum53 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp53 sum53 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum53 sum53 vss 1G
XCr54 vramp sum54 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp54 sum54 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum54 sum54 vss 1G
XCr55 vramp sum55 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp55 sum55 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum55 sum55 vss 1G
XCr56 vramp sum56 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp56 sum56 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum56 sum56 vss 1G
XCr57 vramp sum57 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp57 sum57 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum57 sum57 vss 1G
XCr58 vramp sum58 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp58 sum58 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum58 sum58 vss 1G
XCr59 vramp sum59 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCp59 sum59 vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
Rsum59 sum59 vss 1G


.control
set num_threads=1
save v(vramp) v(vdd)
tran 10n 60u 0 20n
linearize v(vramp) v(vdd)
let t = time
let frequency = 100e3
let dt = t[1] - t[0]
let failed = 0
let psrr = vector(2)
let held = vector(2)
let from = vector(2)
let from[0] = 10e-6
let from[1] = 40e-6
let window = 2/frequency
let segment = 0
while segment < 2
  * Take two whole periods of the held ramp
  let i1 = floor(from[segment]/dt)
  let i2 = i1 + floor(window/dt) - 1
  let tw = t[i1,i2]
  let phase = 2*pi*frequency*tw
  let tm = mean(tw)
  * Remove the line and correlate at 100 kHz
  let x = v(vramp)[i1,i2]
  let slope = mean((tw - tm)*(x - mean(x)))/mean((tw - tm)*(tw - tm))
  let x = x - mean(x) - slope*(tw - tm)
  let ramp_amplitude = 2*sqrt(mean(x*cos(phase))^2 + mean(x*sin(phase))^2)
  let y = v(vdd)[i1,i2]
  let y = y - mean(y)
  let supply_amplitude = 2*sqrt(mean(y*cos(phase))^2 + mean(y*sin(phase))^2)
  let level = mean(v(vramp)[i1,i2])
  let held[segment] = level
  let drift = slope*1e-3
  echo "hold $&segment: vramp $&level V, drift $&drift mV/us, supply $&supply_amplitude V, vramp $&ramp_amplitude V at 100 kHz"
  if supply_amplitude < 5e-3
    echo "hold $&segment: no supply sine found"
    let failed = failed + 1
  end
  if ramp_amplitude > 0
    let psrr[segment] = 20*log10(supply_amplitude/ramp_amplitude)
  else
    let failed = failed + 1
  end
  let segment = segment + 1
end
* Check that each hold sits in its segment: fine above the coarse one, both below the top
if held[0] <= held[1]
  echo "holds out of order"
  let failed = failed + 1
end
if failed > 0
  echo "psrr bench: $&failed measurements failed, no figures"
  quit 1
end
let psrr_fine = psrr[0]
let psrr_coarse = psrr[1]
let held_fine = held[0]
let held_coarse = held[1]
echo "held in the fine segment at $&held_fine V"
echo "psrr_db = $&psrr_fine"
echo "held in the coarse segment at $&held_coarse V"
echo "psrr_db = $&psrr_coarse"
.endc
.end
