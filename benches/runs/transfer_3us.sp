Gorvane transfer reference: the transfer bench at 3 us a code, written from it by benches/runs/transfer_slots.py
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

* CODE IN GRAY ORDER
* One bit moves at each slot edge, 3 us a slot.
Vcode0 code0_drive 0 PWL(0 0 3u 0 3.002u {vddl} 9u {vddl} 9.002u 0 15u 0 15.002u {vddl} 21u {vddl} 21.002u 0 27u 0 27.002u {vddl}
+ 33u {vddl} 33.002u 0 39u 0 39.002u {vddl} 45u {vddl} 45.002u 0 51u 0 51.002u {vddl} 57u {vddl} 57.002u 0 63u 0 63.002u {vddl}
+ 69u {vddl} 69.002u 0 75u 0 75.002u {vddl} 81u {vddl} 81.002u 0 87u 0 87.002u {vddl} 93u {vddl} 93.002u 0 99u 0 99.002u {vddl}
+ 105u {vddl} 105.002u 0 111u 0 111.002u {vddl} 117u {vddl} 117.002u 0 123u 0 123.002u {vddl} 129u {vddl} 129.002u 0 135u 0 135.002u {vddl}
+ 141u {vddl} 141.002u 0 147u 0 147.002u {vddl} 153u {vddl} 153.002u 0 159u 0 159.002u {vddl} 165u {vddl} 165.002u 0 171u 0 171.002u {vddl}
+ 177u {vddl} 177.002u 0 183u 0 183.002u {vddl} 189u {vddl} 189.002u 0)
Vcode1 code1_drive 0 PWL(0 0 6u 0 6.002u {vddl} 18u {vddl} 18.002u 0 30u 0 30.002u {vddl} 42u {vddl} 42.002u 0 54u 0 54.002u {vddl}
+ 66u {vddl} 66.002u 0 78u 0 78.002u {vddl} 90u {vddl} 90.002u 0 102u 0 102.002u {vddl} 114u {vddl} 114.002u 0 126u 0 126.002u {vddl}
+ 138u {vddl} 138.002u 0 150u 0 150.002u {vddl} 162u {vddl} 162.002u 0 174u 0 174.002u {vddl} 186u {vddl} 186.002u 0)
Vcode2 code2_drive 0 PWL(0 0 12u 0 12.002u {vddl} 36u {vddl} 36.002u 0 60u 0 60.002u {vddl} 84u {vddl} 84.002u 0 108u 0 108.002u {vddl}
+ 132u {vddl} 132.002u 0 156u 0 156.002u {vddl} 180u {vddl} 180.002u 0)
Vcode3 code3_drive 0 PWL(0 0 24u 0 24.002u {vddl} 72u {vddl} 72.002u 0 120u 0 120.002u {vddl} 168u {vddl} 168.002u 0)
Vcode4 code4_drive 0 PWL(0 0 48u 0 48.002u {vddl} 144u {vddl} 144.002u 0)
Vcode5 code5_drive 0 PWL(0 0 96u 0 96.002u {vddl})

* SOURCE IMPEDANCE OF THE CODE LINES
Rcode0 code0_drive code0_src 1k
Rcode1 code1_drive code1_src 1k
Rcode2 code2_drive code2_src 1k
Rcode3 code3_drive code3_src 1k
Rcode4 code4_drive code4_src 1k
Rcode5 code5_drive code5_src 1k
Ccode0 code0_src 0 20f
Ccode1 code1_src 0 20f
Ccode2 code2_src 0 20f
Ccode3 code3_src 0 20f
Ccode4 code4_src 0 20f
Ccode5 code5_src 0 20f

* ELECTRODE AT 1.0 V HEADROOM
Vload elec_r elec_w {vdd - 1.0}

* Gear integration stopped some mismatch samples with "timestep too small" a fraction of a
* nanosecond into a code edge, at the input of a control buffer; trapezoidal gets through.
.options method=trap

.control
save i(vload) v(xchannel.xdac.on0) v(xchannel.xdac.on1) v(xchannel.xdac.on2) v(xchannel.xdac.on3) v(xchannel.xdac.on4) v(xchannel.xdac.on5)
tran 10n 192u 0 50n
write transfer.raw i(vload) v(xchannel.xdac.on0) v(xchannel.xdac.on1) v(xchannel.xdac.on2) v(xchannel.xdac.on3) v(xchannel.xdac.on4) v(xchannel.xdac.on5)
.endc
.end
