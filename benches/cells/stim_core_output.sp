stim_core output characteristic: code 63 from a DAC stand-in, headroom swept 0 to 1.6 V
.include $ROOT/benches/cells/stim_core_fixture.sp

* CONTROLS
* full scale on the cathodic path: top_r and bot_w closed
Vmirror mirror_en_src 0 {vddl}
Vbridge bridge_en_src 0 {vddl}
Vtop_w top_w_src 0 0
Vtop_r top_r_src 0 {vddl}
Vbot_w bot_w_src 0 {vddl}
Vbot_r bot_r_src 0 0
Vshort_w short_w_src 0 0
Vshort_r short_r_src 0 0

* DAC STAND-IN
Idac vdda a 31.5u

* ELECTRODE VOLTAGE
* headroom is vdda less this source
Vload elec_r elec_w dc {vdd - 1.0} ac 1
.csparam supply_a = {vdd}

.control
* OUTPUT CHARACTERISTIC
let lowest = supply_a - 1.6
dc vload $&lowest $&supply_a 0.005
let headroom = v(vdda) - v(elec_r) + v(elec_w)
write core.raw headroom i(vload) v(comp_hit) v(vddl)

* SMALL-SIGNAL OUTPUT ADMITTANCE, 0.6 TO 1.5 V
set appendwrite
set wr_singlescale
shell rm -f core_ac.txt
foreach head 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  let setting = supply_a - $head
  alter vload dc = $&setting
  ac lin 1 1 1
  let point = $head
  let admittance = abs(i(vload))
  wrdata core_ac.txt point admittance
end
.endc
.end
