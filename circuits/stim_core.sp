.subckt stim_core elec_w elec_r a ib_mirror ib_amp mirror_en bridge_en
+ top_w top_r bot_w bot_r short_w short_r comp_hit ok okb vdda vddl vss

* SINK
* fb and gate join here and close the input loop
* B drives the inverting input, because M4 follows its gate onto B
Xmirror a b sink gate gate m4g ib_mirror mirror_en ok okb vdda vddl vss output_mirror
Xamp a b m4g ib_amp mirror_en ok okb vdda vddl vss boost_amp

* BRIDGE
Xbridge elec_w elec_r sink top_w top_r bot_w bot_r short_w short_r bridge_en ok okb vdda vddl vss h_bridge

* COMPLIANCE FLAG
Xcompliance m4g mirror_en comp_hit ok okb vdda vddl vss compliance_monitor
.ends stim_core
