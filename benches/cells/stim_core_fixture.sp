* Supplies, stand-ins for the blocks around stim_core, control buffers and stim_core, shared by
* the stim_core benches. Each control X is driven at node X_src. The deck drives node A.

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* VDDL MONITOR STAND-IN
* settled outputs with vddl present, through about the monitor's output resistance at tt
Vok ok_src 0 {vdd}
Rok ok_src ok 1.5k
Vokb okb_src 0 0
Rokb okb_src okb 1.5k

* SPLITTER STAND-IN
* its two cascoded 2 uA sinks, with their drains and the estimated wire to the core
Iib_mirror ib_mirror 0 2u
Cib_mirror ib_mirror 0 50f
Iib_amp ib_amp 0 2u
Cib_amp ib_amp 0 50f

* DAC OUTPUT CAPACITANCE
* 50 fF of the schematic DAC at code 63 above 1 MHz (it rises to 0.4 pF below 100 kHz through
* the cascode gate line), plus the 50 fF wire estimate between DAC and core
Cdac a 0 100f

* CONTROL BUFFERS ON VDDL
Xbuf_mirror mirror_en mirror_en_src vddl 0 sg13g2_buf_2
Xbuf_bridge bridge_en bridge_en_src vddl 0 sg13g2_buf_2
Xbuf_top_w top_w top_w_src vddl 0 sg13g2_buf_2
Xbuf_top_r top_r top_r_src vddl 0 sg13g2_buf_2
Xbuf_bot_w bot_w bot_w_src vddl 0 sg13g2_buf_2
Xbuf_bot_r bot_r bot_r_src vddl 0 sg13g2_buf_2
Xbuf_short_w short_w short_w_src vddl 0 sg13g2_buf_2
Xbuf_short_r short_r short_r_src vddl 0 sg13g2_buf_2

* CORE
Xcore elec_w elec_r a ib_mirror ib_amp mirror_en bridge_en top_w top_r bot_w bot_r short_w short_r
+ comp_hit ok okb vdda vddl 0 stim_core

* FLAG LOAD
* one logic input on vddl
Xload_comp_hit comp_hit_buf comp_hit vddl 0 sg13g2_buf_2
