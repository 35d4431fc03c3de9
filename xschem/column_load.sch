v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded column load, 3 uA} 0 -280 0 0 0.4 0.4 {}
N 320 -130 320 -180 {lab=col}
N 320 -180 420 -180 {lab=col}
N 220 -100 280 -100 {lab=vcasn}
N 320 -70 320 -30 {lab=cascode_source}
N 280 0 240 0 {lab=vbn}
N 240 0 240 50 {lab=vbn}
N 240 50 240 100 {lab=vbn}
N 240 100 280 100 {lab=vbn}
N 180 50 240 50 {lab=vbn}
N 320 30 320 70 {lab=sink_middle}
N 320 130 320 160 {lab=vss}
C {iopin.sym} 420 -180 0 0 {name=p1 lab=col}
C {ipin.sym} 180 50 0 0 {name=p2 lab=vbn}
C {ipin.sym} 220 -100 0 0 {name=p3 lab=vcasn}
C {iopin.sym} 20 -230 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M_cascode L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 320 -50 0 1 {name=l3 lab=cascode_source}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M_sink_top L=2 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 320 50 0 1 {name=l7 lab=sink_middle}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M_sink L=2 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 160 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l12 lab=vss}
T {cascode: nfet_01v8 W=3 L=0.5 at 3 uA, near weak inversion, so that it stays saturated down to a column of about 0.2 V while it leaves the sink 0.16 to 0.24 V over the corners; vcasn is shared, so the cascode's size sets that split. W=1 L=1 sat in strong inversion and let the sink's drain fall 50 mV at a column of 0.20 V} 0 220 0 0 0.2 0.2 {}
T {sink: two nfet_01v8 W=12 L=2 nf=6 in series, six stacks of two W=2 L=2 fingers of the vbn reference, so 3 uA. The stack acts as one L=4 device whose fingers keep the reference's length, so it copies the reference's current, while its current moves less with its drain than one W=6 L=2 sink (1.2% against 2.0% from a drain of 0.3 V to 0.2 V at ss_hot)} 0 250 0 0 0.2 0.2 {}
