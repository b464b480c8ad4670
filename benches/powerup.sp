Gorvane power-up bench: either supply ramps first, controls held as in reset
.include $ROOT/benches/channel_fixture.sp
Vddl vddl 0 {vddl}

* CONTROLS HELD AS IN RESET
* STANDBY: every enable, switch and bit low
Vhold_bias bias_en_src 0 0
Vhold_mirror mirror_en_src 0 0
Vhold_bridge bridge_en_src 0 0
Vhold_top_w top_w_src 0 0
Vhold_top_r top_r_src 0 0
Vhold_bot_w bot_w_src 0 0
Vhold_bot_r bot_r_src 0 0
Vhold_short_w short_w_src 0 0
Vhold_short_r short_r_src 0 0
Vhold_code0 code0_src 0 0
Vhold_code1 code1_src 0 0
Vhold_code2 code2_src 0 0
Vhold_code3 code3_src 0 0
Vhold_code4 code4_src 0 0
Vhold_code5 code5_src 0 0

* ELECTRODE LOAD
Vload elec_w load_w 0
Rload load_w double_layer 5k
Cload double_layer elec_r 100n

* KLU runs this deck faster than Sparse, with the same figures
.options klu

.control
save i(vload) v(vdda) v(vddl) v(elec_w) v(elec_r)
let analog = @vdda[dc]
let logic = @vddl[dc]

* EITHER SUPPLY FIRST
* each ramps in 10 us, and each run ends 20 us after its last ramp
* order 1 ramps vdda first, order 2 vddl first
foreach order 1 2
  reset
  alter @vdda[dc] = 0
  alter @vddl[dc] = 0
  if $order = 1
    alter @vdda[pwl] = [ 0 0 1u 0 11u $&analog ]
    alter @vddl[pwl] = [ 0 0 21u 0 31u $&logic ]
  else
    alter @vddl[pwl] = [ 0 0 1u 0 11u $&logic ]
    alter @vdda[pwl] = [ 0 0 21u 0 31u $&analog ]
  end
  * 10 ns steps: with 50 ns the solver stalled on iref as vddl came up after vdda at slow_cold
  tran 20n 51u 0 10n

  * figures printed only once both supplies have reached their values and every measure has its point
  let analog_end = -1
  let logic_end = -1
  let charge = 1
  let swing = -1
  meas tran analog_end find v(vdda) at=51u
  meas tran logic_end find v(vddl) at=51u
  meas tran charge integ i(vload) from=0 to=51u
  let across = abs(v(elec_w) - v(elec_r))
  meas tran swing max across from=0 to=51u
  if abs(analog_end - analog) < 0.01*analog & abs(logic_end - logic) < 0.01*logic & abs(charge) < 1 & swing >= 0
    let load_charge_pc = abs(charge)*1e12
    let load_swing_mv = swing*1e3
    echo "load_charge_pc = $&load_charge_pc"
    echo "load_swing_mv = $&load_swing_mv"
  else
    echo "order $order: supplies not reached or no charge measured"
  end
end
.endc
.end
