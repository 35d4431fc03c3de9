v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded column load, 3 uA} 0 -200 0 0 0.4 0.4 {}
T {sink: nfet_01v8 W=6 L=2 nf=3, three fingers of the W=2 L=2 vbn reference at 1 uA, so 3 uA} 260 60 0 0 0.2 0.2 {}
T {cascode: nfet_01v8 W=1 L=1 at 3 uA; narrow so its gate-source voltage sits about 0.12 V above vbn, which leaves the sink about 0.13 V and the cascode the rest of 0.25 V on col} 260 -90 0 0 0.2 0.2 {}
C {iopin.sym} 20 -160 0 0 {name=p1 lab=col}
C {ipin.sym} 20 -130 0 0 {name=p2 lab=vbn}
C {ipin.sym} 20 -100 0 0 {name=p3 lab=vcasn}
C {iopin.sym} 20 -70 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M_cascode L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 0 {name=l1 lab=col}
C {lab_pin.sym} 180 -60 0 0 {name=l2 lab=vcasn}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=cascode_source}
C {lab_pin.sym} 220 -60 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M_sink L=2 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 50 0 0 {name=l5 lab=cascode_source}
C {lab_pin.sym} 180 80 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 220 110 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 80 0 0 {name=l8 lab=vss}
