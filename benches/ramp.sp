Ramp generator through one conversion: slope ratio, segment INL, range and trim

* One conversion as the row logic drives it: SWRESET holds the ramp at the reset level,
* opens, SWOFFSET steps the ramp up one clock later, the units stay on dump for the
* 16-clock lead, then 8 fine units run for 512 clocks and all 16 for 256 clocks.
* The buffer drives 64 comparator input stages: 4 complete comparators (auto-zeroed
* before the conversion on a fixed column level) and 60 stand-ins of the same size,
* each Cr (100 fF cap_mim_m3_1) in series with its summing node's 100 fF Cp to ground.
* The run is repeated at trim codes 4 (the rows), 0 and 7 (information, at a
* 10 ns step); a mismatch sample runs code 4 alone, at a 10 ns step.

.include $ROOT/spice/ramp_gen.spice

* Supply and reference
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Vground vss 0 0
Iref vdd iref 1u

* Mismatch flag, read by the control section
Vmismatch mismatch_flag 0 {MC_MM_SWITCH}

* Bias cell
Xbias vdd vss iref en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff vbn_comparator bias

* Digital inputs: 100 ps edges, 100 Ohm source resistance
* Times in ns: fast start ends 1000, auto-zero 1480 to 1960, SWRESET opens 2000,
* SWOFFSET steps 2010, fine units 2160, coarse units 7280, end 9840.
Ven en_source 0 {vdd}
Ren en_source en 100
Vfast fast_source 0 pwl(0 {vdd} 1000n {vdd} 1000.1n 0)
Rfast fast_source fast_start 100
Vswreset swreset_source 0 pwl(0 {vdd} 2000n {vdd} 2000.1n 0)
Rswreset swreset_source swreset 100
Vswoffset swoffset_source 0 pwl(0 0 2010n 0 2010.1n {vdd})
Rswoffset swoffset_source swoffset 100
Vfine fine_source 0 pwl(0 0 2160n 0 2160.1n {vdd})
Vcoarse coarse_source 0 pwl(0 0 7280n 0 7280.1n {vdd})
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
save v(vramp)
let vdd_level = @vsupply[dc]
let lsb = 500e-6
let clock = 10e-9
let failed = 0
* Fit windows: the fine one starts 128 clocks in, after the comparators trip on the offset step
let start = 2160e-9
let knee = start + 512*clock
let stop = knee + 256*clock
let fine_from = start + 128*clock
let fine_to = knee - 32*clock
let coarse_from = knee + 32*clock
let coarse_to = stop - 16*clock
let slope_fine = vector(3)
let slope_coarse = vector(3)
let inl_fine = vector(3)
let inl_coarse = vector(3)
let top = vector(3)
let bottom = vector(3)
let code = vector(3)
let code[0] = 4
let code[1] = 0
let code[2] = 7
* Run the trim range at the nominal corner alone, since the mismatch samples
* judge code 4 only and CI's time allows one short transient a sample
let sample = @vmismatch[dc] gt 0.5
let runs = 3 - 2*sample
let run = 0
while run < runs
  * Take a 10 ns step where only the slope ratio is read (a sample, and trim
  * codes 0 and 7): the ratio moved by 1e-5 against 2 ns
  let step = 10e-9
  if run = 0 & sample = 0
    let step = 2e-9
  end
  * Set the trim code
  let bit0 = 0
  let bit1 = 0
  let bit2 = 0
  if code[run] = 4
    let bit2 = vdd_level
  end
  if code[run] = 7
    let bit0 = vdd_level
    let bit1 = vdd_level
    let bit2 = vdd_level
  end
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  tran $&step 9860n 0 $&step
  linearize v(vramp)
  let t = time
  let v = v(vramp)
  let n = length(t)
  let dt = t[1] - t[0]
  * Fit the fine segment
  let i1 = floor(fine_from/dt)
  let i2 = floor(fine_to/dt)
  let tf = t[i1,i2]
  let vf = v[i1,i2]
  let tm = mean(tf)
  let vm = mean(vf)
  let sf = mean((tf - tm)*(vf - vm))/mean((tf - tm)*(tf - tm))
  let slope_fine[run] = sf
  let inl_fine[run] = vecmax(abs(vf - vm - sf*(tf - tm)))/lsb
  * Fit the coarse segment
  let i1 = floor(coarse_from/dt)
  let i2 = floor(coarse_to/dt)
  let tc = t[i1,i2]
  let vc = v[i1,i2]
  let tm = mean(tc)
  let vm = mean(vc)
  let sc = mean((tc - tm)*(vc - vm))/mean((tc - tm)*(tc - tm))
  let slope_coarse[run] = sc
  let inl_coarse[run] = vecmax(abs(vc - vm - sc*(tc - tm)))/lsb
  * Take the top just before the units start and the bottom at the end
  let i1 = floor((start - 2*clock)/dt)
  let top[run] = v[i1]
  let bottom[run] = v[n - 1]
  let run = run + 1
end
* Check each run before printing
let run = 0
while run < runs
  let this_code = code[run]
  if slope_fine[run] >= -1e3
    echo "run at trim code $&this_code: no falling fine segment"
    let failed = failed + 1
  end
  if slope_coarse[run] >= -1e3
    echo "run at trim code $&this_code: no falling coarse segment"
    let failed = failed + 1
  end
  if top[run] - bottom[run] < 0.1
    echo "run at trim code $&this_code: the ramp swings less than 0.1 V"
    let failed = failed + 1
  end
  let run = run + 1
end
if failed > 0
  echo "ramp bench: $&failed measurements failed, no figures"
  quit 1
end
let ratio = slope_coarse/slope_fine
let fine_mv_us = -slope_fine[0]*1e-3
let ratio_mid = ratio[0]
let ratio_code0 = ratio[1]
let ratio_code7 = ratio[2]
let inl_fine_mid = inl_fine[0]
let inl_coarse_mid = inl_coarse[0]
let top_mid = top[0]
let bottom_mid = bottom[0]
echo "slope_ratio = $&ratio_mid"
echo "inl_fine_lsb = $&inl_fine_mid"
echo "inl_coarse_lsb = $&inl_coarse_mid"
echo "fine_slope_mv_us = $&fine_mv_us"
echo "ramp_top_v = $&top_mid"
echo "ramp_bottom_v = $&bottom_mid"
if runs = 3
  echo "fine slope $&fine_mv_us mV/us, coarse over fine at trim codes 4, 0, 7: $&ratio"
  echo "slope_ratio_code0 = $&ratio_code0"
  echo "slope_ratio_code7 = $&ratio_code7"
else
  echo "fine slope $&fine_mv_us mV/us, coarse over fine at trim code 4: $&ratio_mid (mismatch sample)"
end
.endc
.end
