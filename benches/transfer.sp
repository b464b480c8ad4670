Gorvane transfer bench: whole channel, codes 0 to 63 at 1.0 V headroom, in Gray order in one transient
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
* One bit moves at each slot edge. A slot is 1 us, and 1.5, 2 and 4 us after a step of bit 3, 4
* and 5, because after the 128 uA step of bit 5 the output settles with a tail of about 0.7 us. The
* post reads the slots from the bit shifters' edges. A DC sweep of the code needed gmin stepping at
* every point, because each bit flips a cross-coupled level shifter. The sources are written by
* benches/runs/transfer_slots.py.
Vcode0 code0_drive 0 PWL(0 0 1u 0 1.002u {vddl} 3u {vddl} 3.002u 0 5u 0 5.002u {vddl} 7u {vddl} 7.002u 0 9.5u 0 9.502u {vddl}
+ 11.5u {vddl} 11.502u 0 13.5u 0 13.502u {vddl} 15.5u {vddl} 15.502u 0 18.5u 0 18.502u {vddl} 20.5u {vddl} 20.502u 0 22.5u 0 22.502u {vddl}
+ 24.5u {vddl} 24.502u 0 27u 0 27.002u {vddl} 29u {vddl} 29.002u 0 31u 0 31.002u {vddl} 33u {vddl} 33.002u 0 38u 0 38.002u {vddl}
+ 40u {vddl} 40.002u 0 42u 0 42.002u {vddl} 44u {vddl} 44.002u 0 46.5u 0 46.502u {vddl} 48.5u {vddl} 48.502u 0 50.5u 0 50.502u {vddl}
+ 52.5u {vddl} 52.502u 0 55.5u 0 55.502u {vddl} 57.5u {vddl} 57.502u 0 59.5u 0 59.502u {vddl} 61.5u {vddl} 61.502u 0 64u 0 64.002u {vddl}
+ 66u {vddl} 66.002u 0 68u 0 68.002u {vddl} 70u {vddl} 70.002u 0)
Vcode1 code1_drive 0 PWL(0 0 2u 0 2.002u {vddl} 6u {vddl} 6.002u 0 10.5u 0 10.502u {vddl} 14.5u {vddl} 14.502u 0 19.5u 0 19.502u {vddl}
+ 23.5u {vddl} 23.502u 0 28u 0 28.002u {vddl} 32u {vddl} 32.002u 0 39u 0 39.002u {vddl} 43u {vddl} 43.002u 0 47.5u 0 47.502u {vddl}
+ 51.5u {vddl} 51.502u 0 56.5u 0 56.502u {vddl} 60.5u {vddl} 60.502u 0 65u 0 65.002u {vddl} 69u {vddl} 69.002u 0)
Vcode2 code2_drive 0 PWL(0 0 4u 0 4.002u {vddl} 12.5u {vddl} 12.502u 0 21.5u 0 21.502u {vddl} 30u {vddl} 30.002u 0 41u 0 41.002u {vddl}
+ 49.5u {vddl} 49.502u 0 58.5u 0 58.502u {vddl} 67u {vddl} 67.002u 0)
Vcode3 code3_drive 0 PWL(0 0 8u 0 8.002u {vddl} 25.5u {vddl} 25.502u 0 45u 0 45.002u {vddl} 62.5u {vddl} 62.502u 0)
Vcode4 code4_drive 0 PWL(0 0 16.5u 0 16.502u {vddl} 53.5u {vddl} 53.502u 0)
Vcode5 code5_drive 0 PWL(0 0 34u 0 34.002u {vddl})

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
tran 10n 71u 0 50n
write transfer.raw i(vload) v(xchannel.xdac.on0) v(xchannel.xdac.on1) v(xchannel.xdac.on2) v(xchannel.xdac.on3) v(xchannel.xdac.on4) v(xchannel.xdac.on5)
.endc
.end
