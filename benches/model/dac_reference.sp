Gorvane model DAC reference bench: DAC fed 1 uA by the bench, into node A held at 150 mV, each bit group alone and code 0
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
Vbias bias_en_src 0 {vddl}
* the controls of the blocks left out, held low
Vmirror mirror_en_src 0 0
Vbridge bridge_en_src 0 0
Vtop_w top_w_src 0 0
Vtop_r top_r_src 0 0
Vbot_w bot_w_src 0 0
Vbot_r bot_r_src 0 0
Vshort_w short_w_src 0 0
Vshort_r short_r_src 0 0

* BIAS AND DAC
Xmonitor ok okb vddl vdda 0 vddl_monitor
Xbias iref ib_dac ib_mirror ib_amp bias_en ok okb vdda vddl 0 bias_splitter
Xdac out code0 code1 code2 code3 code4 code5 dac_ib bias_en ok okb vdda vddl 0 current_dac
* stand-ins for the mirror's and the amplifier's PMOS inputs
Xmirror_load ib_mirror ib_mirror vdda vdda sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xamp_load ib_amp ib_amp vdda vdda sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The splitter stays in the deck, so the DAC draws the values that it draws in the splitter-fed
* run. Its DAC copy goes to a stand-in placed after every block, which leaves those draws in place.
Xcopy_load ib_dac ib_dac vdda vdda sg13_hv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BENCH REFERENCE FOR THE DAC
* 1 uA out of the DAC's ib pin, fading to zero as the pin nears ground
Bdac_ref dac_ib_ref 0 I = 1u * tanh(v(dac_ib_ref) / 0.2)
Vreference dac_ib dac_ib_ref 0
Cdac_ref dac_ib 0 5p

* CODE LINES
Vcode0 code0_src 0 0
Vcode1 code1_src 0 0
Vcode2 code2_src 0 0
Vcode3 code3_src 0 0
Vcode4 code4_src 0 0
Vcode5 code5_src 0 0

* NODE A
Vnode out 0 0.15
.csparam logic_high = {vddl}

.control
set num_threads=1
op
let dac_zero = i(vnode)
print dac_zero
let reference = i(vreference)
print reference
foreach bit 0 1 2 3 4 5
  alter vcode$bit dc = $&logic_high
  op
  let dac_bit$bit = i(vnode)
  print dac_bit$bit
  alter vcode$bit dc = 0
end
.endc
.end
