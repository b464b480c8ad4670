Gorvane model phase bench: whole channel from the bias already up through one wake and one cathodic phase
.include $HEADER
.include $NETLIST
.include $ROOT/benches/channel_drive.sp

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

.include $ROOT/benches/bench_reference.sp

* CODE
.param code = $CODE
.param bit0 = {floor(code / 1) - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit5 = {floor(code / 32) - 2 * floor(code / 64)}

* CONTROLS
* bias up from the start, WAKE_C bypass (top_w and bot_w) at 1 us, cathodic phase (top_r and
* bot_w) at 6 us, everything off at 56 us
.param on = {vddl}
.param wake = 1u
.param phase = 6u
.param stop = 56u
* Source edges of 1 ns stopped gear and trapezoidal runs alike with "timestep too small" at
* the wake edge, reported on a control buffer, at tt and fast_hot. The buffers still give the
* channel's pins their own sharp edges from 10 ns at their inputs.
.param edge = 10n
Vbias bias_en_src 0 {on}
Vbridge bridge_en_src 0 {on}
Vmirror mirror_en_src 0 PWL(0 0 {wake} 0 {wake + edge} {on} {stop} {on} {stop + edge} 0)
Vtop_w top_w_src 0 PWL(0 0 {wake} 0 {wake + edge} {on} {phase} {on} {phase + edge} 0)
Vtop_r top_r_src 0 PWL(0 0 {phase} 0 {phase + edge} {on} {stop} {on} {stop + edge} 0)
Vbot_w bot_w_src 0 PWL(0 0 {wake} 0 {wake + edge} {on} {stop} {on} {stop + edge} 0)
Vbot_r bot_r_src 0 0
Vshort_w short_w_src 0 0
Vshort_r short_r_src 0 0
Vcode0 code0_src 0 PWL(0 0 {wake} 0 {wake + edge} {on * bit0} {stop} {on * bit0} {stop + edge} 0)
Vcode1 code1_src 0 PWL(0 0 {wake} 0 {wake + edge} {on * bit1} {stop} {on * bit1} {stop + edge} 0)
Vcode2 code2_src 0 PWL(0 0 {wake} 0 {wake + edge} {on * bit2} {stop} {on * bit2} {stop + edge} 0)
Vcode3 code3_src 0 PWL(0 0 {wake} 0 {wake + edge} {on * bit3} {stop} {on * bit3} {stop + edge} 0)
Vcode4 code4_src 0 PWL(0 0 {wake} 0 {wake + edge} {on * bit4} {stop} {on * bit4} {stop + edge} 0)
Vcode5 code5_src 0 PWL(0 0 {wake} 0 {wake + edge} {on * bit5} {stop} {on * bit5} {stop + edge} 0)

* ELECTRODE LOAD
* discharged at the start, as IDLE leaves it
Vload elec_w load_w 0
Rload load_w double_layer 5k
Cload double_layer elec_r 100n
.ic v(elec_w)=0 v(load_w)=0 v(double_layer)=0 v(elec_r)=0

* KLU runs this deck faster than Sparse, with the same figures
.options klu

.control
set num_threads=1
save i(vload) v(top_r) v(bot_w)
tran 20n 58u 0 50n
write phase.raw i(vload) v(top_r) v(bot_w)
.endc
.end
