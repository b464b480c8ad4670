Gorvane bridge reverse current: either electrode held above vdda with the bridge enabled and every switch off

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* CONTROLS FROM VDDL BUFFERS
Vhigh control_high 0 {vddl}
Vlow control_low 0 0
Xbuf_en en control_high vddl 0 sg13g2_buf_2
Xbuf_top_w top_w control_low vddl 0 sg13g2_buf_2
Xbuf_top_r top_r control_low vddl 0 sg13g2_buf_2
Xbuf_bot_w bot_w control_low vddl 0 sg13g2_buf_2
Xbuf_bot_r bot_r control_low vddl 0 sg13g2_buf_2
Xbuf_short_w short_w control_low vddl 0 sg13g2_buf_2
Xbuf_short_r short_r control_low vddl 0 sg13g2_buf_2

* DEVICE UNDER TEST
Xmonitor ok okb vddl vdda 0 vddl_monitor
Xbridge elec_w elec_r sink top_w top_r bot_w bot_r short_w short_r en ok okb vdda vddl 0 h_bridge

* SINK AT THE OUTPUT CASCODE DRAIN LEVEL
Vsink sink 0 0.3

* ELECTRODE LOAD
Rload elec_w double_layer 5k
Cload double_layer elec_r 100n

* ELECTRODE SOURCES
* Each source reaches its electrode through 1 TOhm until its own sweep, so the other electrode
* floats as the far one does in a phase.
Vabove_w above_w 0 {vdd}
Vabove_r above_r 0 {vdd}
Rabove_w above_w elec_w 1e12
Rabove_r above_r elec_r 1e12

.control
op
let bottom = v(vdda)
let top = v(vdda) + 0.6
set bottom = "$&bottom"
set top = "$&top"

alter rabove_w = 1
dc vabove_w $bottom $top 1m
let excess = v(elec_w) - v(vdda)
let reverse = -i(vabove_w)
wrdata reverse_w.txt excess reverse

alter rabove_w = 1e12
alter rabove_r = 1
dc vabove_r $bottom $top 1m
let excess = v(elec_r) - v(vdda)
let reverse = -i(vabove_r)
wrdata reverse_r.txt excess reverse
.endc
.end
