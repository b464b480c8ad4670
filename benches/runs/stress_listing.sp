Gorvane stress listing: the channel's expanded netlist, from which the stress decks take their devices
.include $ROOT/benches/channel_fixture.sp
Vddl vddl 0 {vddl}

* STANDBY
* ngspice in batch mode wants an analysis, so the listing comes with the standby operating point
Vhold_bias bias_en_src 0 0
Vhold_mirror mirror_en_src 0 0
Vhold_bridge bridge_en_src 0 0
Vhold_top_w top_w_src 0 0
Vhold_top_r top_r_src 0 0
Vhold_bot_w bot_w_src 0 0
Vhold_bot_r bot_r_src 0 0
Vhold_short_w short_w_src 0 0
Vhold_short_r short_r_src 0 0
Vhold_code0 code0_src 0 0
Vhold_code1 code1_src 0 0
Vhold_code2 code2_src 0 0
Vhold_code3 code3_src 0 0
Vhold_code4 code4_src 0 0
Vhold_code5 code5_src 0 0
Rload elec_w elec_r 5k

.control
listing e > listing.txt
op
.endc
.end
