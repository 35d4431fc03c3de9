v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3T pixel, delta-reset sampling} 0 -340 0 0 0.4 0.4 {}
N 320 -130 320 -160 {lab=vdd}
N 280 -100 220 -100 {lab=rst_b}
N 320 -70 320 -40 {lab=pd}
N 220 -40 320 -40 {lab=pd}
N 320 -40 420 -40 {lab=pd}
N 420 -40 540 -40 {lab=pd}
N 580 -230 580 -260 {lab=vdd}
N 480 -200 540 -200 {lab=sel_b}
N 580 -170 580 -70 {lab=follower_drain}
N 580 -10 580 40 {lab=col}
N 580 40 680 40 {lab=col}
C {iopin.sym} 20 -290 0 0 {name=p1 lab=vdd}
C {iopin.sym} 20 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} 220 -100 0 0 {name=p3 lab=rst_b}
C {ipin.sym} 480 -200 0 0 {name=p4 lab=sel_b}
C {iopin.sym} 680 40 0 0 {name=p5 lab=col}
C {iopin.sym} 220 -40 0 1 {name=p6 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M_reset L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -160 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -40 0 0 {name=M_follower L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 580 -110 0 1 {name=l5 lab=follower_drain}
C {lab_pin.sym} 580 -40 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 0 {name=M_select L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -260 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -200 0 1 {name=l12 lab=vdd}
C {capa.sym} 420 -10 0 0 {name=Cw_pd value=1f}
C {lab_pin.sym} 420 20 0 1 {name=l14 lab=vss}
T {reset: pfet_01v8 W=0.42 L=0.5; a PMOS resets pd fully to VDD with no threshold drop in the 16-clock reset. L=0.5 because L=0.15 leaks 12 mV/us out of a mid-scale pd at ff_hot; L=0.5 holds it at 23 mV/ms, near the 20 mV/ms of its drain junction, while L=1 gains little more and puts twice the channel charge on pd at release (see the row reset driver)} 0 120 0 0 0.2 0.2 {}
T {follower: nfet_01v8_lvt W=1 L=0.5, source on col; lvt keeps the column reset near 0.8 V at 1.62 V ss_cold; its 0.5 um2 gate is a compromise between flicker and the channel charge that a select edge moves onto pd} 0 150 0 0 0.2 0.2 {}
T {select: pfet_01v8 W=1 L=0.5 between vdd and the follower's drain, on while sel_b is low; its gate swings the whole supply with its source at vdd, so it keeps 0.60 V of overdrive at the reset level at ss_cold, where the source-side select of the first cut kept 20 mV; L=0.5 rather than 0.15 because a deselected L=0.15 select leaks into the column through its follower (2 mV a row at ff and 85 C), and its 3 uA drop of 40 mV comes off the follower's drain, not the column} 0 180 0 0 0.2 0.2 {}
T {Cw_pd: wire estimate of the pd node (follower gate to reset drain and photodiode)} 0 210 0 0 0.2 0.2 {}
T {A deselected row's follower stays on col with its drain floating; its drain settles at the lower of col and pd less a threshold, and only its junctions and the select's leakage reach the column} 0 240 0 0 0.2 0.2 {}
