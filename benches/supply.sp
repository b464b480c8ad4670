Gorvane supply bench: standby, a full-scale phase, then standby with vddl at 0 V
.include $ROOT/benches/channel_fixture.sp

* LOGIC SUPPLY, DROPPED AFTER THE PHASE
Vddl vddl 0 PWL(0 {vddl} 105u {vddl} 106u 0)

* CONTROLS
* bias up at 20 us, cathodic phase at full scale from 55 to 100 us
.param on = {vddl}
Vbias bias_en_src 0 PWL(0 0 20u 0 20.01u {on} 100u {on} 100.01u 0)
Vbridge bridge_en_src 0 PWL(0 0 20u 0 20.01u {on} 100u {on} 100.01u 0)
Vmirror mirror_en_src 0 PWL(0 0 55u 0 55.01u {on} 100u {on} 100.01u 0)
Vtop_r top_r_src 0 PWL(0 0 55u 0 55.01u {on} 100u {on} 100.01u 0)
Vbot_w bot_w_src 0 PWL(0 0 55u 0 55.01u {on} 100u {on} 100.01u 0)
Vcode0 code0_src 0 PWL(0 0 55u 0 55.01u {on} 100u {on} 100.01u 0)
Vcode1 code1_src 0 PWL(0 0 55u 0 55.01u {on} 100u {on} 100.01u 0)
Vcode2 code2_src 0 PWL(0 0 55u 0 55.01u {on} 100u {on} 100.01u 0)
Vcode3 code3_src 0 PWL(0 0 55u 0 55.01u {on} 100u {on} 100.01u 0)
Vcode4 code4_src 0 PWL(0 0 55u 0 55.01u {on} 100u {on} 100.01u 0)
Vcode5 code5_src 0 PWL(0 0 55u 0 55.01u {on} 100u {on} 100.01u 0)
Vtop_w top_w_src 0 0
Vbot_r bot_r_src 0 0
Vshort_w short_w_src 0 0
Vshort_r short_r_src 0 0

* ELECTRODE LOAD
Vload elec_w load_w 0
Rload load_w double_layer 5k
Cload double_layer elec_r 100n

* With the extracted core, gear integration stopped at tt 0.3 us after the phase starts with
* "timestep too small". Damped trapezoidal gets through; plain trapezoidal rings on ammeters.
* xmu=0.3 stalled on iref once the splitter's sinks were enlarged and the vddl monitor
* redesigned, and xmu=0.1 stalled at tt at the phase edge with both in; 0.2 and 0.05 ran every
* corner with the same figures.
.options method=trap xmu=0.2

* KLU runs this deck faster than Sparse, with the same figures
.options klu

.control
tran 20n 140u 0 50n
meas tran standby_supply avg i(vdda) from=15u to=20u
meas tran standby_logic avg i(vddl) from=15u to=20u
meas tran phase_supply avg i(vdda) from=85u to=95u
meas tran phase_load avg i(vload) from=85u to=95u
meas tran dark_supply avg i(vdda) from=130u to=140u
let standby_na = abs(standby_supply) * 1e9
let logic_leakage_na = abs(standby_logic) * 1e9
let overhead_ua = (abs(phase_supply) - abs(phase_load)) * 1e6
let dark_standby_na = abs(dark_supply) * 1e9
let delivered_ua = abs(phase_load) * 1e6
echo "standby_na = $&standby_na"
echo "standby_na = $&dark_standby_na"
echo "logic_leakage_na = $&logic_leakage_na"
echo "overhead_ua = $&overhead_ua"
echo "delivered_ua = $&delivered_ua"
.endc
.end
