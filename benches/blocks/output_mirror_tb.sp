output mirror with boost amplifier, block testbench

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddl 0 {vddl}
vok ok 0 {vdd}
vokb okb 0 0

* ENABLE
* high for the operating points, low to high at 1 us in the wake transient
ven en_source 0 dc {vddl} pulse(0 {vddl} 1u 5n 5n 1 2)
ren en_source en 1k

* SPLITTER OUTPUTS
* cascoded sinks in the splitter, ideal here
imirror_bias ib_mirror 0 2u
iamp_bias ib_amp 0 2u

* DAC STAND-IN
* the DAC's output capacitance with a bench current at node A
idac vdda a dc 31.5u
idac_wake vdda a dc 0 pulse(0 31.5u 1u 20n 20n 1 2)
xdac_cap a 0 cap_cmim w=18u l=18u

* SINK VOLTAGE
* headroom less the 76 mV of the two bridge switches
vsink out 0 {1.0-0.076}

* DEVICE UNDER TEST
* node B goes to the inverting input: a higher M4 gate raises B, so the loop needs out to fall
* inj_input breaks the input loop between fb and gate, inj_boost the boost loop at the M4 gate
xmirror a b out fb gate m4g ib_mirror en ok okb vdda vddl 0 output_mirror
xamp a b amp_out ib_amp en ok okb vdda vddl 0 boost_amp
vinj_input gate fb dc 0 ac 0
iinj_input 0 fb dc 0 ac 0
vinj_boost m4g amp_out dc 0 ac 0
iinj_boost 0 amp_out dc 0 ac 0

.control
set num_threads=1
set failures = 0

* CURRENT AT FOUR CODES
foreach code 0 1 32 63
  let idac_value = $code*0.5e-6
  alter idac dc = idac_value
  op
  let iout = -i(vsink)*1e6
  let va = v(a)*1e3
  echo "iout_code{$code}_ua = $&iout"
  echo "va_code{$code}_mv = $&va"
end

* ENDPOINT INL OVER 64 CODES
dc idac 0 31.5u 0.5u
let iout = -i(vsink)*1e6
let zero_code = iout[0]
let full_scale = iout[63]
let lsb = (full_scale - zero_code)/63
let line = zero_code + lsb*vector(64)
let inl = (iout - line)/lsb
let inl_worst = vecmax(abs(inl))
let step = iout[1,63] - iout[0,62]
let dnl_worst = vecmax(abs(step/lsb - 1))
echo "zero_code_ua = $&zero_code"
echo "full_scale_ua = $&full_scale"
echo "inl_lsb = $&inl_worst"
echo "dnl_lsb = $&dnl_worst"
destroy all

* COMPLIANCE AND ROUT AT FULL SCALE
alter idac dc = 31.5e-6
dc vsink 0.024 1.524 0.002
let headroom = v(out) + 0.076
let iout = -i(vsink)
let iref = -1
meas dc iref find iout when headroom=1.0
let idrop = 0.99*iref
let sink_at_drop = -1
meas dc sink_at_drop find v(out) when iout=idrop cross=1
let gout = deriv(iout)
let gout_worst = -1
meas dc gout_worst max gout from=0.524 to=1.424
if iref < 0 | sink_at_drop < 0 | gout_worst <= 0
  let f = $failures + 1
  set failures = "$&f"
end
let compliance = sink_at_drop + 0.076
let rout = 1e-6/gout_worst
let iout_head = iref*1e6
echo "iout_headroom1v_ua = $&iout_head"
echo "compliance_v = $&compliance"
echo "rout_mohm = $&rout"
destroy all

* LOOP GAINS BY VOLTAGE AND CURRENT INJECTION
* T = (Tv Ti - 1)/(Tv + Ti + 2) at each break, codes 1 to 63, headroom 0.6 and 1.5 V
set pm_input_worst = 180
set pm_boost_worst = 180
foreach code 1 8 32 63
  let idac_value = $code*0.5e-6
  alter idac dc = idac_value
  set pm_input_code = 180
  set pm_boost_code = 180
  foreach head 0.6 1.5
    let sink_value = $head - 0.076
    alter vsink dc = sink_value
    foreach loop_name input boost
      strcmp other_loop $loop_name input
      if $other_loop = 0
        set driver = fb
        set load = gate
      else
        set driver = amp_out
        set load = m4g
      end
      alter @vinj_{$loop_name}[acmag] = 1
      ac dec 20 1k 1g
      set voltage_plot = $curplot
      alter @vinj_{$loop_name}[acmag] = 0
      alter @iinj_{$loop_name}[acmag] = 1
      ac dec 20 1k 1g
      alter @iinj_{$loop_name}[acmag] = 0
      let tv = -{$voltage_plot}.v($driver)/{$voltage_plot}.v($load)
      let i_load = -i(vinj_{$loop_name})
      let ti = (1 - i_load)/i_load
      let loop = (tv*ti - 1)/(tv + ti + 2)
      let loop_db = db(loop)
      let loop_phase = cph(loop)*180/pi
      let unity = -1
      let phase_unity = -1000
      meas ac unity when loop_db=0 fall=1
      meas ac phase_unity find loop_phase when loop_db=0 fall=1
      if unity < 0 | phase_unity < -999
        let f = $failures + 1
        set failures = "$&f"
      end
      let phase_start = loop_phase[0]
      let margin = 180 + phase_unity - 360*floor((phase_start + 180)/360)
      let dc_gain = loop_db[0]
      let unity_mhz = unity/1e6
      echo "loop $loop_name code $code headroom $head: $&margin deg at $&unity_mhz MHz, $&dc_gain dB at 1 kHz"
      if $other_loop = 0
        if margin < $pm_input_code
          set pm_input_code = "$&margin"
        end
      else
        if margin < $pm_boost_code
          set pm_boost_code = "$&margin"
        end
      end
      destroy all
    end
  end
  echo "pm_input_code{$code}_deg = $pm_input_code"
  echo "pm_boost_code{$code}_deg = $pm_boost_code"
  if $pm_input_code < $pm_input_worst
    set pm_input_worst = $pm_input_code
  end
  if $pm_boost_code < $pm_boost_worst
    set pm_boost_worst = $pm_boost_code
  end
end
echo "pm_input_deg = $pm_input_worst"
echo "pm_boost_deg = $pm_boost_worst"

* WAKE AT FULL SCALE
* en and the DAC bits rise together at 1 us, bias already up, 1.0 V headroom
alter vsink dc = 0.924
alter idac dc = 0
tran 2n 9u
let iout = -i(vsink)
let ifinal = -1
meas tran ifinal avg iout from=8u to=9u
let error = abs(iout - ifinal)/ifinal
let t_last = -1
meas tran t_last when error=0.01 cross=last
if ifinal <= 0 | t_last < 0
  let f = $failures + 1
  set failures = "$&f"
end
let settle = (t_last - 1u)*1e6
echo "settle_us = $&settle"
destroy all

* STANDBY
* en low with the bias off: ib pins open, DAC off
alter ven dc = 0
alter imirror_bias dc = 0
alter iamp_bias dc = 0
op
let istandby = -i(vsupply)*1e9
let vgate_off = v(gate)*1e3
let vm4g_off = v(m4g)*1e3
echo "standby_na = $&istandby"
echo "gate_off_mv = $&vgate_off"
echo "m4g_off_mv = $&vm4g_off"

* STANDBY WITH THE LOGIC SUPPLY OFF
* ok low and okb high, as the vddl monitor gives them
let supply_value = v(vdda)
alter vlogic dc = 0
alter vok dc = 0
alter vokb dc = supply_value
op
let istandby = -i(vsupply)*1e9
echo "standby_vddl_off_na = $&istandby"
echo "measure_failures = $failures"
.endc

.end
