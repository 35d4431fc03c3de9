ramp buffer and reset driver loop gain

* The loop is broken between out and inn, where the cell brings its inverting
* input out, by Middlebrook's double injection: one ac run with the series
* voltage probe, one with the shunt current probe, T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Each state has its own amplifier, bias cell and supply, so the three
* loops are injected together without coupling.

* auto-zero closed: 64 Cr straight to the low-impedance summing nodes, input at the ramp top
Vdd_closed vdd_closed 0 {vdd}
Vbias_closed vbias_closed 0 {vdd}
Ven_closed en_closed 0 {vdd}
Vin_closed source_closed 0 {0.81*vdd}
Rin_closed source_closed in_closed 10k
XCin_closed in_closed 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
* bias lines from this state's own bias cell, fed by the bench reference current
Iref_closed vbias_closed iref_closed 1u
Vfast_start_closed fast_start_closed 0 0
xbias_closed vbias_closed 0 iref_closed en_closed fast_start_closed vbn_closed vcasn_closed vbp_closed vcasp_closed vbn_ramp_closed vcas_ramp_closed voff_closed vbn_comparator_closed bias
* buffer and loop probes
Xclosed vdd_closed 0 in_closed inn_closed out_closed vbn_closed vbp_closed vcasn_closed vcasp_closed en_closed ramp_buffer
Vprobe_closed inn_closed out_closed dc 0 ac 0
Iprobe_closed 0 out_closed dc 0 ac 0
* vramp bus across 64 columns, wire estimate
Cw_bus_closed out_closed 0 150f
XCr_closed_0 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_1 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_2 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_3 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_4 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_5 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_6 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_7 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_8 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_9 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_10 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_11 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_12 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_13 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_14 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_15 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_16 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_17 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_18 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_19 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_20 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_21 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_22 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_23 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_24 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_25 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_26 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_27 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_28 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_29 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_30 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_31 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_32 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_33 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_34 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_35 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_36 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_37 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_38 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_39 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_40 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_41 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_42 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_43 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_44 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_45 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_46 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_47 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_48 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_49 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_50 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_51 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_52 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_53 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_54 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_55 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_56 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_57 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_58 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_59 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_60 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_61 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_62 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCr_closed_63 out_closed 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* auto-zero open: 64 Cr in series with 100 fF summing nodes, input at the ramp bottom
Vdd_open vdd_open 0 {vdd}
Vbias_open vbias_open 0 {vdd}
Ven_open en_open 0 {vdd}
Vin_open source_open 0 {0.525*vdd}
Rin_open source_open in_open 10k
XCin_open in_open 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
* bias lines from this state's own bias cell, fed by the bench reference current
Iref_open vbias_open iref_open 1u
Vfast_start_open fast_start_open 0 0
xbias_open vbias_open 0 iref_open en_open fast_start_open vbn_open vcasn_open vbp_open vcasp_open vbn_ramp_open vcas_ramp_open voff_open vbn_comparator_open bias
* buffer and loop probes
Xopen vdd_open 0 in_open inn_open out_open vbn_open vbp_open vcasn_open vcasp_open en_open ramp_buffer
Vprobe_open inn_open out_open dc 0 ac 0
Iprobe_open 0 out_open dc 0 ac 0
* vramp bus across 64 columns, wire estimate
Cw_bus_open out_open 0 150f
XCr_open_0 out_open sum_open_0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_0 sum_open_0 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_0 sum_open_0 0 1G
XCr_open_1 out_open sum_open_1 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_1 sum_open_1 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_1 sum_open_1 0 1G
XCr_open_2 out_open sum_open_2 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_2 sum_open_2 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_2 sum_open_2 0 1G
XCr_open_3 out_open sum_open_3 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_3 sum_open_3 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_3 sum_open_3 0 1G
XCr_open_4 out_open sum_open_4 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_4 sum_open_4 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_4 sum_open_4 0 1G
XCr_open_5 out_open sum_open_5 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_5 sum_open_5 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_5 sum_open_5 0 1G
XCr_open_6 out_open sum_open_6 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_6 sum_open_6 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_6 sum_open_6 0 1G
XCr_open_7 out_open sum_open_7 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_7 sum_open_7 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_7 sum_open_7 0 1G
XCr_open_8 out_open sum_open_8 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_8 sum_open_8 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_8 sum_open_8 0 1G
XCr_open_9 out_open sum_open_9 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_9 sum_open_9 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_9 sum_open_9 0 1G
XCr_open_10 out_open sum_open_10 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_10 sum_open_10 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_10 sum_open_10 0 1G
XCr_open_11 out_open sum_open_11 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_11 sum_open_11 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_11 sum_open_11 0 1G
XCr_open_12 out_open sum_open_12 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_12 sum_open_12 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_12 sum_open_12 0 1G
XCr_open_13 out_open sum_open_13 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_13 sum_open_13 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_13 sum_open_13 0 1G
XCr_open_14 out_open sum_open_14 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_14 sum_open_14 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_14 sum_open_14 0 1G
XCr_open_15 out_open sum_open_15 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_15 sum_open_15 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_15 sum_open_15 0 1G
XCr_open_16 out_open sum_open_16 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_16 sum_open_16 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_16 sum_open_16 0 1G
XCr_open_17 out_open sum_open_17 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_17 sum_open_17 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_17 sum_open_17 0 1G
XCr_open_18 out_open sum_open_18 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_18 sum_open_18 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_18 sum_open_18 0 1G
XCr_open_19 out_open sum_open_19 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_19 sum_open_19 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_19 sum_open_19 0 1G
XCr_open_20 out_open sum_open_20 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_20 sum_open_20 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_20 sum_open_20 0 1G
XCr_open_21 out_open sum_open_21 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_21 sum_open_21 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_21 sum_open_21 0 1G
XCr_open_22 out_open sum_open_22 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_22 sum_open_22 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_22 sum_open_22 0 1G
XCr_open_23 out_open sum_open_23 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_23 sum_open_23 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_23 sum_open_23 0 1G
XCr_open_24 out_open sum_open_24 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_24 sum_open_24 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_24 sum_open_24 0 1G
XCr_open_25 out_open sum_open_25 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_25 sum_open_25 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_25 sum_open_25 0 1G
XCr_open_26 out_open sum_open_26 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_26 sum_open_26 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_26 sum_open_26 0 1G
XCr_open_27 out_open sum_open_27 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_27 sum_open_27 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_27 sum_open_27 0 1G
XCr_open_28 out_open sum_open_28 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_28 sum_open_28 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_28 sum_open_28 0 1G
XCr_open_29 out_open sum_open_29 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_29 sum_open_29 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_29 sum_open_29 0 1G
XCr_open_30 out_open sum_open_30 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_30 sum_open_30 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_30 sum_open_30 0 1G
XCr_open_31 out_open sum_open_31 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_31 sum_open_31 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_31 sum_open_31 0 1G
XCr_open_32 out_open sum_open_32 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_32 sum_open_32 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_32 sum_open_32 0 1G
XCr_open_33 out_open sum_open_33 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_33 sum_open_33 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_33 sum_open_33 0 1G
XCr_open_34 out_open sum_open_34 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_34 sum_open_34 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_34 sum_open_34 0 1G
XCr_open_35 out_open sum_open_35 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_35 sum_open_35 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_35 sum_open_35 0 1G
XCr_open_36 out_open sum_open_36 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_36 sum_open_36 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_36 sum_open_36 0 1G
XCr_open_37 out_open sum_open_37 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_37 sum_open_37 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_37 sum_open_37 0 1G
XCr_open_38 out_open sum_open_38 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_38 sum_open_38 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_38 sum_open_38 0 1G
XCr_open_39 out_open sum_open_39 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_39 sum_open_39 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_39 sum_open_39 0 1G
XCr_open_40 out_open sum_open_40 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_40 sum_open_40 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_40 sum_open_40 0 1G
XCr_open_41 out_open sum_open_41 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_41 sum_open_41 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_41 sum_open_41 0 1G
XCr_open_42 out_open sum_open_42 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_42 sum_open_42 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_42 sum_open_42 0 1G
XCr_open_43 out_open sum_open_43 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_43 sum_open_43 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_43 sum_open_43 0 1G
XCr_open_44 out_open sum_open_44 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_44 sum_open_44 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_44 sum_open_44 0 1G
XCr_open_45 out_open sum_open_45 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_45 sum_open_45 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_45 sum_open_45 0 1G
XCr_open_46 out_open sum_open_46 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_46 sum_open_46 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_46 sum_open_46 0 1G
XCr_open_47 out_open sum_open_47 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_47 sum_open_47 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_47 sum_open_47 0 1G
XCr_open_48 out_open sum_open_48 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_48 sum_open_48 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_48 sum_open_48 0 1G
XCr_open_49 out_open sum_open_49 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_49 sum_open_49 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_49 sum_open_49 0 1G
XCr_open_50 out_open sum_open_50 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_50 sum_open_50 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_50 sum_open_50 0 1G
XCr_open_51 out_open sum_open_51 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_51 sum_open_51 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_51 sum_open_51 0 1G
XCr_open_52 out_open sum_open_52 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_52 sum_open_52 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_52 sum_open_52 0 1G
XCr_open_53 out_open sum_open_53 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_53 sum_open_53 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_53 sum_open_53 0 1G
XCr_open_54 out_open sum_open_54 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_54 sum_open_54 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_54 sum_open_54 0 1G
XCr_open_55 out_open sum_open_55 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_55 sum_open_55 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_55 sum_open_55 0 1G
XCr_open_56 out_open sum_open_56 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_56 sum_open_56 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_56 sum_open_56 0 1G
XCr_open_57 out_open sum_open_57 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_57 sum_open_57 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_57 sum_open_57 0 1G
XCr_open_58 out_open sum_open_58 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_58 sum_open_58 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_58 sum_open_58 0 1G
XCr_open_59 out_open sum_open_59 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_59 sum_open_59 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_59 sum_open_59 0 1G
XCr_open_60 out_open sum_open_60 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_60 sum_open_60 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_60 sum_open_60 0 1G
XCr_open_61 out_open sum_open_61 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_61 sum_open_61 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_61 sum_open_61 0 1G
XCr_open_62 out_open sum_open_62 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_62 sum_open_62 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_62 sum_open_62 0 1G
XCr_open_63 out_open sum_open_63 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XCsum_open_63 sum_open_63 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
Rsum_open_63 sum_open_63 0 1G

* reset driver: SWRESET closed, every unit on dump, feedback broken between ramp and
* ramp_sense, so it sees the 10 pF MIM, the offset capacitor and the buffer input
* supply and bias
Vdd_driver vdd_driver 0 {vdd}
Iref_driver vdd_driver iref_driver 1u
Xbias_driver vdd_driver 0 iref_driver en_driver 0 vbn_driver vcasn_driver vbp_driver vcasp_driver vbn_ramp_driver vcas_ramp_driver voff_driver vbn_comparator_driver bias
* logic levels through kit inverters: awake, SWRESET closed, SWOFFSET low, fast start over,
* every unit and segment steered to dump
Ven_driver en_driver 0 {vdd}
Xen_invert_driver en_driver 0 0 vdd_driver vdd_driver en_b_driver sky130_fd_sc_hd__inv_1
Xen_drive_driver en_b_driver 0 0 vdd_driver vdd_driver en_level_driver sky130_fd_sc_hd__inv_1
Xswreset_invert_driver en_driver 0 0 vdd_driver vdd_driver swreset_b_driver sky130_fd_sc_hd__inv_1
Xswreset_drive_driver swreset_b_driver 0 0 vdd_driver vdd_driver swreset_driver sky130_fd_sc_hd__inv_1
Xswoffset_invert_driver 0 0 0 vdd_driver vdd_driver swoffset_b_driver sky130_fd_sc_hd__inv_1
Xswoffset_drive_driver swoffset_b_driver 0 0 vdd_driver vdd_driver swoffset_driver sky130_fd_sc_hd__inv_1
Xfast_invert_driver 0 0 0 vdd_driver vdd_driver fast_start_b_driver sky130_fd_sc_hd__inv_1
Xhigh_driver 0 0 0 vdd_driver vdd_driver high_driver sky130_fd_sc_hd__inv_1
Xlow_driver high_driver 0 0 vdd_driver vdd_driver low_driver sky130_fd_sc_hd__inv_1

* Reset control, unit array and buffer
Xctrl_driver vdd_driver 0 ramp_driver sense_driver dump_driver voff_driver swreset_driver swreset_b_driver
+ swoffset_driver swoffset_b_driver en_level_driver en_b_driver fast_start_b_driver
+ low_driver vbn_driver vcasn_driver vbp_driver vcasp_driver ramp_ctrl
Xcore_driver 0 ramp_driver dump_driver vbn_ramp_driver vcas_ramp_driver
+ low_driver low_driver low_driver low_driver low_driver low_driver low_driver low_driver
+ high_driver high_driver high_driver high_driver high_driver high_driver high_driver high_driver
+ low_driver low_driver low_driver low_driver low_driver low_driver low_driver low_driver
+ high_driver high_driver high_driver high_driver high_driver high_driver high_driver high_driver
+ low_driver high_driver low_driver low_driver low_driver high_driver high_driver high_driver ramp_core
Xbuffer_driver vdd_driver 0 ramp_driver vramp_driver vramp_driver vbn_driver vbp_driver vcasn_driver vcasp_driver en_level_driver ramp_buffer
* vramp bus across 64 columns, wire estimate, and the columns' Cr in series with Cp
Cw_bus_driver vramp_driver 0 150f
XCload_driver vramp_driver 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=1
* wire from the unit array to the reset switch and the buffer input
Cw_ramp_driver ramp_driver 0 30f

* Loop probes
Vprobe_driver sense_driver ramp_driver dc 0 ac 0
Iprobe_driver 0 ramp_driver dc 0 ac 0

.control
set num_threads=1

* Check the first-stage regions at both ends of the input range
op
let failed_region = 0
echo "first stage of xclosed: input $&v(in_closed) V, output $&v(out_closed) V"
let vds = abs(@m.xclosed.xm1.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat = abs(@m.xclosed.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let id = abs(@m.xclosed.xm1.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xclosed.xm1 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xclosed.xm1 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xclosed.xm2.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat = abs(@m.xclosed.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let id = abs(@m.xclosed.xm2.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xclosed.xm2 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xclosed.xm2 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xclosed.xm3.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xclosed.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let id = abs(@m.xclosed.xm3.msky130_fd_pr__nfet_01v8[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xclosed.xm3 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xclosed.xm3 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xclosed.xm5.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xclosed.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let id = abs(@m.xclosed.xm5.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xclosed.xm5 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xclosed.xm5 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xclosed.xm6.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xclosed.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let id = abs(@m.xclosed.xm6.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xclosed.xm6 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xclosed.xm6 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xclosed.xm7.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xclosed.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let id = abs(@m.xclosed.xm7.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xclosed.xm7 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xclosed.xm7 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xclosed.xm8.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xclosed.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let id = abs(@m.xclosed.xm8.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xclosed.xm8 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xclosed.xm8 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xclosed.xm9.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xclosed.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let id = abs(@m.xclosed.xm9.msky130_fd_pr__nfet_01v8[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xclosed.xm9 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xclosed.xm9 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xclosed.xm10.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xclosed.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let id = abs(@m.xclosed.xm10.msky130_fd_pr__nfet_01v8[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xclosed.xm10 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xclosed.xm10 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xclosed.xm11.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xclosed.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let id = abs(@m.xclosed.xm11.msky130_fd_pr__nfet_01v8[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xclosed.xm11 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xclosed.xm11 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xclosed.xm12.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xclosed.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let id = abs(@m.xclosed.xm12.msky130_fd_pr__nfet_01v8[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xclosed.xm12 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xclosed.xm12 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
echo "first stage of xopen: input $&v(in_open) V, output $&v(out_open) V"
let vds = abs(@m.xopen.xm1.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat = abs(@m.xopen.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let id = abs(@m.xopen.xm1.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xopen.xm1 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xopen.xm1 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xopen.xm2.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat = abs(@m.xopen.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let id = abs(@m.xopen.xm2.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xopen.xm2 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xopen.xm2 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xopen.xm3.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xopen.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let id = abs(@m.xopen.xm3.msky130_fd_pr__nfet_01v8[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xopen.xm3 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xopen.xm3 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xopen.xm5.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xopen.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let id = abs(@m.xopen.xm5.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xopen.xm5 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xopen.xm5 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xopen.xm6.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xopen.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let id = abs(@m.xopen.xm6.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xopen.xm6 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xopen.xm6 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xopen.xm7.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xopen.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let id = abs(@m.xopen.xm7.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xopen.xm7 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xopen.xm7 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xopen.xm8.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xopen.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let id = abs(@m.xopen.xm8.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xopen.xm8 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xopen.xm8 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xopen.xm9.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xopen.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let id = abs(@m.xopen.xm9.msky130_fd_pr__nfet_01v8[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xopen.xm9 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xopen.xm9 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xopen.xm10.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xopen.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let id = abs(@m.xopen.xm10.msky130_fd_pr__nfet_01v8[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xopen.xm10 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xopen.xm10 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xopen.xm11.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xopen.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let id = abs(@m.xopen.xm11.msky130_fd_pr__nfet_01v8[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xopen.xm11 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xopen.xm11 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
let vds = abs(@m.xopen.xm12.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xopen.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let id = abs(@m.xopen.xm12.msky130_fd_pr__nfet_01v8[id])*1e6
let margin = vds - vdsat
if margin > 0.05
  echo "region xopen.xm12 saturated: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
else
  echo "region xopen.xm12 NOT SATURATED: vds $&vds vdsat $&vdsat margin $&margin id $&id uA"
  let failed_region = failed_region + 1
end
echo "first-stage devices out of saturation: $&failed_region"
let supply_closed = -i(vdd_closed)*1e6
let offset_closed = (v(out_closed) - v(in_closed))*1e6
echo "supply current of xclosed: $&supply_closed uA, output minus input $&offset_closed uV"
let supply_open = -i(vdd_open)*1e6
let offset_open = (v(out_open) - v(in_open))*1e6
echo "supply current of xopen: $&supply_open uA, output minus input $&offset_open uV"
let reset_level = v(ramp_driver)
echo "reset driver: ramp held at $&reset_level V"

* Inject the series voltage probes
alter @vprobe_closed[acmag] = 1
alter @vprobe_open[acmag] = 1
alter @vprobe_driver[acmag] = 1
ac dec 40 1k 2g

* Inject the shunt current probes
alter @vprobe_closed[acmag] = 0
alter @iprobe_closed[acmag] = 1
alter @vprobe_open[acmag] = 0
alter @iprobe_open[acmag] = 1
alter @vprobe_driver[acmag] = 0
alter @iprobe_driver[acmag] = 1
ac dec 40 1k 2g

* Combine the two runs and measure each loop
let tv = -ac1.v(out_closed)/ac1.v(inn_closed)
let ti = -1/ac2.i(vprobe_closed) - 1
let loop_closed = (tv*ti - 1)/(tv + ti + 2)
let loop_db_closed = db(loop_closed)
let loop_phase_closed = 180/pi*cph(loop_closed)
let dc_gain_closed = loop_db_closed[0]
let crossing_closed = -1
meas ac crossing_closed when loop_db_closed=0 fall=1
if crossing_closed > 0
  meas ac phase_closed find loop_phase_closed at=crossing_closed
  let margin_closed = 180 + phase_closed
  let gbw_closed = crossing_closed/1e6
  echo "loop xclosed: dc loop gain $&dc_gain_closed dB"
  echo "phase_margin_deg = $&margin_closed"
  echo "gbw_mhz = $&gbw_closed"
else
  echo "loop xclosed: no unity-gain crossing found, no figure"
  quit 1
end
let tv = -ac1.v(out_open)/ac1.v(inn_open)
let ti = -1/ac2.i(vprobe_open) - 1
let loop_open = (tv*ti - 1)/(tv + ti + 2)
let loop_db_open = db(loop_open)
let loop_phase_open = 180/pi*cph(loop_open)
let dc_gain_open = loop_db_open[0]
let crossing_open = -1
meas ac crossing_open when loop_db_open=0 fall=1
if crossing_open > 0
  meas ac phase_open find loop_phase_open at=crossing_open
  let margin_open = 180 + phase_open
  let gbw_open = crossing_open/1e6
  echo "loop xopen: dc loop gain $&dc_gain_open dB"
  echo "phase_margin_deg = $&margin_open"
  echo "gbw_mhz = $&gbw_open"
else
  echo "loop xopen: no unity-gain crossing found, no figure"
  quit 1
end
let tv = -ac1.v(ramp_driver)/ac1.v(sense_driver)
let ti = -1/ac2.i(vprobe_driver) - 1
let loop_driver = (tv*ti - 1)/(tv + ti + 2)
let loop_db_driver = db(loop_driver)
let loop_phase_driver = 180/pi*cph(loop_driver)
let dc_gain_driver = loop_db_driver[0]
let crossing_driver = -1
meas ac crossing_driver when loop_db_driver=0 fall=1
if crossing_driver > 0
  meas ac phase_driver find loop_phase_driver at=crossing_driver
  let margin_driver = 180 + phase_driver
  let gbw_driver = crossing_driver/1e6
  echo "loop xdriver: dc loop gain $&dc_gain_driver dB"
  echo "phase_margin_deg = $&margin_driver"
  echo "gbw_mhz = $&gbw_driver"
else
  echo "loop xdriver: no unity-gain crossing found, no figure"
  quit 1
end
.endc
.end
