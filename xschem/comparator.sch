v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Auto-zeroed comparator} 0 -620 0 0 0.4 0.4 {}
N 500 -270 500 -300 {lab=vdd}
N 500 -300 700 -300 {lab=vdd}
N 700 -300 700 -270 {lab=vdd}
N 540 -240 580 -240 {lab=first_mirror}
N 580 -240 660 -240 {lab=first_mirror}
N 580 -240 580 -180 {lab=first_mirror}
N 580 -180 500 -180 {lab=first_mirror}
N 500 -210 500 -180 {lab=first_mirror}
N 500 -180 500 -140 {lab=first_mirror}
N 500 -140 500 -90 {lab=first_mirror}
N 500 -140 570 -140 {lab=first_mirror}
N 630 -140 700 -140 {lab=first_out}
N 700 -210 700 -140 {lab=first_out}
N 700 -140 700 -90 {lab=first_out}
N 600 -120 600 -100 {lab=vss}
N 500 -30 500 -10 {lab=tail}
N 500 -10 600 -10 {lab=tail}
N 600 -10 700 -10 {lab=tail}
N 700 -10 700 -30 {lab=tail}
N 600 -10 600 10 {lab=tail}
N 600 70 600 90 {lab=vss}
N 300 -210 400 -210 {lab=first_mirror}
N 400 -210 500 -210 {lab=first_mirror}
N 300 -150 400 -150 {lab=hold}
N 400 -150 400 -60 {lab=hold}
N 60 -60 180 -60 {lab=hold}
N 180 -60 300 -60 {lab=hold}
N 300 -60 400 -60 {lab=hold}
N 400 -60 460 -60 {lab=hold}
N 700 -210 800 -210 {lab=first_out}
N 800 -210 900 -210 {lab=first_out}
N 800 -150 900 -150 {lab=sum}
N 740 -60 800 -60 {lab=sum}
N 800 -150 800 -60 {lab=sum}
N 800 -60 800 0 {lab=sum}
N 800 0 800 140 {lab=sum}
N 800 140 800 260 {lab=sum}
N 800 0 860 0 {lab=sum}
N 680 140 740 140 {lab=col}
N 680 260 740 260 {lab=vramp}
N 900 -210 1000 -210 {lab=first_out}
N 1000 -210 1060 -210 {lab=first_out}
N 1120 -210 1160 -210 {lab=stage2_in}
N 1160 -210 1200 -210 {lab=stage2_in}
N 1200 -210 1200 -270 {lab=stage2_in}
N 1200 -270 1240 -270 {lab=stage2_in}
N 1200 -210 1200 -150 {lab=stage2_in}
N 1200 -150 1240 -150 {lab=stage2_in}
N 1200 -270 1200 -400 {lab=stage2_in}
N 1200 -400 1380 -400 {lab=stage2_in}
N 1380 -400 1380 -370 {lab=stage2_in}
N 1380 -370 1480 -370 {lab=stage2_in}
N 1380 -310 1480 -310 {lab=cmp}
N 1380 -310 1380 -210 {lab=cmp}
N 1280 -240 1280 -210 {lab=cmp}
N 1280 -210 1280 -180 {lab=cmp}
N 1280 -210 1380 -210 {lab=cmp}
N 1380 -210 1460 -210 {lab=cmp}
N 1460 -210 1540 -210 {lab=cmp}
N 1280 -300 1280 -330 {lab=vdd}
N 1280 -120 1280 -80 {lab=stage2_foot}
N 1280 -20 1280 0 {lab=vss}
C {iopin.sym} 20 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} 20 -530 0 0 {name=p2 lab=vss}
C {ipin.sym} 680 140 0 0 {name=p3 lab=col}
C {ipin.sym} 680 260 0 0 {name=p4 lab=vramp}
C {ipin.sym} 20 -500 0 0 {name=p5 lab=az}
C {ipin.sym} 20 -470 0 0 {name=p6 lab=az_b}
C {opin.sym} 1540 -210 0 0 {name=p7 lab=cmp}
C {ipin.sym} 20 -440 0 0 {name=p8 lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 140 1 1 {name=C_p model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 260 1 0 {name=C_r model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -30 0 0 {name=C_hold1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 0 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -30 0 0 {name=C_hold2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1090 -210 1 0 {name=C_couple model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -60 0 1 {name=M_in_p L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -60 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -60 0 0 {name=M_in_n L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -60 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -240 0 0 {name=M_load_p L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -240 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -240 0 1 {name=M_load_n L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -240 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 500 -300 0 0 {name=l7 lab=vdd}
C {lab_wire.sym} 540 -180 0 1 {name=l8 lab=first_mirror}
C {lab_wire.sym} 650 -140 0 1 {name=l9 lab=first_out}
C {sky130_fd_pr/nfet_01v8.sym} 580 40 0 0 {name=M_tail L=2 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 40 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 600 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 600 40 0 1 {name=l12 lab=vss}
C {lab_wire.sym} 550 -10 0 1 {name=l13 lab=tail}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -140 3 0 {name=R_shunt L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -100 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -270 0 0 {name=M_stage2_p L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 -270 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -150 0 0 {name=M_stage2_n L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -150 0 1 {name=l17 lab=vss}
C {lab_wire.sym} 1160 -210 0 0 {name=l18 lab=stage2_in}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -50 0 0 {name=M_stage2_foot L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -50 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 1280 0 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1280 -50 0 1 {name=l21 lab=vss}
C {lab_wire.sym} 1280 -100 0 1 {name=l22 lab=stage2_foot}
C {sky130_fd_pr/nfet_01v8.sym} 920 -180 2 0 {name=M_az_sum_n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -180 0 1 {name=l23 lab=az}
C {lab_pin.sym} 900 -180 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 -180 0 0 {name=M_az_sum_p L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -180 0 0 {name=l25 lab=az_b}
C {lab_pin.sym} 800 -180 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 -180 2 1 {name=M_az_hold_n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -180 0 0 {name=l27 lab=az}
C {lab_pin.sym} 300 -180 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 -180 0 1 {name=M_az_hold_p L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -180 0 1 {name=l29 lab=az_b}
C {lab_pin.sym} 400 -180 0 0 {name=l30 lab=vdd}
C {lab_wire.sym} 360 -60 0 1 {name=l31 lab=hold}
C {lab_wire.sym} 840 0 0 1 {name=l32 lab=sum}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -340 0 0 {name=M_az_stage2_n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -340 0 0 {name=l33 lab=az}
C {lab_pin.sym} 1380 -340 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -340 2 0 {name=M_az_stage2_p L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -340 0 1 {name=l35 lab=az_b}
C {lab_pin.sym} 1480 -340 0 0 {name=l36 lab=vdd}
C {capa.sym} 860 30 0 0 {name=Cw_sum value=2f}
C {lab_pin.sym} 860 60 0 1 {name=l37 lab=vss}
C {capa.sym} 300 -30 0 0 {name=Cw_hold value=2f}
C {lab_pin.sym} 300 0 0 1 {name=l38 lab=vss}
C {capa.sym} 1000 -180 0 0 {name=Cw_first_out value=1f}
C {lab_pin.sym} 1000 -150 0 1 {name=l39 lab=vss}
C {capa.sym} 1160 -180 0 0 {name=Cw_stage2_in value=1f}
C {lab_pin.sym} 1160 -150 0 1 {name=l40 lab=vss}
C {capa.sym} 1460 -180 0 0 {name=Cw_cmp value=5f}
C {lab_pin.sym} 1460 -150 0 1 {name=l41 lab=vss}
T {First stage: lvt pair on an lvt mirror, with R_shunt across the mirror. Second stage: an inverter AC-coupled through C_couple and auto-zeroed at its own trip point, so that both stages rest at their trip points after auto-zero and the second stage's offset no longer sets how far the first stage must swing.} 0 360 0 0 0.2 0.2 {}
T {Cp, Cr: cap_mim_m3_1 6.92 x 6.92 um, 100 fF each, so the column gain Cp/Cr is 1; top plates (c0) on the summing node} 0 390 0 0 0.2 0.2 {}
T {Chold: two 100 fF cap_mim_m3_1 to vss, matching the 200 fF of Cp and Cr so that the two AZ switches inject alike} 0 420 0 0 0.2 0.2 {}
T {Cw_*: wire estimates} 0 450 0 0 0.2 0.2 {}
T {input pair: nfet_01v8_lvt W=5 L=0.5, 2.5 um2 each; lvt because nfet_01v8 flicker exceeds the noise share, small because its gate loads the summing-node divider (about 2.2)} 0 480 0 0 0.2 0.2 {}
T {load: pfet_01v8_lvt W=2.5 L=1 at 2.5 uA, the first cut's density at the new current; lvt so that the auto-zero level (VDD less its VSG) leaves the tail saturated at 1.62 V ss_cold (0.24 V)} 0 510 0 0 0.2 0.2 {}
T {tail: nfet_01v8 W=10 L=2 nf=5, five fingers of the vbn reference, 5 uA, most of the comparator's 8 uA, since the second stage takes no bias current} 0 540 0 0 0.2 0.2 {}
T {R_shunt: res_high_po_0p35 L=500, about 460 kOhm across the mirror; it sets the first stage's output resistance (gain about 11) well under the devices' own, so the stage settles on the ramp within the lead and the delay does not follow the output conductance of each pair} 0 570 0 0 0.2 0.2 {}
T {C_couple: cap_mim_m3_1 6.92 x 6.92 um, 100 fF, bottom plate on first_out; twice the inverter's gate} 0 600 0 0 0.2 0.2 {}
T {second stage: pfet_01v8_lvt W=1 L=4 and nfet_01v8_lvt W=0.5 L=4 inverter, 1.8 uA at its trip point at tt (0.6 uA at ss_cold, 3.3 uA at ff_hot), less as its input leaves the trip point; long so that its current stays small at ff_hot, lvt so that it keeps gain at 1.62 V ss_cold; it takes no bias line, so its rail-to-rail output kicks neither vbn nor vramp} 0 630 0 0 0.2 0.2 {}
T {second-stage foot: nfet_01v8 W=8 L=2 nf=4 on vbn, four fingers of the reference, so it passes up to 4 uA and sits in triode at the inverter's 1.8 uA trip current; while en is low vbn is at vss and the foot opens the inverter, whose input floats on its coupling capacitor in standby and would otherwise rest near its trip point (2.9 uA at ff and 85 C)} 0 660 0 0 0.2 0.2 {}
T {AZ switches: nfet_01v8 W=0.42 L=0.5 with pfet_01v8 W=0.42 L=0.5. Regular vt, because lvt switches leak about 1 nA at ff_hot with cmp at a rail, which moved stage2_in by 120 mV (and the summing node by 0.15 mV against hold) in a 16 us conversion; the nfet conducts at the lowest auto-zero levels (0.71 V on stage2_in, 0.84 V on sum at ss_cold)} 0 690 0 0 0.2 0.2 {}
