Current DAC alone: mid-scale step with node A held at 150 mV

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vok ok 0 {vdd}
Vokb okb 0 0

* BIAS
* the splitter's cascoded sink draws the 1 uA reference out of ib
Iib ib 0 1u

* CONTROLS THROUGH 1 KOHM
* bias on from the start; code 31 until 14 us, then 32, 63 and 0, 4 us each
Ven en_src 0 {vddl}
Ren en_src en 1k
Vlow low_src 0 PWL(0 {vddl} 14u {vddl} 14.01u 0 18u 0 18.01u {vddl} 22u {vddl} 22.01u 0)
Vhigh high_src 0 PWL(0 0 14u 0 14.01u {vddl} 22u {vddl} 22.01u 0)
Rcode0 low_src code0 1k
Rcode1 low_src code1 1k
Rcode2 low_src code2 1k
Rcode3 low_src code3 1k
Rcode4 low_src code4 1k
Rcode5 high_src code5 1k

* NODE A
* the mirror holds node A at 150 mV through about 1 kOhm
Vnode node 0 0.15
Rnode out node 1k
Cnode out 0 0.45p

Xdac out code0 code1 code2 code3 code4 code5 ib en ok okb vdda vddl 0 current_dac

.control
save i(vnode)
tran 10n 26u 0 20n
let iout = i(vnode)
let missing = 0
let m_31 = -1
meas tran m_31 avg iout from=13u to=14u
let m_32 = -1
meas tran m_32 avg iout from=17u to=18u
let m_63 = -1
meas tran m_63 avg iout from=21u to=22u
let m_0 = -1
meas tran m_0 avg iout from=25u to=26u
foreach name m_31 m_32 m_63 m_0
  if $name = -1
    let missing = missing + 1
  end
end

* the step against the endpoint LSB
let lsb_ua = 1e6*(m_63 - m_0)/63
let step_lsb = 1e6*(m_32 - m_31)/lsb_ua
let step_error_lsb = abs(step_lsb - 1)
let full_scale_ua = 1e6*m_63
echo "lsb_ua = $&lsb_ua"
echo "full_scale_ua = $&full_scale_ua"
echo "step_lsb = $&step_lsb"
echo "step_error_lsb = $&step_error_lsb"
echo "missing_measures = $&missing"
.endc
.end
