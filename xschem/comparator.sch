v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Auto-zeroed comparator} 0 -400 0 0 0.4 0.4 {}
T {Cp, Cr: cap_mim_m3_1 6.92 x 6.92 um, 100 fF each, so the column gain Cp/Cr is 1; top plates (c0) on the summing node} 0 -330 0 0 0.2 0.2 {}
T {Chold: two 100 fF cap_mim_m3_1 to vss, matching the 200 fF of Cp and Cr so that the two AZ switches inject alike} 0 -300 0 0 0.2 0.2 {}
T {input pair: nfet_01v8_lvt W=5 L=0.5, 2.5 um2 each; lvt because nfet_01v8 flicker exceeds the noise share, small because its gate loads the summing-node divider (about 2.2)} 500 -330 0 0 0.2 0.2 {}
T {load: pfet_01v8_lvt W=2 L=1 at 2 uA; lvt so that the auto-zero level (VDD less its VSG) leaves the tail saturated at 1.62 V ss_cold; long enough to keep its noise under the pair's} 500 -300 0 0 0.2 0.2 {}
T {tail: nfet_01v8 W=8 L=2 nf=4, four fingers of the vbn reference, 4 uA} 500 -270 0 0 0.2 0.2 {}
T {second stage: pfet_01v8_lvt W=4 L=1 nf=2, twice the load at twice its current, so it balances at the auto-zero level of first_out} 500 -240 0 0 0.2 0.2 {}
T {second-stage sink: nfet_01v8 W=8 L=2 nf=4, 4 uA from vbn; cmp swings rail to rail into one sky130_fd_sc_hd input} 500 -210 0 0 0.2 0.2 {}
T {AZ switches: nfet_01v8_lvt W=0.42 L=0.5 with pfet_01v8_lvt W=0.42 L=0.5; the pair conducts over auto-zero levels of 0.9 to 1.5 V at every corner, and L=0.5 trims the lvt off-state leakage} 500 -180 0 0 0.2 0.2 {}
T {C_band: cap_mim_m3_1 5 x 5 um, about 50 fF on first_out; it lowers the comparator's dominant pole, and so its noise band, at the cost of delay that CDS removes}  0 -240 0 0 0.2 0.2 {}
T {Cw_*: wire estimates} 0 -270 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M_in_p L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l9 lab=first_out}
C {lab_pin.sym} 580 300 0 0 {name=l10 lab=sum}
C {lab_pin.sym} 620 330 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M_in_n L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l13 lab=first_mirror}
C {lab_pin.sym} 780 300 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 820 330 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 820 300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 150 0 0 {name=M_load_p L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 150 0 0 {name=l18 lab=first_mirror}
C {lab_pin.sym} 620 180 0 0 {name=l19 lab=first_out}
C {lab_pin.sym} 620 150 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 150 0 0 {name=M_load_n L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 780 150 0 0 {name=l22 lab=first_mirror}
C {lab_pin.sym} 820 180 0 0 {name=l23 lab=first_mirror}
C {lab_pin.sym} 820 150 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=M_tail L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 420 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 680 450 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 720 480 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 720 450 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 150 0 0 {name=M_stage2 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 980 150 0 0 {name=l30 lab=first_out}
C {lab_pin.sym} 1020 180 0 0 {name=l31 lab=cmp}
C {lab_pin.sym} 1020 150 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M_sink2 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l33 lab=cmp}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1020 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=M_az_sum_n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l37 lab=sum}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=az}
C {lab_pin.sym} 620 630 0 0 {name=l39 lab=first_out}
C {lab_pin.sym} 620 600 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=M_az_sum_p L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l41 lab=sum}
C {lab_pin.sym} 680 600 0 0 {name=l42 lab=az_b}
C {lab_pin.sym} 720 630 0 0 {name=l43 lab=first_out}
C {lab_pin.sym} 720 600 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M_az_hold_n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l45 lab=hold}
C {lab_pin.sym} 780 600 0 0 {name=l46 lab=az}
C {lab_pin.sym} 820 630 0 0 {name=l47 lab=first_mirror}
C {lab_pin.sym} 820 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=M_az_hold_p L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l49 lab=hold}
C {lab_pin.sym} 880 600 0 0 {name=l50 lab=az_b}
C {lab_pin.sym} 920 630 0 0 {name=l51 lab=first_mirror}
C {lab_pin.sym} 920 600 0 0 {name=l52 lab=vdd}
C {capa.sym} 100 300 0 0 {name=Cw_sum value=2f}
C {lab_pin.sym} 100 270 0 0 {name=l53 lab=sum}
C {lab_pin.sym} 100 330 0 0 {name=l54 lab=vss}
C {capa.sym} 200 300 0 0 {name=Cw_hold value=2f}
C {lab_pin.sym} 200 270 0 0 {name=l55 lab=hold}
C {lab_pin.sym} 200 330 0 0 {name=l56 lab=vss}
C {capa.sym} 300 300 0 0 {name=Cw_first_out value=1f}
C {lab_pin.sym} 300 270 0 0 {name=l57 lab=first_out}
C {lab_pin.sym} 300 330 0 0 {name=l58 lab=vss}
C {capa.sym} 400 300 0 0 {name=Cw_cmp value=5f}
C {lab_pin.sym} 400 270 0 0 {name=l59 lab=cmp}
C {lab_pin.sym} 400 330 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C_band model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l61 lab=first_out}
C {lab_pin.sym} 500 130 0 0 {name=l62 lab=vss}
