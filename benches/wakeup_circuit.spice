* Wake-up circuit

* The whole analog chain that wakes from standby: the bias cell, ramp_gen (units, reset
* level, reset driver, buffer), one complete column, a probe comparator and the 63 further
* column loads and comparators on vbn, vcasn, vbn_comparator and vramp, so that every bias
* line carries its real load. The deck that includes it supplies vdd, vdd_column, vdd_load,
* vdd_probe, vdd_logic and iref, and drives en, fast_start, swreset, swoffset, the unit
* enables (fine_source, coarse_source), the column's controls (select_source, reset_source,
* az_source), the probe's auto-zero (probe_az_source), the photocurrent into pd and the mid-rail
* levels of the probe and the further columns (probe_col_source, load_col_source).

.include $ROOT/spice/ramp_gen.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/aarampcolumn.spice
.include $ROOT/build/netlist/scaled_cells.spice

* Ramp inputs: 100 Ohm each, trim at the middle code 4
Rswreset swreset_source swreset 100
Rswoffset swoffset_source swoffset 100
Ren en_source en 100
Rfast fast_source fast_start 100
Rtrim0 vss trim0 100
Rtrim1 vss trim1 100
Rtrim2 vdd_logic trim2 100
Rfine0 fine_source unit_en0 100
Rfine1 fine_source unit_en1 100
Rfine2 fine_source unit_en2 100
Rfine3 fine_source unit_en3 100
Rfine4 fine_source unit_en4 100
Rfine5 fine_source unit_en5 100
Rfine6 fine_source unit_en6 100
Rfine7 fine_source unit_en7 100
Rcoarse0 coarse_source unit_en8 100
Rcoarse1 coarse_source unit_en9 100
Rcoarse2 coarse_source unit_en10 100
Rcoarse3 coarse_source unit_en11 100
Rcoarse4 coarse_source unit_en12 100
Rcoarse5 coarse_source unit_en13 100
Rcoarse6 coarse_source unit_en14 100
Rcoarse7 coarse_source unit_en15 100

* Bias cell and ramp generator
Xbias vdd vss iref en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff vbn_comparator bias
Xramp vdd vss vramp unit_en0 unit_en1 unit_en2 unit_en3 unit_en4 unit_en5 unit_en6 unit_en7
+ unit_en8 unit_en9 unit_en10 unit_en11 unit_en12 unit_en13 unit_en14 unit_en15
+ trim0 trim1 trim2 swreset swoffset en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff ramp_gen

* Column controls through kit cells, the pixel reset through the product's row reset driver
Xselect_invert select_source vss vss vdd_logic vdd_logic sel_b sky130_fd_sc_hd__inv_1
Xreset_drive vdd_logic vss reset_source rst_b reset_driver
Xaz_invert az_source vss vss vdd_logic vdd_logic az_b sky130_fd_sc_hd__inv_1
Xaz_drive az_b vss vss vdd_logic vdd_logic az sky130_fd_sc_hd__inv_1

* Column under test with the convert bench's 14 fF photodiode
XCpd pd vss sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 MF=1
Xcolumn vdd_column vss rst_b sel_b pd vramp az az_b cmp vbn vcasn vbn_comparator column
Xcmp_load cmp vss vss vdd_logic vdd_logic cmp_out sky130_fd_sc_hd__inv_1

* Probe comparator on a fixed column level
Xprobe_az_invert probe_az_source vss vss vdd_logic vdd_logic probe_az_b sky130_fd_sc_hd__inv_1
Xprobe_az_drive probe_az_b vss vss vdd_logic vdd_logic probe_az sky130_fd_sc_hd__inv_1
Rprobe_col probe_col_source probe_col 1k
Xprobe vdd_probe vss probe_col vramp probe_az probe_az_b probe_cmp vbn_comparator comparator

* The other columns: one column load and one comparator scaled by 63 (column_load_x63 and
* comparator_x63, written from the leaf netlists by scripts/scale_cells.py) draw 63 columns'
* currents and load each line with 63 columns' gates, MIMs and junctions. Their comparators
* follow the probe's auto-zero and never trip, the heavier load on vramp; left to the row,
* all 63 would trip together in the offset conversion and kick vbn_comparator.
Rload_col load_col_source load_col {1k/63}
Xload load_col vbn vcasn vss column_load_x63
Xload_comparator vdd_load vss load_col vramp probe_az probe_az_b load_cmp vbn_comparator comparator_x63
