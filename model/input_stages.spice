* Comparator input stages as a lumped ramp load

* Load the ramp as a number of idle comparator input stages do: Cr and Cp,
* the lvt input device and the auto-zero switches, lumped as one stage of
* count times the area, since identical stages on identical levels act as one.
* Bench sources hold the column at a mid-scale level and the drain and tail
* at auto-zero levels.
.subckt input_stages vdd vss vramp az az_b count=56
XC_r vramp sum sky130_fd_pr__cap_mim_m3_1 W={6.92*sqrt(count)} L={6.92*sqrt(count)} MF=1
XC_p sum column sky130_fd_pr__cap_mim_m3_1 W={6.92*sqrt(count)} L={6.92*sqrt(count)} MF=1
XM_in drain sum tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W={5*count} nf={count} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XM_az_n sum az drain vss sky130_fd_pr__nfet_01v8 L=0.5 W={0.42*count} nf={count} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XM_az_p drain az_b sum vdd sky130_fd_pr__pfet_01v8 L=0.5 W={0.42*count} nf={count} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
Vcolumn column_source vss {0.45*vdd}
Rcolumn column_source column 100
Vdrain drain_source vss {0.45*vdd}
Rdrain drain_source drain {25k/count}
Vtail tail vss {0.2*vdd}
* vramp bus, 10 fF a column (estimate)
Cw_bus vramp vss {10f*count}
.ends input_stages
