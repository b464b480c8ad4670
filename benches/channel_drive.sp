* Each control X is driven at node X_src.

* CONTROL BUFFERS ON VDDL
Xbuf_bias bias_en bias_en_src vddl 0 sg13g2_buf_2
Xbuf_mirror mirror_en mirror_en_src vddl 0 sg13g2_buf_2
Xbuf_bridge bridge_en bridge_en_src vddl 0 sg13g2_buf_2
Xbuf_top_w top_w top_w_src vddl 0 sg13g2_buf_2
Xbuf_top_r top_r top_r_src vddl 0 sg13g2_buf_2
Xbuf_bot_w bot_w bot_w_src vddl 0 sg13g2_buf_2
Xbuf_bot_r bot_r bot_r_src vddl 0 sg13g2_buf_2
Xbuf_short_w short_w short_w_src vddl 0 sg13g2_buf_2
Xbuf_short_r short_r short_r_src vddl 0 sg13g2_buf_2
Xbuf_code0 code0 code0_src vddl 0 sg13g2_buf_2
Xbuf_code1 code1 code1_src vddl 0 sg13g2_buf_2
Xbuf_code2 code2 code2_src vddl 0 sg13g2_buf_2
Xbuf_code3 code3 code3_src vddl 0 sg13g2_buf_2
Xbuf_code4 code4 code4_src vddl 0 sg13g2_buf_2
Xbuf_code5 code5 code5_src vddl 0 sg13g2_buf_2

* CHANNEL
Xchannel elec_w elec_r iref bias_en mirror_en bridge_en code0 code1 code2 code3 code4 code5
+ top_w top_r bot_w bot_r short_w short_r comp_hit vdda vddl 0 stim_channel

* FLAG LOAD
* one logic input on vddl, after the channel so that its devices keep their mismatch draws
Xload_comp_hit comp_hit_buf comp_hit vddl 0 sg13g2_buf_2
