v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp_ctrl: reset level, reset driver, SWRESET, SWOFFSET and the dump switch} -600 -1100 0 0 0.4 0.4 {}
T {The reset driver holds ramp at 0.80 vdd through SWRESET, with its inverting input on ramp_sense while SWRESET is closed (tie ramp_sense to ramp at the level above; a stability bench breaks the loop there). en low opens every current path. Junction areas: every MOS carries the kit template's ad, as, pd and ps expressions.} -600 -1050 0 0 0.3 0.3 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -870 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -840 0 0 {name=p3 lab=ramp}
C {ipin.sym} -600 -810 0 0 {name=p4 lab=ramp_sense}
C {iopin.sym} -600 -780 0 0 {name=p5 lab=dump}
C {ipin.sym} -600 -750 0 0 {name=p6 lab=voff}
C {ipin.sym} -600 -720 0 0 {name=p7 lab=swreset}
C {ipin.sym} -600 -690 0 0 {name=p8 lab=swreset_b}
C {ipin.sym} -600 -660 0 0 {name=p9 lab=swoffset}
C {ipin.sym} -600 -630 0 0 {name=p10 lab=swoffset_b}
C {ipin.sym} -600 -600 0 0 {name=p11 lab=en}
C {ipin.sym} -600 -570 0 0 {name=p12 lab=en_b}
C {ipin.sym} -600 -540 0 0 {name=p13 lab=fast_start_b}
C {ipin.sym} -600 -525 0 0 {name=p18 lab=fast_start}
C {ipin.sym} -600 -510 0 0 {name=p14 lab=vbn}
C {ipin.sym} -600 -480 0 0 {name=p15 lab=vcasn}
C {ipin.sym} -600 -450 0 0 {name=p16 lab=vbp}
C {ipin.sym} -600 -420 0 0 {name=p17 lab=vcasp}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -800 0 0 {name=R_divider0 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -830 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -770 0 0 {name=l2 lab=reset_tap}
C {lab_pin.sym} -20 -800 0 0 {name=l3 lab=vss}
T {divider: five equal res_high_po_0p35 L=15 (about 14 kOhm each, 26 uA at tt); the tap one unit below vdd is 0.80 vdd by matching, whatever the resistor corner. 11 kOhm at the tap charges C_filter in fast start with a time constant near 40 ns, so that a level left anywhere by standby settles well within the 120 clocks} 50 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -650 0 0 {name=R_divider1 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -680 0 0 {name=l4 lab=reset_tap}
C {lab_pin.sym} 0 -620 0 0 {name=l5 lab=divider1}
C {lab_pin.sym} -20 -650 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -500 0 0 {name=R_divider2 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 0 {name=l7 lab=divider1}
C {lab_pin.sym} 0 -470 0 0 {name=l8 lab=divider2}
C {lab_pin.sym} -20 -500 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -350 0 0 {name=R_divider3 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -380 0 0 {name=l10 lab=divider2}
C {lab_pin.sym} 0 -320 0 0 {name=l11 lab=divider3}
C {lab_pin.sym} -20 -350 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=R_divider4 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l13 lab=divider3}
C {lab_pin.sym} 0 -170 0 0 {name=l14 lab=divider_bottom}
C {lab_pin.sym} -20 -200 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_divider_enable L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l16 lab=divider_bottom}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 0 0 0 {name=l19 lab=vss}
T {divider enable: nfet_01v8 W=4 L=0.15, about 0.1 kOhm, 0.05% of the divider; en low opens it} 50 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1000 0 0 {name=M_filter_bias L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 0 {name=l20 lab=filter_gate}
C {lab_pin.sym} 420 -970 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 380 -1000 0 0 {name=l22 lab=driver_vbn}
C {lab_pin.sym} 420 -1000 0 0 {name=l23 lab=vss}
T {filter bias: nfet_01v8 W=0.42 L=10 on the local bias, about 40 nA into the replica} 450 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=M_filter_replica L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -830 0 0 {name=l24 lab=replica_tap}
C {lab_pin.sym} 420 -770 0 0 {name=l25 lab=filter_gate}
C {lab_pin.sym} 380 -800 0 0 {name=l26 lab=filter_gate}
C {lab_pin.sym} 420 -800 0 0 {name=l27 lab=replica_tap}
T {replica: pfet_01v8_lvt W=10 L=1 nf=2, diode from replica_tap with its body on its source, sets the filter device's gate-source voltage. It draws its 40 to 70 nA from a divider of its own: on reset_tap that current moved the tap by 2.3 mV as the bias came up after fast start} 450 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=M_filter L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l28 lab=reset_tap}
C {lab_pin.sym} 420 -570 0 0 {name=l29 lab=reset_level}
C {lab_pin.sym} 380 -600 0 0 {name=l30 lab=filter_gate}
C {lab_pin.sym} 420 -600 0 0 {name=l31 lab=replica_tap}
T {pseudo-resistor: pfet_01v8_lvt W=0.42 L=20 at the replica's gate-source voltage, 476 times narrower, so it passes about 80 pA at saturation: near 0.3 GOhm about zero drain voltage, set by a current ratio and not by leakage. Its body sits on replica_tap, a few mV under reset_tap: a drain junction reverse-biased to vdd leaked into reset_level and set it off the tap, and a body on reset_tap coupled the settling gate into the tap during fast start} 450 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=C_filter model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 0 {name=l32 lab=reset_level}
C {lab_pin.sym} 400 -370 0 0 {name=l33 lab=vss}
T {filter capacitor: cap_mim_m3_1 40 x 40 um, 3.2 pF, referred to vss; pole near 150 Hz, and large against the driver's input capacitance} 450 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M_fast_start L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l34 lab=reset_tap}
C {lab_pin.sym} 420 -170 0 0 {name=l35 lab=reset_level}
C {lab_pin.sym} 380 -200 0 0 {name=l36 lab=fast_start_b}
C {lab_pin.sym} 420 -200 0 0 {name=l37 lab=reset_tap}
T {fast-start switch: pfet_01v8_lvt W=0.84 L=0.35 across the pseudo-resistor while fast_start is high, body on reset_tap so that no junction on reset_level is reverse-biased; at W=2 its channel charge lifted reset_level by 1.2 mV as it opened} 450 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M_driver_inn L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l38 lab=driver_fold_mirror}
C {lab_pin.sym} 1020 30 0 0 {name=l39 lab=driver_tail}
C {lab_pin.sym} 980 0 0 0 {name=l40 lab=driver_sense}
C {lab_pin.sym} 1020 0 0 0 {name=l41 lab=vss}
T {inverting input on driver_sense: lvt W=8 L=1 nf=2, 4 uA in weak inversion; small, so that the reset transient kicks the filtered reset level little through its gate; lvt keeps the tail saturated with its inputs at 0.8 vdd and reaches the ramp top} 1050 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M_driver_in L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l42 lab=driver_fold_out}
C {lab_pin.sym} 1620 30 0 0 {name=l43 lab=driver_tail}
C {lab_pin.sym} 1580 0 0 0 {name=l44 lab=reset_level}
C {lab_pin.sym} 1620 0 0 0 {name=l45 lab=vss}
T {non-inverting input on the filtered reset level, same as M_driver_inn} 1650 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 700 0 0 {name=M_driver_reference L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1320 730 0 0 {name=l47 lab=driver_vbn}
C {lab_pin.sym} 1280 700 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 1320 700 0 0 {name=l49 lab=vdd}
T {local reference: eight fingers of the vbp reference, 8 uA, into M_driver_diode. The driver's tail and sink take their gate from here, not from vbn: every comparator on vbn kicks that line when the ramp steps at a reset, and a sink that followed it would pull the ramp off its level for hundreds of ns. At 2 uA this node came up 0.8 us after en from 0 V at ss_cold, and the driver was still slewing when fast start ended, so its input pair left 0.5 mV on the filtered level; the ramp generator is shared by all columns, so the extra 6 uA costs little} 1350 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=M_driver_diode L=2 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l50 lab=driver_vbn}
C {lab_pin.sym} 1320 1030 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1280 1000 0 0 {name=l52 lab=driver_vbn}
C {lab_pin.sym} 1320 1000 0 0 {name=l53 lab=vss}
T {local diode: eight W=2 L=2 fingers at the vbn density (1 uA each)} 1350 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=C_driver_bias model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l54 lab=driver_vbn}
C {lab_pin.sym} 1500 1030 0 0 {name=l55 lab=vss}
T {local bias capacitor: cap_mim_m3_1 22 x 22 um, 1 pF, against the kicks of the tail and sink drains} 1550 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M_driver_tail L=2 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l56 lab=driver_tail}
C {lab_pin.sym} 1320 330 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l58 lab=driver_vbn}
C {lab_pin.sym} 1320 300 0 0 {name=l59 lab=vss}
T {tail: 8 fingers of the local reference, 8 uA} 1350 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -500 0 0 {name=M_driver_fold_a L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1020 -470 0 0 {name=l61 lab=driver_fold_mirror}
C {lab_pin.sym} 980 -500 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1020 -500 0 0 {name=l63 lab=vdd}
T {fold source: 8 fingers of the vbp reference, 8 uA} 1050 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -500 0 0 {name=M_driver_fold_b L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1620 -470 0 0 {name=l65 lab=driver_fold_out}
C {lab_pin.sym} 1580 -500 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 1620 -500 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -250 0 0 {name=M_driver_cascode_a L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l68 lab=driver_mirror}
C {lab_pin.sym} 1020 -220 0 0 {name=l69 lab=driver_fold_mirror}
C {lab_pin.sym} 980 -250 0 0 {name=l70 lab=vcasp}
C {lab_pin.sym} 1020 -250 0 0 {name=l71 lab=vdd}
T {fold cascode on vcasp, as in the ramp buffer} 1050 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -250 0 0 {name=M_driver_cascode_b L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 0 {name=l72 lab=driver_stage1}
C {lab_pin.sym} 1620 -220 0 0 {name=l73 lab=driver_fold_out}
C {lab_pin.sym} 1580 -250 0 0 {name=l74 lab=vcasp}
C {lab_pin.sym} 1620 -250 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M_driver_mirror_cascode_a L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l76 lab=driver_mirror}
C {lab_pin.sym} 1020 330 0 0 {name=l77 lab=driver_bottom_a}
C {lab_pin.sym} 980 300 0 0 {name=l78 lab=vcasn}
C {lab_pin.sym} 1020 300 0 0 {name=l79 lab=vss}
T {mirror cascode on vcasn (wide-swing mirror, gates of the mirror from its drain)} 1050 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M_driver_mirror_cascode_b L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l80 lab=driver_stage1}
C {lab_pin.sym} 1620 330 0 0 {name=l81 lab=driver_bottom_b}
C {lab_pin.sym} 1580 300 0 0 {name=l82 lab=vcasn}
C {lab_pin.sym} 1620 300 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M_driver_mirror_a L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l84 lab=driver_bottom_a}
C {lab_pin.sym} 1020 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l86 lab=driver_mirror}
C {lab_pin.sym} 1020 600 0 0 {name=l87 lab=vss}
T {mirror at the vbn density (1 uA per W=2 L=2)} 1050 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M_driver_mirror_b L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l88 lab=driver_bottom_b}
C {lab_pin.sym} 1620 630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=driver_mirror}
C {lab_pin.sym} 1620 600 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -500 0 0 {name=M_driver_source L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 2220 -470 0 0 {name=l93 lab=drive}
C {lab_pin.sym} 2180 -500 0 0 {name=l94 lab=driver_stage1}
C {lab_pin.sym} 2220 -500 0 0 {name=l95 lab=vdd}
T {output source: pfet_01v8_lvt W=40 L=0.5 nf=8 driven from stage1, 16 uA at rest and as much as the recharge needs} 2250 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M_driver_sink_cascode L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l96 lab=drive}
C {lab_pin.sym} 2220 30 0 0 {name=l97 lab=driver_sink_drain}
C {lab_pin.sym} 2180 0 0 0 {name=l98 lab=vcasn}
C {lab_pin.sym} 2220 0 0 0 {name=l99 lab=vss}
T {output sink cascode on vcasn: keeps the swing of drive off the sink's gate and the local bias} 2250 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=M_driver_sink L=2 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l100 lab=driver_sink_drain}
C {lab_pin.sym} 2220 330 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2180 300 0 0 {name=l102 lab=driver_vbn}
C {lab_pin.sym} 2220 300 0 0 {name=l103 lab=vss}
T {output sink: 16 fingers of the local reference, 16 uA} 2250 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -200 0 0 {name=C_driver_miller model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 0 {name=l104 lab=drive}
C {lab_pin.sym} 2600 -170 0 0 {name=l105 lab=driver_compensation}
T {Miller capacitor: cap_mim_m3_1 32 x 32 um, 2.1 pF: loop crossing near 4 MHz on the ramp capacitor} 2650 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 100 0 0 {name=R_driver_zero L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 70 0 0 {name=l106 lab=driver_compensation}
C {lab_pin.sym} 2600 130 0 0 {name=l107 lab=driver_stage1}
C {lab_pin.sym} 2580 100 0 0 {name=l108 lab=vss}
T {nulling resistor: res_high_po_0p35 L=14, about 13 kOhm: puts the zero near the output pole on 10 pF} 2650 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -800 0 0 {name=M_driver_off L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -830 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2220 -770 0 0 {name=l110 lab=driver_stage1}
C {lab_pin.sym} 2180 -800 0 0 {name=l111 lab=en}
C {lab_pin.sym} 2220 -800 0 0 {name=l112 lab=vdd}
T {holds stage1 at vdd while en is low, so the output source is off} 2250 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -500 0 0 {name=M_swreset L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -530 0 0 {name=l113 lab=drive}
C {lab_pin.sym} 2820 -470 0 0 {name=l114 lab=ramp}
C {lab_pin.sym} 2780 -500 0 0 {name=l115 lab=swreset_b}
C {lab_pin.sym} 2820 -500 0 0 {name=l116 lab=vdd}
T {SWRESET: pfet_01v8_lvt W=20 L=0.35 nf=2, about 0.4 kOhm at 0.8 vdd at ss_cold, so its pole on 10 pF lies near 40 MHz, inside the loop that closes at ramp} 2850 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -200 0 0 {name=M_sense L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l117 lab=ramp_sense}
C {lab_pin.sym} 2820 -170 0 0 {name=l118 lab=driver_sense}
C {lab_pin.sym} 2780 -200 0 0 {name=l119 lab=swreset_b}
C {lab_pin.sym} 2820 -200 0 0 {name=l120 lab=vdd}
T {sense switch: pfet_01v8_lvt W=1 L=0.35 closes the feedback at ramp together with SWRESET. Open, it takes the driver's input off the falling ramp, whose gate capacitance would change as the input pair turns off and bend the start of the fine segment} 2850 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 100 0 0 {name=M_sense_hold L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l121 lab=drive}
C {lab_pin.sym} 2820 130 0 0 {name=l122 lab=driver_sense}
C {lab_pin.sym} 2780 100 0 0 {name=l123 lab=swreset}
C {lab_pin.sym} 2820 100 0 0 {name=l124 lab=vdd}
T {hold switch: while SWRESET is open, the driver follows its own output at the reset level, out of saturation and ready for the next reset} 2850 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -500 0 0 {name=C_offset model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -530 0 0 {name=l125 lab=ramp}
C {lab_pin.sym} 3200 -470 0 0 {name=l126 lab=offset_plate}
T {SWOFFSET capacitor: cap_mim_m3_1 8.5 x 8.5 um, 0.15 pF; a plate step of voff (0.64 V at tt) lifts the ramp by voff times 0.15/10.0, about 10 mV, and the channel charge of SWRESET opening adds about 5 mV} 3250 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -200 0 0 {name=M_offset_low L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=l127 lab=offset_plate}
C {lab_pin.sym} 3220 -170 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 3180 -200 0 0 {name=l129 lab=swoffset_b}
C {lab_pin.sym} 3220 -200 0 0 {name=l130 lab=vss}
T {plate to vss while swoffset is low} 3250 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=M_offset_high L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 70 0 0 {name=l131 lab=voff}
C {lab_pin.sym} 3220 130 0 0 {name=l132 lab=offset_plate}
C {lab_pin.sym} 3180 100 0 0 {name=l133 lab=swoffset}
C {lab_pin.sym} 3220 100 0 0 {name=l134 lab=vss}
T {plate to voff while swoffset is high (never vdd, so the held ramp does not see the supply)} 3250 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -500 0 0 {name=M_dump L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -530 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 3620 -470 0 0 {name=l136 lab=dump}
C {lab_pin.sym} 3580 -500 0 0 {name=l137 lab=en_b}
C {lab_pin.sym} 3620 -500 0 0 {name=l138 lab=vdd}
T {dump switch: pfet_01v8 W=1 L=1 from vdd to dump; en low opens the units' dump path. L=1, since at L=0.15 it leaks some 50 nA at ff and 85 C into the held units} 3650 -540 0 0 0.2 0.2 {}
C {capa.sym} 2200 900 0 0 {name=Cw_drive m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 870 0 0 {name=l139 lab=drive}
C {lab_pin.sym} 2200 930 0 0 {name=l140 lab=vss}
T {Cw_drive: wire estimate} 2230 880 0 0 0.2 0.2 {}
C {capa.sym} 2400 900 0 0 {name=Cw_stage1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 870 0 0 {name=l141 lab=driver_stage1}
C {lab_pin.sym} 2400 930 0 0 {name=l142 lab=vss}
T {Cw_stage1: wire estimate} 2430 880 0 0 0.2 0.2 {}
C {capa.sym} 2600 900 0 0 {name=Cw_reset_level m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 870 0 0 {name=l143 lab=reset_level}
C {lab_pin.sym} 2600 930 0 0 {name=l144 lab=vss}
T {Cw_reset_level: wire estimate} 2630 880 0 0 0.2 0.2 {}
C {capa.sym} 3000 900 0 0 {name=Cw_driver_sense m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 870 0 0 {name=l145 lab=driver_sense}
C {lab_pin.sym} 3000 930 0 0 {name=l146 lab=vss}
T {Cw_driver_sense: wire estimate} 3030 880 0 0 0.2 0.2 {}
C {capa.sym} 2800 900 0 0 {name=Cw_offset_plate m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2800 870 0 0 {name=l147 lab=offset_plate}
C {lab_pin.sym} 2800 930 0 0 {name=l148 lab=vss}
T {Cw_offset_plate: wire estimate} 2830 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=M_fast_start_dummy L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l149 lab=reset_level}
C {lab_pin.sym} 420 130 0 0 {name=l150 lab=reset_level}
C {lab_pin.sym} 380 100 0 0 {name=l151 lab=fast_start}
C {lab_pin.sym} 420 100 0 0 {name=l152 lab=reset_tap}
T {fast-start dummy: pfet_01v8_lvt W=0.42 L=0.35, half the switch, source and drain on reset_level, driven from fast_start: takes back the channel charge that the switch leaves on C_filter as it opens} 450 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -800 0 0 {name=R_replica0 L=88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -830 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} -300 -770 0 0 {name=l154 lab=replica_tap}
C {lab_pin.sym} -320 -800 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -650 0 0 {name=R_replica1 L=88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -680 0 0 {name=l156 lab=replica_tap}
C {lab_pin.sym} -300 -620 0 0 {name=l157 lab=replica1}
C {lab_pin.sym} -320 -650 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -500 0 0 {name=R_replica2 L=88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -530 0 0 {name=l159 lab=replica1}
C {lab_pin.sym} -300 -470 0 0 {name=l160 lab=replica2}
C {lab_pin.sym} -320 -500 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -350 0 0 {name=R_replica3 L=88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -380 0 0 {name=l162 lab=replica2}
C {lab_pin.sym} -300 -320 0 0 {name=l163 lab=replica3}
C {lab_pin.sym} -320 -350 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -200 0 0 {name=R_replica4 L=88 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -230 0 0 {name=l165 lab=replica3}
C {lab_pin.sym} -300 -170 0 0 {name=l166 lab=replica_bottom}
C {lab_pin.sym} -320 -200 0 0 {name=l167 lab=vss}
T {replica divider: five equal res_high_po_0p35 L=88 (about 80 kOhm each, 4.4 uA at tt), the same ratio as the main divider; the replica's current pulls its tap a few mV under reset_tap} -250 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M_replica_enable L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l168 lab=replica_bottom}
C {lab_pin.sym} -280 30 0 0 {name=l169 lab=vss}
C {lab_pin.sym} -320 0 0 0 {name=l170 lab=en}
C {lab_pin.sym} -280 0 0 0 {name=l171 lab=vss}
T {replica divider enable: nfet_01v8 W=1 L=0.15; en low opens it} -250 -40 0 0 0.2 0.2 {}
