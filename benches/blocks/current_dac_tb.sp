current DAC testbench

* SUPPLIES
vsupply vdda 0 {vdd}
vdac_meter vdda vdda_dac 0
vlogic vddl 0 {vddl}

* BENCH REFERENCE, 1 UA WITH FINITE COMPLIANCE
* its current falls to zero as the pin reaches vdda, and 0.2 pF stands for its output
bref vdda iref i = 1u*tanh((v(vdda)-v(iref))/0.2)
cref iref 0 0.2p

* LOGIC INPUTS THROUGH 1 KOHM, 10 NS EDGES
* bias up at 5 us with code 63 waiting, then each bit alone, then all bits toggle with the bias held
vbias bias_src 0 pwl(0 0 5u 0 5.01u {vddl} 73u {vddl} 73.01u 0)
rbias bias_src bias_en 1k
vcode0 code0_src 0 pwl(0 0 4u 0 4.01u {vddl} 51u {vddl} 51.01u 0 63u 0 63.01u {vddl} 69u {vddl} 69.01u 0)
vcode1 code1_src 0 pwl(0 0 4u 0 4.01u {vddl} 49u {vddl} 49.01u 0 51u 0 51.01u {vddl} 53u {vddl} 53.01u 0 63u 0 63.01u {vddl} 69u {vddl} 69.01u 0)
vcode2 code2_src 0 pwl(0 0 4u 0 4.01u {vddl} 49u {vddl} 49.01u 0 53u 0 53.01u {vddl} 55u {vddl} 55.01u 0 63u 0 63.01u {vddl} 69u {vddl} 69.01u 0)
vcode3 code3_src 0 pwl(0 0 4u 0 4.01u {vddl} 49u {vddl} 49.01u 0 55u 0 55.01u {vddl} 57u {vddl} 57.01u 0 63u 0 63.01u {vddl} 69u {vddl} 69.01u 0)
vcode4 code4_src 0 pwl(0 0 4u 0 4.01u {vddl} 49u {vddl} 49.01u 0 57u 0 57.01u {vddl} 59u {vddl} 59.01u 0 63u 0 63.01u {vddl} 69u {vddl} 69.01u 0)
vcode5 code5_src 0 pwl(0 0 4u 0 4.01u {vddl} 49u {vddl} 49.01u 0 59u 0 59.01u {vddl} 61u {vddl} 61.01u 0 63u 0 63.01u {vddl} 69u {vddl} 69.01u 0)
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
rcode4 code4_src code4 1k
rcode5 code5_src code5 1k

* BIAS CHAIN
xmonitor ok okb vddl vdda 0 vddl_monitor
xsplitter iref ib_dac ib_mirror ib_amp bias_en ok okb vdda vddl 0 bias_splitter
vib_meter ib ib_dac 0
xmirrorload ib_mirror ib_mirror vdda vdda sg13_hv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xampload ib_amp ib_amp vdda vdda sg13_hv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DEVICE UNDER TEST
xdac out code0 code1 code2 code3 code4 code5 ib bias_en ok okb vdda_dac vddl 0 current_dac

* NODE A
* the mirror holds node A near 150 mV through about 1 kOhm, and the bench steps it to 0.1 and 0.3 V at full scale
vnode node 0 pwl(0 0.15 45u 0.15 45.1u 0.1 47u 0.1 47.1u 0.3 49u 0.3 49.1u 0.15)
rnode out node 1k
cnode out 0 0.45p

.control
set num_threads=1
save v(out) i(vnode) i(vdac_meter) i(vib_meter) v(xdac.gate) v(ib) v(iref) v(vdda)
tran 5n 80u 0 20n

let iout = i(vnode)
let idac = i(vdac_meter)
let vgate = v(xdac.gate)
let missing = 0

* STANDBY, BEFORE AND AFTER THE BIAS
let m_standby_first = -1
meas tran m_standby_first avg idac from=2u to=3.9u
let m_standby_last = -1
meas tran m_standby_last avg idac from=78u to=80u
if m_standby_first = -1
  let missing = missing + 1
end
if m_standby_last = -1
  let missing = missing + 1
end
let standby_na = 1e9*m_standby_first
if m_standby_last > m_standby_first
  let standby_na = 1e9*m_standby_last
end

* FULL SCALE AND ITS SETTLING FROM BIAS ENABLE
let m_full = -1
meas tran m_full avg iout from=43u to=45u
let m_ib = -1
meas tran m_ib avg i(vib_meter) from=43u to=45u
let m_low = -1
meas tran m_low avg iout from=46u to=47u
let m_high = -1
meas tran m_high avg iout from=48u to=49u
let m_gate = -1
meas tran m_gate avg vgate from=43u to=45u
foreach name m_full m_ib m_low m_high m_gate
  if $name = -1
    let missing = missing + 1
  end
end
let band = abs(iout - m_full)/m_full
let m_settle = -1
meas tran m_settle when band=1e-3 cross=last from=5.1u to=45u
if m_settle = -1
  let missing = missing + 1
end
let gate_settle_us = 1e6*(m_settle - 5u)
let full_scale_ua = 1e6*m_full
let ib_ua = 1e6*m_ib
let out_01_ua = 1e6*m_low
let out_03_ua = 1e6*m_high
let out_swing_pct = 100*(m_low - m_high)/m_full

* EACH BIT ALONE, THEN CODE 0
compose stops values 51u 53u 55u 57u 59u 61u 63u
let groups = vector(7)
let index = 0
while index < 7
  let start = stops[index] - 1u
  let stop = stops[index]
  let m_group = -1
  meas tran m_group avg iout from=$&start to=$&stop
  if m_group = -1
    let missing = missing + 1
  end
  let groups[index] = m_group
  let index = index + 1
end
let code_zero_na = 1e9*groups[6]
let bit0_ua = 1e6*(groups[0] - groups[6])
let bit1_ua = 1e6*(groups[1] - groups[6])
let bit2_ua = 1e6*(groups[2] - groups[6])
let bit3_ua = 1e6*(groups[3] - groups[6])
let bit4_ua = 1e6*(groups[4] - groups[6])
let bit5_ua = 1e6*(groups[5] - groups[6])

* ENDPOINT INL AND DNL FROM THE SIX GROUPS
let total = bit0_ua + bit1_ua + bit2_ua + bit3_ua + bit4_ua + bit5_ua
let lsb_ua = total/63
let unit_error_pct = 100*(bit0_ua/lsb_ua - 1)
let inl_lsb = 0
let dnl_lsb = 0
let previous = 0
let code = 1
while code < 64
  let level = bit0_ua*(floor(code) - 2*floor(code/2)) + bit1_ua*(floor(code/2) - 2*floor(code/4))
  let level = level + bit2_ua*(floor(code/4) - 2*floor(code/8)) + bit3_ua*(floor(code/8) - 2*floor(code/16))
  let level = level + bit4_ua*(floor(code/16) - 2*floor(code/32)) + bit5_ua*floor(code/32)
  if abs(level/lsb_ua - code) > inl_lsb
    let inl_lsb = abs(level/lsb_ua - code)
  end
  if abs((level - previous)/lsb_ua - 1) > dnl_lsb
    let dnl_lsb = abs((level - previous)/lsb_ua - 1)
  end
  let previous = level
  let code = code + 1
end

* GATE LINE WHILE ALL BITS TOGGLE
* code 0 to 63 at 63 us and back at 69 us, bias held
let m_gate_rest = -1
meas tran m_gate_rest avg vgate from=62u to=63u
let m_gate_top = -1
meas tran m_gate_top max vgate from=63u to=73u
let m_gate_bottom = -1
meas tran m_gate_bottom min vgate from=63u to=73u
let m_step_early = -1
meas tran m_step_early avg iout from=63.4u to=63.6u
let m_step_late = -1
meas tran m_step_late avg iout from=68u to=69u
foreach name m_gate_rest m_gate_top m_gate_bottom m_step_early m_step_late
  if $name = -1
    let missing = missing + 1
  end
end
let gate_move_mv = 1e3*(m_gate_top - m_gate_rest)
if m_gate_rest - m_gate_bottom > m_gate_top - m_gate_rest
  let gate_move_mv = 1e3*(m_gate_rest - m_gate_bottom)
end
let step_error_pct = 100*abs(m_step_early - m_step_late)/m_step_late
let gate_v = m_gate

echo "bit0_ua = $&bit0_ua"
echo "bit1_ua = $&bit1_ua"
echo "bit2_ua = $&bit2_ua"
echo "bit3_ua = $&bit3_ua"
echo "bit4_ua = $&bit4_ua"
echo "bit5_ua = $&bit5_ua"
echo "code_zero_na = $&code_zero_na"
echo "full_scale_ua = $&full_scale_ua"
echo "ib_ua = $&ib_ua"
echo "out_01_ua = $&out_01_ua"
echo "out_03_ua = $&out_03_ua"
echo "out_swing_pct = $&out_swing_pct"
echo "unit_error_pct = $&unit_error_pct"
echo "dac_inl_lsb = $&inl_lsb"
echo "dac_dnl_lsb = $&dnl_lsb"
echo "gate_v = $&gate_v"
echo "gate_settle_us = $&gate_settle_us"
echo "gate_move_mv = $&gate_move_mv"
echo "step_error_pct = $&step_error_pct"
echo "standby_na = $&standby_na"
echo "missing_measures = $&missing"
.endc
.end
