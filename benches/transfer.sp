Gorvane transfer bench: whole channel, codes 0 to 63 at 1.0 V headroom, 0.6 us a code in a transient
.include $ROOT/benches/channel_fixture.sp
Vddl vddl 0 {vddl}

* CONTROLS
* cathodic path: top_r and bot_w closed
Vbias bias_en_src 0 {vddl}
Vmirror mirror_en_src 0 {vddl}
Vbridge bridge_en_src 0 {vddl}
Vtop_w top_w_src 0 0
Vtop_r top_r_src 0 {vddl}
Vbot_w bot_w_src 0 {vddl}
Vbot_r bot_r_src 0 0
Vshort_w short_w_src 0 0
Vshort_r short_r_src 0 0

* CODE
* a binary count, 0.6 us a code after 20 us of bias settling; bit n toggles every 2^n codes
.param settle = 20u
.param dwell = 0.6u
.param edge = 40n
Vcode0 code0_src 0 PULSE(0 {vddl} {settle + dwell} {edge} {edge} {dwell - edge} {2 * dwell})
Vcode1 code1_src 0 PULSE(0 {vddl} {settle + 2 * dwell} {edge} {edge} {2 * dwell - edge} {4 * dwell})
Vcode2 code2_src 0 PULSE(0 {vddl} {settle + 4 * dwell} {edge} {edge} {4 * dwell - edge} {8 * dwell})
Vcode3 code3_src 0 PULSE(0 {vddl} {settle + 8 * dwell} {edge} {edge} {8 * dwell - edge} {16 * dwell})
Vcode4 code4_src 0 PULSE(0 {vddl} {settle + 16 * dwell} {edge} {edge} {16 * dwell - edge} {32 * dwell})
Vcode5 code5_src 0 PULSE(0 {vddl} {settle + 32 * dwell} {edge} {edge} {32 * dwell - edge} {64 * dwell})

* ELECTRODE AT 1.0 V HEADROOM
Vload elec_r elec_w {vdd - 1.0}

.csparam stop = {settle + 64 * dwell - edge}

.control
save i(vload) v(vdda) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
save v(xchannel.xdac.on0) v(xchannel.xdac.on1) v(xchannel.xdac.on2) v(xchannel.xdac.on3) v(xchannel.xdac.on4) v(xchannel.xdac.on5)
tran 20n $&stop 0 100n
write transfer.raw
.endc
.end
