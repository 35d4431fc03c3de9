v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vcasn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vcasp}
C {ipin.sym} -400 360 0 0 {name=p10 lab=en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=fold_mirror}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1: inverting input. lvt W=20 L=1 nf=4, 5 uA in weak inversion, gm 108 uS at tt. lvt keeps the tail sink saturated with the input at 0.85 V at ss (tail 0.28 V). W*L of 20 um2 for flicker} 50 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=fold_out}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {M2: non-inverting input, same as M1} 650 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M3 L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 320 330 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 320 300 0 0 {name=l12 lab=vss}
T {M3: tail sink, 10 fingers of the vbn reference (W=2 L=2), 10 uA. Not cascoded, so it stays saturated with the input at 0.85 V at ss (a vcasn cascode left 14 mV there)} 350 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=M5 L=2 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 20 -470 0 0 {name=l14 lab=fold_mirror}
C {lab_pin.sym} -20 -500 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 20 -500 0 0 {name=l16 lab=vdd}
T {M5: fold source, 10 fingers of the vbp reference (W=4 L=2), 10 uA: 5 uA to the pair, 5 uA to the cascode} 50 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=M6 L=2 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -470 0 0 {name=l18 lab=fold_out}
C {lab_pin.sym} 580 -500 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 620 -500 0 0 {name=l20 lab=vdd}
T {M6: fold source, same as M5} 650 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M7 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l21 lab=fold_mirror}
C {lab_pin.sym} 20 -220 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} -20 -250 0 0 {name=l23 lab=vcasp}
C {lab_pin.sym} 20 -250 0 0 {name=l24 lab=vdd}
T {M7: fold cascode on vcasp, lvt W=10 L=1 so that the fold node stays 0.2 V under vdd at ss} 50 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=M8 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l25 lab=fold_out}
C {lab_pin.sym} 620 -220 0 0 {name=l26 lab=stage1}
C {lab_pin.sym} 580 -250 0 0 {name=l27 lab=vcasp}
C {lab_pin.sym} 620 -250 0 0 {name=l28 lab=vdd}
T {M8: fold cascode, same as M7} 650 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M9 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 20 330 0 0 {name=l30 lab=bottom_mirror}
C {lab_pin.sym} -20 300 0 0 {name=l31 lab=vcasn}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vss}
T {M9: mirror cascode L=1 on vcasn (wide-swing mirror, gates of M11 and M12 from its drain)} 50 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M10 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=stage1}
C {lab_pin.sym} 620 330 0 0 {name=l34 lab=bottom_out}
C {lab_pin.sym} 580 300 0 0 {name=l35 lab=vcasn}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
T {M10: mirror cascode, same as M9} 650 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 L=2 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=bottom_mirror}
C {lab_pin.sym} 20 630 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l39 lab=mirror}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=vss}
T {M11: mirror at the vbn density (1 uA per W=2 L=2), so vcasn leaves it 0.19 V of drain voltage} 50 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M12 L=2 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l41 lab=bottom_out}
C {lab_pin.sym} 620 630 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l43 lab=mirror}
C {lab_pin.sym} 620 600 0 0 {name=l44 lab=vss}
T {M12: mirror output, same as M11} 650 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M13 L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1220 330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l47 lab=stage1}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=vss}
T {M13: output sink W=40 L=0.35 nf=8: gm2 1.47 mS at 80 uA puts the output pole near 30 MHz on 7 pF. Short L keeps the gate load on stage1 small. Sinks recharge current without limit} 1250 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -500 0 0 {name=M14 L=2 W=320 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 -470 0 0 {name=l50 lab=out}
C {lab_pin.sym} 1180 -500 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 1220 -500 0 0 {name=l52 lab=vdd}
T {M14: output source, 80 fingers of the vbp reference, 80 uA: sources the recharge, 0.5 V on 10 pF in about 60 ns} 1250 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1600 30 0 0 {name=l54 lab=comp}
T {C1: Miller capacitor, 20 x 20 um (0.85 pF): GBW gm1/Cc near 20 MHz, slew 10 uA/Cc near 10 V/us. Bottom plate on out, the low-impedance side} 1650 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 300 0 0 {name=R1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l55 lab=comp}
C {lab_pin.sym} 1600 330 0 0 {name=l56 lab=stage1}
C {lab_pin.sym} 1580 300 0 0 {name=l57 lab=vss}
T {R1: nulling resistor, res_high_po_0p35 L=10 (11.7 kOhm): zero in the left half plane near 16 MHz, which holds the phase margin above 70 deg in all three load states} 1650 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -250 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 2020 -220 0 0 {name=l59 lab=en_b}
C {lab_pin.sym} 1980 -250 0 0 {name=l60 lab=en}
C {lab_pin.sym} 2020 -250 0 0 {name=l61 lab=vdd}
T {M15: enable inverter, minimum size} 2050 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 50 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 20 0 0 {name=l62 lab=en_b}
C {lab_pin.sym} 2020 80 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1980 50 0 0 {name=l64 lab=en}
C {lab_pin.sym} 2020 50 0 0 {name=l65 lab=vss}
T {M16: enable inverter, minimum size} 2050 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 350 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 320 0 0 {name=l66 lab=out}
C {lab_pin.sym} 2020 380 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1980 350 0 0 {name=l68 lab=en_b}
C {lab_pin.sym} 2020 350 0 0 {name=l69 lab=vss}
T {M17: holds out at vss while en is low (bias lines at their off rails, so nothing else conducts)} 2050 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 650 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 620 0 0 {name=l70 lab=stage1}
C {lab_pin.sym} 2020 680 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1980 650 0 0 {name=l72 lab=en_b}
C {lab_pin.sym} 2020 650 0 0 {name=l73 lab=vss}
T {M18: holds stage1 at vss while en is low, so M13 is off} 2050 610 0 0 0.2 0.2 {}
C {capa.sym} 1000 900 0 0 {name=Cw_stage1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 870 0 0 {name=l74 lab=stage1}
C {lab_pin.sym} 1000 930 0 0 {name=l75 lab=vss}
T {Cw_stage1: wire estimate: stage1 runs from M8 and M10 to M13 and R1} 1030 880 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=Cw_fold_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 870 0 0 {name=l76 lab=fold_out}
C {lab_pin.sym} 1200 930 0 0 {name=l77 lab=vss}
T {Cw_fold_out: wire estimate} 1230 880 0 0 0.2 0.2 {}
C {capa.sym} 1400 900 0 0 {name=Cw_fold_mirror m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 870 0 0 {name=l78 lab=fold_mirror}
C {lab_pin.sym} 1400 930 0 0 {name=l79 lab=vss}
T {Cw_fold_mirror: wire estimate} 1430 880 0 0 0.2 0.2 {}
C {capa.sym} 1600 900 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 870 0 0 {name=l80 lab=out}
C {lab_pin.sym} 1600 930 0 0 {name=l81 lab=vss}
T {Cw_out: wire estimate of out inside the cell; the bus load belongs to the level above} 1630 880 0 0 0.2 0.2 {}
C {capa.sym} 1800 900 0 0 {name=Cw_tail m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 870 0 0 {name=l82 lab=tail}
C {lab_pin.sym} 1800 930 0 0 {name=l83 lab=vss}
T {Cw_tail: wire estimate} 1830 880 0 0 0.2 0.2 {}
T {ramp_buffer: lvt folded-cascode first stage, Miller second stage. Tie out to inn at the level above for unity gain.} -400 -800 0 0 0.4 0.4 {}
T {Input and output range 0.85 V to vdd - 0.30 V. About 97 uA at tt. en low: out and stage1 held at vss, leakage only.} -400 -750 0 0 0.3 0.3 {}
T {Junction areas: every MOS carries the kit template's ad, as, pd and ps expressions.} -400 -710 0 0 0.3 0.3 {}
