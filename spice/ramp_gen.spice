* Ramp generator of aarampcolumn

* Ports: supplies, buffered ramp, unit enables, trim code, reset and offset controls, enable, bias lines.
.subckt ramp_gen vdd vss vramp unit_en0 unit_en1 unit_en2 unit_en3 unit_en4 unit_en5 unit_en6 unit_en7
+ unit_en8 unit_en9 unit_en10 unit_en11 unit_en12 unit_en13 unit_en14 unit_en15
+ trim0 trim1 trim2 swreset swoffset en fast_start vbn vcasn vbp vcasp vbn_ramp vcas_ramp voff

* Unit steering levels
* Make each unit's complementary pair with two inverters: the first drives the dump switch, the second the ramp switch.
Xunit_invert0 unit_en0 vss vss vdd vdd fine_en_b0 sky130_fd_sc_hd__inv_1
Xunit_drive0 fine_en_b0 vss vss vdd vdd fine_en0 sky130_fd_sc_hd__inv_1
Xunit_invert1 unit_en1 vss vss vdd vdd fine_en_b1 sky130_fd_sc_hd__inv_1
Xunit_drive1 fine_en_b1 vss vss vdd vdd fine_en1 sky130_fd_sc_hd__inv_1
Xunit_invert2 unit_en2 vss vss vdd vdd fine_en_b2 sky130_fd_sc_hd__inv_1
Xunit_drive2 fine_en_b2 vss vss vdd vdd fine_en2 sky130_fd_sc_hd__inv_1
Xunit_invert3 unit_en3 vss vss vdd vdd fine_en_b3 sky130_fd_sc_hd__inv_1
Xunit_drive3 fine_en_b3 vss vss vdd vdd fine_en3 sky130_fd_sc_hd__inv_1
Xunit_invert4 unit_en4 vss vss vdd vdd fine_en_b4 sky130_fd_sc_hd__inv_1
Xunit_drive4 fine_en_b4 vss vss vdd vdd fine_en4 sky130_fd_sc_hd__inv_1
Xunit_invert5 unit_en5 vss vss vdd vdd fine_en_b5 sky130_fd_sc_hd__inv_1
Xunit_drive5 fine_en_b5 vss vss vdd vdd fine_en5 sky130_fd_sc_hd__inv_1
Xunit_invert6 unit_en6 vss vss vdd vdd fine_en_b6 sky130_fd_sc_hd__inv_1
Xunit_drive6 fine_en_b6 vss vss vdd vdd fine_en6 sky130_fd_sc_hd__inv_1
Xunit_invert7 unit_en7 vss vss vdd vdd fine_en_b7 sky130_fd_sc_hd__inv_1
Xunit_drive7 fine_en_b7 vss vss vdd vdd fine_en7 sky130_fd_sc_hd__inv_1
Xunit_invert8 unit_en8 vss vss vdd vdd coarse_en_b0 sky130_fd_sc_hd__inv_1
Xunit_drive8 coarse_en_b0 vss vss vdd vdd coarse_en0 sky130_fd_sc_hd__inv_1
Xunit_invert9 unit_en9 vss vss vdd vdd coarse_en_b1 sky130_fd_sc_hd__inv_1
Xunit_drive9 coarse_en_b1 vss vss vdd vdd coarse_en1 sky130_fd_sc_hd__inv_1
Xunit_invert10 unit_en10 vss vss vdd vdd coarse_en_b2 sky130_fd_sc_hd__inv_1
Xunit_drive10 coarse_en_b2 vss vss vdd vdd coarse_en2 sky130_fd_sc_hd__inv_1
Xunit_invert11 unit_en11 vss vss vdd vdd coarse_en_b3 sky130_fd_sc_hd__inv_1
Xunit_drive11 coarse_en_b3 vss vss vdd vdd coarse_en3 sky130_fd_sc_hd__inv_1
Xunit_invert12 unit_en12 vss vss vdd vdd coarse_en_b4 sky130_fd_sc_hd__inv_1
Xunit_drive12 coarse_en_b4 vss vss vdd vdd coarse_en4 sky130_fd_sc_hd__inv_1
Xunit_invert13 unit_en13 vss vss vdd vdd coarse_en_b5 sky130_fd_sc_hd__inv_1
Xunit_drive13 coarse_en_b5 vss vss vdd vdd coarse_en5 sky130_fd_sc_hd__inv_1
Xunit_invert14 unit_en14 vss vss vdd vdd coarse_en_b6 sky130_fd_sc_hd__inv_1
Xunit_drive14 coarse_en_b6 vss vss vdd vdd coarse_en6 sky130_fd_sc_hd__inv_1
Xunit_invert15 unit_en15 vss vss vdd vdd coarse_en_b7 sky130_fd_sc_hd__inv_1
Xunit_drive15 coarse_en_b7 vss vss vdd vdd coarse_en7 sky130_fd_sc_hd__inv_1

* Trim steering levels
* Gate each trim bit with the first coarse enable, so that a segment joins the coarse group only.
Xtrim_gate0 trim0 unit_en8 vss vss vdd vdd trim_en_b0 sky130_fd_sc_hd__nand2_1
Xtrim_drive0 trim_en_b0 vss vss vdd vdd trim_en0 sky130_fd_sc_hd__inv_1
Xtrim_gate1 trim1 unit_en8 vss vss vdd vdd trim_en_b1 sky130_fd_sc_hd__nand2_1
Xtrim_drive1 trim_en_b1 vss vss vdd vdd trim_en1 sky130_fd_sc_hd__inv_1
Xtrim_gate2 trim2 unit_en8 vss vss vdd vdd trim_en_b2 sky130_fd_sc_hd__nand2_1
Xtrim_drive2 trim_en_b2 vss vss vdd vdd trim_en2 sky130_fd_sc_hd__inv_1

* Fixed copy steering levels
* Steer the fixed 0.32 copy with the first fine unit, which is on whenever the ramp runs.
Xfixed_invert unit_en0 vss vss vdd vdd fixed_en_b sky130_fd_sc_hd__inv_1
Xfixed_drive fixed_en_b vss vss vdd vdd fixed_en sky130_fd_sc_hd__inv_1

* Control levels
Xswreset_invert swreset vss vss vdd vdd swreset_b sky130_fd_sc_hd__inv_1
Xswreset_drive swreset_b vss vss vdd vdd swreset_level sky130_fd_sc_hd__inv_1
Xswoffset_invert swoffset vss vss vdd vdd swoffset_b sky130_fd_sc_hd__inv_1
Xswoffset_drive swoffset_b vss vss vdd vdd swoffset_level sky130_fd_sc_hd__inv_1
Xen_invert en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
Xen_drive en_b vss vss vdd vdd en_level sky130_fd_sc_hd__inv_1
Xfast_start_invert fast_start vss vss vdd vdd fast_start_b sky130_fd_sc_hd__inv_1
Xfast_start_drive fast_start_b vss vss vdd vdd fast_start_level sky130_fd_sc_hd__inv_1

* Unit array and ramp capacitor
Xcore vss ramp dump vbn_ramp vcas_ramp fine_en0 fine_en1 fine_en2 fine_en3 fine_en4 fine_en5 fine_en6 fine_en7
+ fine_en_b0 fine_en_b1 fine_en_b2 fine_en_b3 fine_en_b4 fine_en_b5 fine_en_b6 fine_en_b7 coarse_en0 coarse_en1
+ coarse_en2 coarse_en3 coarse_en4 coarse_en5 coarse_en6 coarse_en7 coarse_en_b0 coarse_en_b1 coarse_en_b2 coarse_en_b3
+ coarse_en_b4 coarse_en_b5 coarse_en_b6 coarse_en_b7 fixed_en fixed_en_b trim_en0 trim_en1 trim_en2 trim_en_b0
+ trim_en_b1 trim_en_b2
+ ramp_core

* Reset level, reset driver and switches
Xctrl vdd vss ramp ramp dump voff swreset_level swreset_b swoffset_level swoffset_b en_level en_b fast_start_b
+ fast_start_level vbn vcasn vbp vcasp ramp_ctrl

* Unity-gain buffer
Xbuffer vdd vss ramp vramp vramp vbn vbp vcasn vcasp en_level ramp_buffer

* Wire loads
* ramp from the unit array to the reset switch and the buffer input
Cw_ramp ramp vss 30f
* dump from the unit array to the dump switch
Cw_dump dump vss 20f
* control lines to ramp_ctrl and the buffer
Cw_swreset_level swreset_level vss 5f
Cw_swreset_b swreset_b vss 5f
Cw_swoffset_level swoffset_level vss 5f
Cw_swoffset_b swoffset_b vss 5f
Cw_en_level en_level vss 5f
Cw_en_b en_b vss 5f
Cw_fast_start_b fast_start_b vss 5f
Cw_fast_start_level fast_start_level vss 5f
.ends ramp_gen
