Gorvane model ratio bench: channel on the cathodic path, output against a current swept into node A
.include $HEADER
.include $NETLIST

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

.include $ROOT/benches/bench_reference.sp

* CONTROL BUFFERS
* the channel benches' control buffers, which drive the controls here as there. A seed draws other
* values here than in the channel runs, which take the channel from its flat extraction, whose
* devices come in another order.
$BUFFERS

.include $ROOT/benches/model/sink_channel.sp

* CONTROLS
* cathodic path: top_r and bot_w closed, code 0
Vbias bias_en_src 0 {vddl}
Vmirror mirror_en_src 0 {vddl}
Vbridge bridge_en_src 0 {vddl}
Vtop_w top_w_src 0 0
Vtop_r top_r_src 0 {vddl}
Vbot_w bot_w_src 0 {vddl}
Vbot_r bot_r_src 0 0
Vshort_w short_w_src 0 0
Vshort_r short_r_src 0 0
Vcode0 code0_src 0 0
Vcode1 code1_src 0 0
Vcode2 code2_src 0 0
Vcode3 code3_src 0 0
Vcode4 code4_src 0 0
Vcode5 code5_src 0 0

* INPUT AT NODE A
* Setting codes flips the bit shifters, and each such operating point needed gmin stepping at
* about 25 s (tt, extracted core), so the sweep adds the DAC's current at node A instead.
Iin vdda a 0

* ELECTRODE AT 1.0 V HEADROOM
Vload elec_r elec_w {vdd - 1.0}

.control
set num_threads=1
* a sixteenth of the DAC's unit a step, past full scale
dc iin 0 33u 31.25n
wrdata ratio.txt i(vdac) i(vload) v(a) v(xcore.b)
.endc
.end
