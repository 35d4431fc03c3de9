* aarampcolumn top level

* Pixel reset driver for one row
* Release each row's reset through an RC of about 25 ns (10 to 90% in 47 to
* 80 ns over the corners with four columns, about twice that with 64), so
* that the reset switch's channel charge drains to vdd while it still
* conducts. A kit cell's 0.2 ns edge leaves half of it on the photodiode,
* which then sits up to 75 mV over vdd and leaks back through the switch
* during the signal conversion.
.subckt reset_driver vdd vss in out
xbuffer in vss vss vdd vdd drive sky130_fd_sc_hd__buf_2
* About 80 kOhm
XR_release drive out vss sky130_fd_pr__res_high_po_0p35 L=86 mult=1
* About 0.3 pF, the line of a 64-column row again, so that the edge stays
* within a factor of two from four columns to 64
XC_release out vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1
.ends reset_driver

.subckt aarampcolumn vdd_column0 vdd_column1 vdd_column2 vdd_column3 vdd_shared vdd_logic vss iref
+ en fast_start swreset swoffset unit_en0 unit_en1 unit_en2 unit_en3 unit_en4 unit_en5 unit_en6 unit_en7 unit_en8 unit_en9 unit_en10 unit_en11 unit_en12 unit_en13 unit_en14 unit_en15
+ trim0 trim1 trim2 az sel rst_b pd0 pd1 pd2 pd3 compare0 compare1 compare2 compare3

* Bias and ramp
xbias vdd_shared vss iref bias_en bias_fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff vbn_comparator bias
xramp vdd_shared vss vramp unit_en0 unit_en1 unit_en2 unit_en3 unit_en4 unit_en5 unit_en6 unit_en7 unit_en8 unit_en9 unit_en10 unit_en11 unit_en12 unit_en13 unit_en14 unit_en15
+ trim0 trim1 trim2 swreset swoffset en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff ramp_gen

* Enable the bias cell through kit cells (ramp_gen takes its own inputs in)
xbuffer_en en vss vss vdd_logic vdd_logic bias_en sky130_fd_sc_hd__buf_1
xbuffer_fast_start fast_start vss vss vdd_logic vdd_logic bias_fast_start sky130_fd_sc_hd__buf_1

* Drive the column controls through kit cells
xbuffer_az az vss vss vdd_logic vdd_logic column_az sky130_fd_sc_hd__buf_2
xinverter_az az vss vss vdd_logic vdd_logic column_az_b sky130_fd_sc_hd__inv_2
* Invert the row select, since the pixel's select device is a pfet
xinverter_sel sel vss vss vdd_logic vdd_logic column_sel_b sky130_fd_sc_hd__inv_2
xreset_driver vdd_logic vss rst_b column_rst_b reset_driver

* Estimate each control line as 20 fF of metal across four columns
Cw_column_az column_az vss 20f
Cw_column_az_b column_az_b vss 20f
Cw_column_sel_b column_sel_b vss 20f
Cw_column_rst_b column_rst_b vss 20f

* Columns, each comparator read out through a kit buffer
xcolumn0 vdd_column0 vss column_rst_b column_sel_b pd0 vramp column_az column_az_b cmp0 vbn vcasn vbn_comparator column
xcolumn1 vdd_column1 vss column_rst_b column_sel_b pd1 vramp column_az column_az_b cmp1 vbn vcasn vbn_comparator column
xcolumn2 vdd_column2 vss column_rst_b column_sel_b pd2 vramp column_az column_az_b cmp2 vbn vcasn vbn_comparator column
xcolumn3 vdd_column3 vss column_rst_b column_sel_b pd3 vramp column_az column_az_b cmp3 vbn vcasn vbn_comparator column
xbuffer_cmp0 cmp0 vss vss vdd_logic vdd_logic compare0 sky130_fd_sc_hd__buf_1
xbuffer_cmp1 cmp1 vss vss vdd_logic vdd_logic compare1 sky130_fd_sc_hd__buf_1
xbuffer_cmp2 cmp2 vss vss vdd_logic vdd_logic compare2 sky130_fd_sc_hd__buf_1
xbuffer_cmp3 cmp3 vss vss vdd_logic vdd_logic compare3 sky130_fd_sc_hd__buf_1

* Estimate the vramp bus as 10 fF a column
Cw_vramp vramp vss 40f
.ends aarampcolumn
