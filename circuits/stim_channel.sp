.subckt stim_channel elec_w elec_r iref bias_en mirror_en bridge_en
+ code0 code1 code2 code3 code4 code5 top_w top_r bot_w bot_r short_w short_r comp_hit vdda vddl vss

* SUPPLY WATCH
Xmonitor ok okb vddl vdda vss vddl_monitor

* BIAS AND DAC
Xbias iref ib_dac ib_mirror ib_amp bias_en ok okb vdda vddl vss bias_splitter
Xdac a code0 code1 code2 code3 code4 code5 ib_dac bias_en ok okb vdda vddl vss current_dac

* CORE
Xcore elec_w elec_r a ib_mirror ib_amp mirror_en bridge_en top_w top_r bot_w bot_r short_w short_r
+ comp_hit ok okb vdda vddl vss stim_core

.ends stim_channel
