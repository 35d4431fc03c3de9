Wake-up from standby to a ready ramp and comparator

* The whole analog chain wakes from standby: the bias cell, ramp_gen (units, reset level,
* reset driver, buffer) and one complete column, with 63 further column loads and comparators
* on vbn, vcasn, vbn_comparator and vramp, so that every bias line carries its real load. The circuit starts
* awake, sleeps from 1 us to 9 us (long enough for every unit drain to collapse), and the
* bench then drives the inputs as the row sequencer does: en rises at 9 us, fast_start
* stays high for 60 clocks, ready comes 150 clocks after en, and the first row starts there.
* A second row starts one row later (10.6 us) and gives the settled values.
* wakeup_us: from en to the later of the held ramp level (vramp) within 250 uV of its
* settled value and a probe comparator, auto-zeroed from en, within 1% of its settled supply
* current; both must settle before ready. The first row then auto-zeroes the column's
* comparator (in auto-zero from en on), which must trip on the falling ramp of the offset
* conversion; the bench prints that trip, the fine slope and the column currents against
* the second row's.

.include $ROOT/spice/ramp_gen.spice
.include $ROOT/spice/column.spice

* Supplies: shared blocks, the column under test, the other columns, bench logic
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Vdd_column vdd_column 0 {vdd}
Vdd_load vdd_load 0 {vdd}
Vdd_probe vdd_probe 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}
Vground vss 0 0
* bench reference current from its own supply
Vdd_reference vdd_reference 0 {vdd}
Iref vdd_reference iref 1u

* Inputs of ramp_gen and bias (their own kit cells take them in): 100 ps edges, 100 Ohm
Ven en_source 0 pwl(0 {vdd} 1000n {vdd} 1000.1n 0 9000n 0 9000.1n {vdd})
Ren en_source en 100
Vfast fast_source 0 pwl(0 0 9000n 0 9000.1n {vdd} 9600n {vdd} 9600.1n 0)
Rfast fast_source fast_start 100
Vswreset swreset_source 0 pwl(0 {vdd} 11320n {vdd} 11320.1n 0 12780n 0 12780.1n {vdd} 21920n {vdd} 21920.1n 0 23380n 0 23380.1n {vdd})
Rswreset swreset_source swreset 100
Vswoffset swoffset_source 0 pwl(0 0 11340n 0 11340.1n {vdd} 12780n {vdd} 12780.1n 0 21940n 0 21940.1n {vdd} 23380n {vdd} 23380.1n 0)
Rswoffset swoffset_source swoffset 100
Vfine fine_source 0 pwl(0 0 11500n 0 11500.1n {vdd} 12780n {vdd} 12780.1n 0 22100n 0 22100.1n {vdd} 23380n {vdd} 23380.1n 0)
Vcoarse coarse_source 0 0
* trim at the middle code 4
Rtrim0 vss trim0 100
Rtrim1 vss trim1 100
Vtrim2 trim2_source 0 {vdd}
Rtrim2 trim2_source trim2 100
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

* Column controls through kit cells: select from ready on, auto-zero in each row
Vselect select_source 0 pwl(0 0 10500n 0 10500.1n {vdd})
Xselect_invert select_source vss vss vdd_logic vdd_logic sel_b sky130_fd_sc_hd__inv_1
Vreset_b reset_source 0 {vdd}
Xreset_drive reset_source vss vss vdd_logic vdd_logic rst_b sky130_fd_sc_hd__buf_1
Vaz az_source 0 pwl(0 0 9000n 0 9000.1n {vdd} 11300n {vdd} 11300.1n 0 21580n 0 21580.1n {vdd} 21900n {vdd} 21900.1n 0)
Xaz_invert az_source vss vss vdd_logic vdd_logic az_b sky130_fd_sc_hd__inv_1
Xaz_drive az_b vss vss vdd_logic vdd_logic az sky130_fd_sc_hd__inv_1

* Column under test, its pixel held 0.30 V under vdd
Vpd pd 0 {vdd-0.30}
Xcolumn vdd_column vss rst_b sel_b pd vramp az az_b cmp vbn vcasn vbn_comparator column
Xcmp_load cmp vss vss vdd_logic vdd_logic cmp_out sky130_fd_sc_hd__inv_1

* Probe comparator, auto-zeroed from en on, on a fixed column level
Vprobe_az probe_az_source 0 pwl(0 0 9000n 0 9000.1n {vdd})
Xprobe_az_invert probe_az_source vss vss vdd_logic vdd_logic probe_az_b sky130_fd_sc_hd__inv_1
Xprobe_az_drive probe_az_b vss vss vdd_logic vdd_logic probe_az sky130_fd_sc_hd__inv_1
Vprobe_col probe_col_source 0 {0.5*vdd}
Rprobe_col probe_col_source probe_col 1k
Xprobe vdd_probe vss probe_col vramp probe_az probe_az_b probe_cmp vbn_comparator comparator

* The other columns: load on vbn and vcasn, comparator on vbn_comparator and vramp, column at
* mid-range. Their comparators stay in auto-zero from en on, the heavier load on vramp; left to
* the row, all 63 would trip together in the offset conversion and kick vbn_comparator.
Vload_col load_col_source 0 {0.5*vdd}
Rload_col0 load_col_source load_col0 1k
Xload0 load_col0 vbn vcasn vss column_load
Xload_comparator0 vdd_load vss load_col0 vramp probe_az probe_az_b load_cmp0 vbn_comparator comparator
Rload_col1 load_col_source load_col1 1k
Xload1 load_col1 vbn vcasn vss column_load
Xload_comparator1 vdd_load vss load_col1 vramp probe_az probe_az_b load_cmp1 vbn_comparator comparator
Rload_col2 load_col_source load_col2 1k
Xload2 load_col2 vbn vcasn vss column_load
Xload_comparator2 vdd_load vss load_col2 vramp probe_az probe_az_b load_cmp2 vbn_comparator comparator
Rload_col3 load_col_source load_col3 1k
Xload3 load_col3 vbn vcasn vss column_load
Xload_comparator3 vdd_load vss load_col3 vramp probe_az probe_az_b load_cmp3 vbn_comparator comparator
Rload_col4 load_col_source load_col4 1k
Xload4 load_col4 vbn vcasn vss column_load
Xload_comparator4 vdd_load vss load_col4 vramp probe_az probe_az_b load_cmp4 vbn_comparator comparator
Rload_col5 load_col_source load_col5 1k
Xload5 load_col5 vbn vcasn vss column_load
Xload_comparator5 vdd_load vss load_col5 vramp probe_az probe_az_b load_cmp5 vbn_comparator comparator
Rload_col6 load_col_source load_col6 1k
Xload6 load_col6 vbn vcasn vss column_load
Xload_comparator6 vdd_load vss load_col6 vramp probe_az probe_az_b load_cmp6 vbn_comparator comparator
Rload_col7 load_col_source load_col7 1k
Xload7 load_col7 vbn vcasn vss column_load
Xload_comparator7 vdd_load vss load_col7 vramp probe_az probe_az_b load_cmp7 vbn_comparator comparator
Rload_col8 load_col_source load_col8 1k
Xload8 load_col8 vbn vcasn vss column_load
Xload_comparator8 vdd_load vss load_col8 vramp probe_az probe_az_b load_cmp8 vbn_comparator comparator
Rload_col9 load_col_source load_col9 1k
Xload9 load_col9 vbn vcasn vss column_load
Xload_comparator9 vdd_load vss load_col9 vramp probe_az probe_az_b load_cmp9 vbn_comparator comparator
Rload_col10 load_col_source load_col10 1k
Xload10 load_col10 vbn vcasn vss column_load
Xload_comparator10 vdd_load vss load_col10 vramp probe_az probe_az_b load_cmp10 vbn_comparator comparator
Rload_col11 load_col_source load_col11 1k
Xload11 load_col11 vbn vcasn vss column_load
Xload_comparator11 vdd_load vss load_col11 vramp probe_az probe_az_b load_cmp11 vbn_comparator comparator
Rload_col12 load_col_source load_col12 1k
Xload12 load_col12 vbn vcasn vss column_load
Xload_comparator12 vdd_load vss load_col12 vramp probe_az probe_az_b load_cmp12 vbn_comparator comparator
Rload_col13 load_col_source load_col13 1k
Xload13 load_col13 vbn vcasn vss column_load
Xload_comparator13 vdd_load vss load_col13 vramp probe_az probe_az_b load_cmp13 vbn_comparator comparator
Rload_col14 load_col_source load_col14 1k
Xload14 load_col14 vbn vcasn vss column_load
Xload_comparator14 vdd_load vss load_col14 vramp probe_az probe_az_b load_cmp14 vbn_comparator comparator
Rload_col15 load_col_source load_col15 1k
Xload15 load_col15 vbn vcasn vss column_load
Xload_comparator15 vdd_load vss load_col15 vramp probe_az probe_az_b load_cmp15 vbn_comparator comparator
Rload_col16 load_col_source load_col16 1k
Xload16 load_col16 vbn vcasn vss column_load
Xload_comparator16 vdd_load vss load_col16 vramp probe_az probe_az_b load_cmp16 vbn_comparator comparator
Rload_col17 load_col_source load_col17 1k
Xload17 load_col17 vbn vcasn vss column_load
Xload_comparator17 vdd_load vss load_col17 vramp probe_az probe_az_b load_cmp17 vbn_comparator comparator
Rload_col18 load_col_source load_col18 1k
Xload18 load_col18 vbn vcasn vss column_load
Xload_comparator18 vdd_load vss load_col18 vramp probe_az probe_az_b load_cmp18 vbn_comparator comparator
Rload_col19 load_col_source load_col19 1k
Xload19 load_col19 vbn vcasn vss column_load
Xload_comparator19 vdd_load vss load_col19 vramp probe_az probe_az_b load_cmp19 vbn_comparator comparator
Rload_col20 load_col_source load_col20 1k
Xload20 load_col20 vbn vcasn vss column_load
Xload_comparator20 vdd_load vss load_col20 vramp probe_az probe_az_b load_cmp20 vbn_comparator comparator
Rload_col21 load_col_source load_col21 1k
Xload21 load_col21 vbn vcasn vss column_load
Xload_comparator21 vdd_load vss load_col21 vramp probe_az probe_az_b load_cmp21 vbn_comparator comparator
Rload_col22 load_col_source load_col22 1k
Xload22 load_col22 vbn vcasn vss column_load
Xload_comparator22 vdd_load vss load_col22 vramp probe_az probe_az_b load_cmp22 vbn_comparator comparator
Rload_col23 load_col_source load_col23 1k
Xload23 load_col23 vbn vcasn vss column_load
Xload_comparator23 vdd_load vss load_col23 vramp probe_az probe_az_b load_cmp23 vbn_comparator comparator
Rload_col24 load_col_source load_col24 1k
Xload24 load_col24 vbn vcasn vss column_load
Xload_comparator24 vdd_load vss load_col24 vramp probe_az probe_az_b load_cmp24 vbn_comparator comparator
Rload_col25 load_col_source load_col25 1k
Xload25 load_col25 vbn vcasn vss column_load
Xload_comparator25 vdd_load vss load_col25 vramp probe_az probe_az_b load_cmp25 vbn_comparator comparator
Rload_col26 load_col_source load_col26 1k
Xload26 load_col26 vbn vcasn vss column_load
Xload_comparator26 vdd_load vss load_col26 vramp probe_az probe_az_b load_cmp26 vbn_comparator comparator
Rload_col27 load_col_source load_col27 1k
Xload27 load_col27 vbn vcasn vss column_load
Xload_comparator27 vdd_load vss load_col27 vramp probe_az probe_az_b load_cmp27 vbn_comparator comparator
Rload_col28 load_col_source load_col28 1k
Xload28 load_col28 vbn vcasn vss column_load
Xload_comparator28 vdd_load vss load_col28 vramp probe_az probe_az_b load_cmp28 vbn_comparator comparator
Rload_col29 load_col_source load_col29 1k
Xload29 load_col29 vbn vcasn vss column_load
Xload_comparator29 vdd_load vss load_col29 vramp probe_az probe_az_b load_cmp29 vbn_comparator comparator
Rload_col30 load_col_source load_col30 1k
Xload30 load_col30 vbn vcasn vss column_load
Xload_comparator30 vdd_load vss load_col30 vramp probe_az probe_az_b load_cmp30 vbn_comparator comparator
Rload_col31 load_col_source load_col31 1k
Xload31 load_col31 vbn vcasn vss column_load
Xload_comparator31 vdd_load vss load_col31 vramp probe_az probe_az_b load_cmp31 vbn_comparator comparator
Rload_col32 load_col_source load_col32 1k
Xload32 load_col32 vbn vcasn vss column_load
Xload_comparator32 vdd_load vss load_col32 vramp probe_az probe_az_b load_cmp32 vbn_comparator comparator
Rload_col33 load_col_source load_col33 1k
Xload33 load_col33 vbn vcasn vss column_load
Xload_comparator33 vdd_load vss load_col33 vramp probe_az probe_az_b load_cmp33 vbn_comparator comparator
Rload_col34 load_col_source load_col34 1k
Xload34 load_col34 vbn vcasn vss column_load
Xload_comparator34 vdd_load vss load_col34 vramp probe_az probe_az_b load_cmp34 vbn_comparator comparator
Rload_col35 load_col_source load_col35 1k
Xload35 load_col35 vbn vcasn vss column_load
Xload_comparator35 vdd_load vss load_col35 vramp probe_az probe_az_b load_cmp35 vbn_comparator comparator
Rload_col36 load_col_source load_col36 1k
Xload36 load_col36 vbn vcasn vss column_load
Xload_comparator36 vdd_load vss load_col36 vramp probe_az probe_az_b load_cmp36 vbn_comparator comparator
Rload_col37 load_col_source load_col37 1k
Xload37 load_col37 vbn vcasn vss column_load
Xload_comparator37 vdd_load vss load_col37 vramp probe_az probe_az_b load_cmp37 vbn_comparator comparator
Rload_col38 load_col_source load_col38 1k
Xload38 load_col38 vbn vcasn vss column_load
Xload_comparator38 vdd_load vss load_col38 vramp probe_az probe_az_b load_cmp38 vbn_comparator comparator
Rload_col39 load_col_source load_col39 1k
Xload39 load_col39 vbn vcasn vss column_load
Xload_comparator39 vdd_load vss load_col39 vramp probe_az probe_az_b load_cmp39 vbn_comparator comparator
Rload_col40 load_col_source load_col40 1k
Xload40 load_col40 vbn vcasn vss column_load
Xload_comparator40 vdd_load vss load_col40 vramp probe_az probe_az_b load_cmp40 vbn_comparator comparator
Rload_col41 load_col_source load_col41 1k
Xload41 load_col41 vbn vcasn vss column_load
Xload_comparator41 vdd_load vss load_col41 vramp probe_az probe_az_b load_cmp41 vbn_comparator comparator
Rload_col42 load_col_source load_col42 1k
Xload42 load_col42 vbn vcasn vss column_load
Xload_comparator42 vdd_load vss load_col42 vramp probe_az probe_az_b load_cmp42 vbn_comparator comparator
Rload_col43 load_col_source load_col43 1k
Xload43 load_col43 vbn vcasn vss column_load
Xload_comparator43 vdd_load vss load_col43 vramp probe_az probe_az_b load_cmp43 vbn_comparator comparator
Rload_col44 load_col_source load_col44 1k
Xload44 load_col44 vbn vcasn vss column_load
Xload_comparator44 vdd_load vss load_col44 vramp probe_az probe_az_b load_cmp44 vbn_comparator comparator
Rload_col45 load_col_source load_col45 1k
Xload45 load_col45 vbn vcasn vss column_load
Xload_comparator45 vdd_load vss load_col45 vramp probe_az probe_az_b load_cmp45 vbn_comparator comparator
Rload_col46 load_col_source load_col46 1k
Xload46 load_col46 vbn vcasn vss column_load
Xload_comparator46 vdd_load vss load_col46 vramp probe_az probe_az_b load_cmp46 vbn_comparator comparator
Rload_col47 load_col_source load_col47 1k
Xload47 load_col47 vbn vcasn vss column_load
Xload_comparator47 vdd_load vss load_col47 vramp probe_az probe_az_b load_cmp47 vbn_comparator comparator
Rload_col48 load_col_source load_col48 1k
Xload48 load_col48 vbn vcasn vss column_load
Xload_comparator48 vdd_load vss load_col48 vramp probe_az probe_az_b load_cmp48 vbn_comparator comparator
Rload_col49 load_col_source load_col49 1k
Xload49 load_col49 vbn vcasn vss column_load
Xload_comparator49 vdd_load vss load_col49 vramp probe_az probe_az_b load_cmp49 vbn_comparator comparator
Rload_col50 load_col_source load_col50 1k
Xload50 load_col50 vbn vcasn vss column_load
Xload_comparator50 vdd_load vss load_col50 vramp probe_az probe_az_b load_cmp50 vbn_comparator comparator
Rload_col51 load_col_source load_col51 1k
Xload51 load_col51 vbn vcasn vss column_load
Xload_comparator51 vdd_load vss load_col51 vramp probe_az probe_az_b load_cmp51 vbn_comparator comparator
Rload_col52 load_col_source load_col52 1k
Xload52 load_col52 vbn vcasn vss column_load
Xload_comparator52 vdd_load vss load_col52 vramp probe_az probe_az_b load_cmp52 vbn_comparator comparator
Rload_col53 load_col_source load_col53 1k
Xload53 load_col53 vbn vcasn vss column_load
Xload_comparator53 vdd_load vss load_col53 vramp probe_az probe_az_b load_cmp53 vbn_comparator comparator
Rload_col54 load_col_source load_col54 1k
Xload54 load_col54 vbn vcasn vss column_load
Xload_comparator54 vdd_load vss load_col54 vramp probe_az probe_az_b load_cmp54 vbn_comparator comparator
Rload_col55 load_col_source load_col55 1k
Xload55 load_col55 vbn vcasn vss column_load
Xload_comparator55 vdd_load vss load_col55 vramp probe_az probe_az_b load_cmp55 vbn_comparator comparator
Rload_col56 load_col_source load_col56 1k
Xload56 load_col56 vbn vcasn vss column_load
Xload_comparator56 vdd_load vss load_col56 vramp probe_az probe_az_b load_cmp56 vbn_comparator comparator
Rload_col57 load_col_source load_col57 1k
Xload57 load_col57 vbn vcasn vss column_load
Xload_comparator57 vdd_load vss load_col57 vramp probe_az probe_az_b load_cmp57 vbn_comparator comparator
Rload_col58 load_col_source load_col58 1k
Xload58 load_col58 vbn vcasn vss column_load
Xload_comparator58 vdd_load vss load_col58 vramp probe_az probe_az_b load_cmp58 vbn_comparator comparator
Rload_col59 load_col_source load_col59 1k
Xload59 load_col59 vbn vcasn vss column_load
Xload_comparator59 vdd_load vss load_col59 vramp probe_az probe_az_b load_cmp59 vbn_comparator comparator
Rload_col60 load_col_source load_col60 1k
Xload60 load_col60 vbn vcasn vss column_load
Xload_comparator60 vdd_load vss load_col60 vramp probe_az probe_az_b load_cmp60 vbn_comparator comparator
Rload_col61 load_col_source load_col61 1k
Xload61 load_col61 vbn vcasn vss column_load
Xload_comparator61 vdd_load vss load_col61 vramp probe_az probe_az_b load_cmp61 vbn_comparator comparator
Rload_col62 load_col_source load_col62 1k
Xload62 load_col62 vbn vcasn vss column_load
Xload_comparator62 vdd_load vss load_col62 vramp probe_az probe_az_b load_cmp62 vbn_comparator comparator

.control
set num_threads=1
save v(vramp) v(cmp) i(vdd_probe) i(vdd_column) i(vload_col) v(vdd_logic)
tran 2n 23500n

let half_level = v(vdd_logic)[0]/2
set half = "$&half_level"
* Settled values: held level and probe comparator current just before the second row
let failed = 0
let level_final = -1
meas tran level_final avg v(vramp) from=20800n to=21100n
let probe_final = 1
meas tran probe_final avg i(vdd_probe) from=20800n to=21100n
if level_final < 0 or probe_final > 0
  echo "wakeup: settled levels not measured"
  quit 1
end
echo "reset_level_v = $&level_final"
let probe_ua = -probe_final*1e6
echo "probe_comparator_ua = $&probe_ua"

* Last time each leaves its band before ready: 250 uV for the level, 1% for the comparator current
let level_error = abs(v(vramp) - level_final)
let probe_error = abs(i(vdd_probe)/probe_final - 1)
let t_level = -1
meas tran t_level when level_error=250e-6 fall=LAST from=9000n to=10500n
let t_probe = -1
meas tran t_probe when probe_error=0.01 fall=LAST from=9000n to=10500n
let level_at_ready = -1
meas tran level_at_ready find level_error at=10500n
let probe_at_ready = -1
meas tran probe_at_ready find probe_error at=10500n
if t_level < 0 or t_probe < 0 or level_at_ready > 250e-6 or probe_at_ready > 0.01
  echo "wakeup: the ramp level or the probe comparator has not settled by ready"
  let level_uv = level_at_ready*1e6
  let probe_pct = probe_at_ready*100
  echo "at ready: level off by $&level_uv uV, comparator current off by $&probe_pct %"
  quit 1
end
let level_us = (t_level - 9000e-9)*1e6
let probe_us = (t_probe - 9000e-9)*1e6
echo "reset_level_settle_us = $&level_us"
echo "comparator_settle_us = $&probe_us"
let wakeup = level_us
if probe_us > level_us
  let wakeup = probe_us
end
echo "wakeup_us = $&wakeup"

* Row 1: fine slope, trip and column currents
let va1 = -1
meas tran va1 find v(vramp) at=11700n
let vb1 = -1
meas tran vb1 find v(vramp) at=12680n
let slope1 = (va1 - vb1)/0.98
let trip1 = -1
meas tran trip1 when v(cmp)=$half fall=1 from=11500n to=12780n
let column_select1 = 0
meas tran column_select1 avg i(vdd_column) from=10800n to=10980n
let column_convert1 = 0
meas tran column_convert1 avg i(vdd_column) from=11600n to=12680n
let loads1 = 0
meas tran loads1 avg i(vload_col) from=10800n to=10980n
if va1 < 0 or vb1 < 0 or trip1 < 0
  echo "wakeup: row 1 did not convert (no slope or no trip)"
  quit 1
end

* Row 2: fine slope, trip and column currents
let va2 = -1
meas tran va2 find v(vramp) at=22300n
let vb2 = -1
meas tran vb2 find v(vramp) at=23280n
let slope2 = (va2 - vb2)/0.98
let trip2 = -1
meas tran trip2 when v(cmp)=$half fall=1 from=22100n to=23380n
let column_select2 = 0
meas tran column_select2 avg i(vdd_column) from=21400n to=21580n
let column_convert2 = 0
meas tran column_convert2 avg i(vdd_column) from=22200n to=23280n
let loads2 = 0
meas tran loads2 avg i(vload_col) from=21400n to=21580n
if va2 < 0 or vb2 < 0 or trip2 < 0
  echo "wakeup: row 2 did not convert (no slope or no trip)"
  quit 1
end

let fine_slope_mv_per_us = slope1*1e3
let settled_slope_mv_per_us = slope2*1e3
let slope_error_pct = (slope1/slope2 - 1)*100
let trip_clocks = (trip1 - 11500e-9)/10e-9
let settled_trip_clocks = (trip2 - 22100e-9)/10e-9
let trip_shift_clocks = trip_clocks - settled_trip_clocks
let column_select_ua = -column_select1*1e6
let settled_column_select_ua = -column_select2*1e6
let column_select_error_pct = (column_select1/column_select2 - 1)*100
let column_convert_ua = -column_convert1*1e6
let settled_column_convert_ua = -column_convert2*1e6
let column_convert_error_pct = (column_convert1/column_convert2 - 1)*100
let load_ua = -loads1*1e6/63
let settled_load_ua = -loads2*1e6/63
let load_error_pct = (loads1/loads2 - 1)*100
echo "fine_slope_mv_per_us = $&fine_slope_mv_per_us"
echo "settled_slope_mv_per_us = $&settled_slope_mv_per_us"
echo "slope_error_pct = $&slope_error_pct"
echo "trip_clocks = $&trip_clocks"
echo "settled_trip_clocks = $&settled_trip_clocks"
echo "trip_shift_clocks = $&trip_shift_clocks"
echo "column_select_ua = $&column_select_ua"
echo "settled_column_select_ua = $&settled_column_select_ua"
echo "column_select_error_pct = $&column_select_error_pct"
echo "column_convert_ua = $&column_convert_ua"
echo "settled_column_convert_ua = $&settled_column_convert_ua"
echo "column_convert_error_pct = $&column_convert_error_pct"
echo "load_ua = $&load_ua"
echo "settled_load_ua = $&settled_load_ua"
echo "load_error_pct = $&load_error_pct"
.endc
.end
