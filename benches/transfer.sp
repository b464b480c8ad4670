Gorvane transfer bench: whole channel, codes 0 to 63 at 1.0 V headroom, by operating points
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
* one swept source sets the six bit drivers, so each code starts from the last solution
Vcodeset codeset 0 0
Bcode0 code0_src 0 V = {vddl} * (floor(v(codeset) / 1 + 0.01) - 2 * floor(v(codeset) / 2 + 0.01))
Bcode1 code1_src 0 V = {vddl} * (floor(v(codeset) / 2 + 0.01) - 2 * floor(v(codeset) / 4 + 0.01))
Bcode2 code2_src 0 V = {vddl} * (floor(v(codeset) / 4 + 0.01) - 2 * floor(v(codeset) / 8 + 0.01))
Bcode3 code3_src 0 V = {vddl} * (floor(v(codeset) / 8 + 0.01) - 2 * floor(v(codeset) / 16 + 0.01))
Bcode4 code4_src 0 V = {vddl} * (floor(v(codeset) / 16 + 0.01) - 2 * floor(v(codeset) / 32 + 0.01))
Bcode5 code5_src 0 V = {vddl} * (floor(v(codeset) / 32 + 0.01) - 2 * floor(v(codeset) / 64 + 0.01))

* ELECTRODE AT 1.0 V HEADROOM
Vload elec_r elec_w {vdd - 1.0}

.csparam supply_a = {vdd}

.control
dc vcodeset 0 63 1
let code = v(codeset)
let iout = abs(i(vload))

* a bit shifter off its rails marks a failed operating point
let off_rail = 0 * code
let bit = 0
while bit < 6
  let shifted = v(xchannel.xdac.on$&bit)
  let off_rail = off_rail + ((shifted gt 0.1 * supply_a) and (shifted lt 0.9 * supply_a))
  let bit = bit + 1
end
set wr_singlescale
wrdata transfer.txt code iout off_rail
.endc
.end
