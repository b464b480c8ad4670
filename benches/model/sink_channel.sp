* CHANNEL WITH AN AMMETER AT NODE A
* wired as in stim_channel; the DC runs need none of its wire loads
Xmonitor ok okb vddl vdda 0 vddl_monitor
Xbias iref ib_dac ib_mirror ib_amp bias_en ok okb vdda vddl 0 bias_splitter
Xdac dac_out code0 code1 code2 code3 code4 code5 ib_dac bias_en ok okb vdda vddl 0 current_dac
Vdac dac_out a 0
Xcore elec_w elec_r a ib_mirror ib_amp mirror_en bridge_en top_w top_r bot_w bot_r short_w short_r
+ comp_hit ok okb vdda vddl 0 stim_core
Xload_comp_hit comp_hit_buf comp_hit vddl 0 sg13g2_buf_2
