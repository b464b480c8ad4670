Gorvane model asymmetric bench: whole channel from the bias already up, anodic first, code 63 for 25 us, then code 25 for 63 us
.include $HEADER
.include $NETLIST
.include $ROOT/benches/channel_drive.sp

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

.include $ROOT/benches/bench_reference.sp

* CONTROLS
* WAKE_C bypass through elec_r (top_r and bot_r) at 1 us, first phase (top_w and bot_r) at
* 6 us, WAKE_A on the other bypass (top_w and bot_w) at 31 us with the bits at code 25, second
* phase (top_r and bot_w) at 36 us, everything off at 99 us
.param on = {vddl}
.param wake = 1u
.param first = 6u
.param change = 31u
.param second = 36u
.param stop = 99u
* 20 ns source edges: with 10 ns, as in the phase deck, slow_hot stopped at the wake edge with
* "timestep too small" on the bias_en buffer once the compliance monitor was in the channel
.param edge = 20n
Vbias bias_en_src 0 {on}
Vbridge bridge_en_src 0 {on}
Vmirror mirror_en_src 0 PWL(0 0 {wake} 0 {wake + edge} {on} {stop} {on} {stop + edge} 0)
Vtop_w top_w_src 0 PWL(0 0 {first} 0 {first + edge} {on} {second} {on} {second + edge} 0)
Vtop_r top_r_src 0 PWL(0 0 {wake} 0 {wake + edge} {on} {first} {on} {first + edge} 0
+ {second} 0 {second + edge} {on} {stop} {on} {stop + edge} 0)
Vbot_w bot_w_src 0 PWL(0 0 {change} 0 {change + edge} {on} {stop} {on} {stop + edge} 0)
Vbot_r bot_r_src 0 PWL(0 0 {wake} 0 {wake + edge} {on} {change} {on} {change + edge} 0)
Vshort_w short_w_src 0 0
Vshort_r short_r_src 0 0

* CODE 63, THEN 25
Vcode0 code0_src 0 PWL(0 0 {wake} 0 {wake + edge} {on} {stop} {on} {stop + edge} 0)
Vcode1 code1_src 0 PWL(0 0 {wake} 0 {wake + edge} {on} {change} {on} {change + edge} 0)
Vcode2 code2_src 0 PWL(0 0 {wake} 0 {wake + edge} {on} {change} {on} {change + edge} 0)
Vcode3 code3_src 0 PWL(0 0 {wake} 0 {wake + edge} {on} {stop} {on} {stop + edge} 0)
Vcode4 code4_src 0 PWL(0 0 {wake} 0 {wake + edge} {on} {stop} {on} {stop + edge} 0)
Vcode5 code5_src 0 PWL(0 0 {wake} 0 {wake + edge} {on} {change} {on} {change + edge} 0)

* ELECTRODE LOAD
Vload elec_w load_w 0
Rload load_w double_layer 5k
Cload double_layer elec_r 100n
* Gear integration, the header's, stopped slow_cold at the second phase's edge with "timestep
* too small" on the bias_en buffer, and so did 40 ns edges and 20 ns steps; damped trapezoidal
* integration gets through.
.options method=trap xmu=0.2
.ic v(elec_w)=0 v(load_w)=0 v(double_layer)=0 v(elec_r)=0

.control
set num_threads=1
save i(vload) v(top_w) v(top_r) v(bot_w) v(bot_r)
tran 20n 101u 0 50n
write asym.raw i(vload) v(top_w) v(top_r) v(bot_w) v(bot_r)
.endc
.end
