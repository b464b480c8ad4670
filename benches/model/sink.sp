Gorvane model sink bench: channel on the cathodic path with an ammeter at node A
.include $HEADER
.include $NETLIST

* SUPPLIES
* vdda is only the input that .noise asks for
Vdda vdda 0 {vdd} ac 1
Vddl vddl 0 {vddl}

.include $ROOT/benches/bench_reference.sp

* CONTROL BUFFERS
* the channel benches' control buffers, which drive the controls here as there. A seed draws other
* values here than in the channel runs, which take the channel from its flat extraction, whose
* devices come in another order.
$BUFFERS

.include $ROOT/benches/model/sink_channel.sp

* CONTROLS
* full scale on the cathodic path: top_r and bot_w closed
Vbias bias_en_src 0 {vddl}
Vmirror mirror_en_src 0 {vddl}
Vbridge bridge_en_src 0 {vddl}
Vtop_w top_w_src 0 0
Vtop_r top_r_src 0 {vddl}
Vbot_w bot_w_src 0 {vddl}
Vbot_r bot_r_src 0 0
Vshort_w short_w_src 0 0
Vshort_r short_r_src 0 0
Vcode0 code0_src 0 {vddl}
Vcode1 code1_src 0 {vddl}
Vcode2 code2_src 0 {vddl}
Vcode3 code3_src 0 {vddl}
Vcode4 code4_src 0 {vddl}
Vcode5 code5_src 0 {vddl}

* ELECTRODE AT 1.0 V HEADROOM
* headroom is vdda less this source; 1 ohm of transresistance gives .noise the load current
Vload elec_r elec_w {vdd - 1.0}
Hsense sense 0 Vload 1
.csparam logic_high = {vddl}
.csparam supply = {vdd}

.control
set num_threads=1

* OUTPUT NOISE AT FULL SCALE
* first, because after the operating points below the noise run's own one did not converge
noise v(sense) vdda dec 10 0.1 10meg 1
setplot noise1
let rhigh = "onoise_n.xdac.$RHIGH.nr1"
wrdata noise.txt onoise_spectrum rhigh

* MIRROR GAIN AT CODES 63, 8 AND 0
op
let dac_63 = i(vdac)
let out_63 = i(vload)
let node_a_63 = v(a)
print dac_63 out_63 node_a_63

* OUTPUT CHARACTERISTIC AT FULL SCALE
dc vload 0 $&supply 0.02
let headroom = supply - v(elec_r) + v(elec_w)
wrdata output.txt headroom i(vload)

foreach bit 0 1 2 4 5
  alter vcode$bit dc = 0
end
op
let dac_8 = i(vdac)
let out_8 = i(vload)
let node_a_8 = v(a)
print dac_8 out_8 node_a_8
alter vcode3 dc = 0
op
let dac_0 = i(vdac)
let out_0 = i(vload)
let node_a_0 = v(a)
print dac_0 out_0 node_a_0

* SHORTING PATH
* sink asleep, both shorting switches closed, 100 mV across the pair
alter vmirror dc = 0
alter vtop_r dc = 0
alter vbot_w dc = 0
alter vshort_w dc = $&logic_high
alter vshort_r dc = $&logic_high
alter vload dc = 0.1
op
let shorting_current = i(vload)
let shorting_voltage = v(elec_r) - v(elec_w)
print shorting_current shorting_voltage
.endc
.end
