v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Auto-zeroed comparator} 0 -460 0 0 0.4 0.4 {}
T {First stage: lvt pair on an lvt mirror, with R_shunt across the mirror. Second stage: an inverter AC-coupled through C_couple and auto-zeroed at its own trip point, so that both stages rest at their trip points after auto-zero and the second stage's offset no longer sets how far the first stage must swing.} 0 -400 0 0 0.2 0.2 {}
T {Cp, Cr: cap_mim_m3_1 6.92 x 6.92 um, 100 fF each, so the column gain Cp/Cr is 1; top plates (c0) on the summing node} 0 -370 0 0 0.2 0.2 {}
T {Chold: two 100 fF cap_mim_m3_1 to vss, matching the 200 fF of Cp and Cr so that the two AZ switches inject alike} 0 -340 0 0 0.2 0.2 {}
T {Cw_*: wire estimates} 0 -310 0 0 0.2 0.2 {}
T {input pair: nfet_01v8_lvt W=5 L=0.5, 2.5 um2 each; lvt because nfet_01v8 flicker exceeds the noise share, small because its gate loads the summing-node divider (about 2.2)} 800 -370 0 0 0.2 0.2 {}
T {load: pfet_01v8_lvt W=2.5 L=1 at 2.5 uA, the first cut's density at the new current; lvt so that the auto-zero level (VDD less its VSG) leaves the tail saturated at 1.62 V ss_cold (0.24 V)} 800 -340 0 0 0.2 0.2 {}
T {tail: nfet_01v8 W=10 L=2 nf=5, five fingers of the vbn reference, 5 uA, most of the comparator's 8 uA, since the second stage takes no bias current} 800 -310 0 0 0.2 0.2 {}
T {R_shunt: res_high_po_0p35 L=500, about 460 kOhm across the mirror; it sets the first stage's output resistance (gain about 11) well under the devices' own, so the stage settles on the ramp within the lead and the delay does not follow the output conductance of each pair} 800 -280 0 0 0.2 0.2 {}
T {C_couple: cap_mim_m3_1 6.92 x 6.92 um, 100 fF, bottom plate on first_out; twice the inverter's gate} 800 -250 0 0 0.2 0.2 {}
T {second stage: pfet_01v8_lvt W=1 L=4 and nfet_01v8_lvt W=0.5 L=4 inverter, 1.8 uA at its trip point at tt (0.6 uA at ss_cold, 3.3 uA at ff_hot), less as its input leaves the trip point; long so that its current stays small at ff_hot, lvt so that it keeps gain at 1.62 V ss_cold; it takes no bias line, so its rail-to-rail output kicks neither vbn nor vramp} 800 -220 0 0 0.2 0.2 {}
T {AZ switches: nfet_01v8 W=0.42 L=0.5 with pfet_01v8 W=0.42 L=0.5. Regular vt, because lvt switches leak about 1 nA at ff_hot with cmp at a rail, which moved stage2_in by 120 mV (and the summing node by 0.15 mV against hold) in a 16 us conversion; the nfet conducts at the lowest auto-zero levels (0.71 V on stage2_in, 0.84 V on sum at ss_cold)} 800 -190 0 0 0.2 0.2 {}
C {iopin.sym} 20 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} 20 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} 20 -180 0 0 {name=p3 lab=col}
C {ipin.sym} 20 -150 0 0 {name=p4 lab=vramp}
C {ipin.sym} 20 -120 0 0 {name=p5 lab=az}
C {ipin.sym} 20 -90 0 0 {name=p6 lab=az_b}
C {opin.sym} 20 -60 0 0 {name=p7 lab=cmp}
C {ipin.sym} 20 -30 0 0 {name=p8 lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C_p model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=sum}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C_r model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l3 lab=sum}
C {lab_pin.sym} 200 130 0 0 {name=l4 lab=vramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=C_hold1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l5 lab=hold}
C {lab_pin.sym} 300 130 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=C_hold2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l7 lab=hold}
C {lab_pin.sym} 400 130 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C_couple model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l9 lab=stage2_in}
C {lab_pin.sym} 500 130 0 0 {name=l10 lab=first_out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M_in_p L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l11 lab=first_out}
C {lab_pin.sym} 580 300 0 0 {name=l12 lab=sum}
C {lab_pin.sym} 620 330 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M_in_n L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l15 lab=first_mirror}
C {lab_pin.sym} 780 300 0 0 {name=l16 lab=hold}
C {lab_pin.sym} 820 330 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 820 300 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 150 0 0 {name=M_load_p L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 580 150 0 0 {name=l20 lab=first_mirror}
C {lab_pin.sym} 620 180 0 0 {name=l21 lab=first_out}
C {lab_pin.sym} 620 150 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 150 0 0 {name=M_load_n L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 780 150 0 0 {name=l24 lab=first_mirror}
C {lab_pin.sym} 820 180 0 0 {name=l25 lab=first_mirror}
C {lab_pin.sym} 820 150 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=M_tail L=2 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 420 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 680 450 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 720 480 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 720 450 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 150 0 0 {name=R_shunt L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 950 120 0 0 {name=l31 lab=first_mirror}
C {lab_pin.sym} 950 180 0 0 {name=l32 lab=first_out}
C {lab_pin.sym} 930 150 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 150 0 0 {name=M_stage2_p L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 120 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1080 150 0 0 {name=l35 lab=stage2_in}
C {lab_pin.sym} 1120 180 0 0 {name=l36 lab=cmp}
C {lab_pin.sym} 1120 150 0 0 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=M_stage2_n L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l38 lab=cmp}
C {lab_pin.sym} 1080 300 0 0 {name=l39 lab=stage2_in}
C {lab_pin.sym} 1120 330 0 0 {name=l40 lab=stage2_foot}
C {lab_pin.sym} 1120 300 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=M_stage2_foot L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 420 0 0 {name=l76 lab=stage2_foot}
C {lab_pin.sym} 1080 450 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 1120 480 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1120 450 0 0 {name=l79 lab=vss}
T {second-stage foot: nfet_01v8 W=8 L=2 nf=4 on vbn, four fingers of the reference, so it passes up to 4 uA and sits in triode at the inverter's 1.8 uA trip current; while en is low vbn is at vss and the foot opens the inverter, whose input floats on its coupling capacitor in standby and would otherwise rest near its trip point (2.9 uA at ff and 85 C)} 1150 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M_az_sum_n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l42 lab=sum}
C {lab_pin.sym} 580 600 0 0 {name=l43 lab=az}
C {lab_pin.sym} 620 630 0 0 {name=l44 lab=first_out}
C {lab_pin.sym} 620 600 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=M_az_sum_p L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l46 lab=first_out}
C {lab_pin.sym} 680 600 0 0 {name=l47 lab=az_b}
C {lab_pin.sym} 720 630 0 0 {name=l48 lab=sum}
C {lab_pin.sym} 720 600 0 0 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M_az_hold_n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l50 lab=hold}
C {lab_pin.sym} 780 600 0 0 {name=l51 lab=az}
C {lab_pin.sym} 820 630 0 0 {name=l52 lab=first_mirror}
C {lab_pin.sym} 820 600 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M_az_hold_p L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l54 lab=first_mirror}
C {lab_pin.sym} 880 600 0 0 {name=l55 lab=az_b}
C {lab_pin.sym} 920 630 0 0 {name=l56 lab=hold}
C {lab_pin.sym} 920 600 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M_az_stage2_n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l58 lab=stage2_in}
C {lab_pin.sym} 980 600 0 0 {name=l59 lab=az}
C {lab_pin.sym} 1020 630 0 0 {name=l60 lab=cmp}
C {lab_pin.sym} 1020 600 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=M_az_stage2_p L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l62 lab=cmp}
C {lab_pin.sym} 1080 600 0 0 {name=l63 lab=az_b}
C {lab_pin.sym} 1120 630 0 0 {name=l64 lab=stage2_in}
C {lab_pin.sym} 1120 600 0 0 {name=l65 lab=vdd}
C {capa.sym} 100 300 0 0 {name=Cw_sum value=2f}
C {lab_pin.sym} 100 270 0 0 {name=l66 lab=sum}
C {lab_pin.sym} 100 330 0 0 {name=l67 lab=vss}
C {capa.sym} 200 300 0 0 {name=Cw_hold value=2f}
C {lab_pin.sym} 200 270 0 0 {name=l68 lab=hold}
C {lab_pin.sym} 200 330 0 0 {name=l69 lab=vss}
C {capa.sym} 300 300 0 0 {name=Cw_first_out value=1f}
C {lab_pin.sym} 300 270 0 0 {name=l70 lab=first_out}
C {lab_pin.sym} 300 330 0 0 {name=l71 lab=vss}
C {capa.sym} 400 300 0 0 {name=Cw_stage2_in value=1f}
C {lab_pin.sym} 400 270 0 0 {name=l72 lab=stage2_in}
C {lab_pin.sym} 400 330 0 0 {name=l73 lab=vss}
C {capa.sym} 500 300 0 0 {name=Cw_cmp value=5f}
C {lab_pin.sym} 500 270 0 0 {name=l74 lab=cmp}
C {lab_pin.sym} 500 330 0 0 {name=l75 lab=vss}
