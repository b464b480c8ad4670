boost amplifier, block testbench

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddl 0 {vddl}
vok ok 0 {vdd}
vokb okb 0 0
vload_supply load_supply 0 {vdd}

* ENABLE
* high for the operating points, low to high at 1 us in the wake transient
ven en_source 0 dc {vddl} pulse(0 {vddl} 1u 5n 5n 1 2)
ren en_source en 1k

* SPLITTER OUTPUT
iamp_bias ib 0 2u

* REFERENCE INPUT
* node A level through a resistive source
vreference reference 0 0.15
xreference_resistor reference inp 0 rppd w=1u l=10u

* OUTPUT CASCODE AND TRIODE SINK
* M4 and the eight M2 units at full scale, from a separate supply
vsink_gate sink_gate 0 1.54
vdrain drain_source 0 0.924
vdrain_meter drain_source drain 0
xm4 drain m4g sensed 0 sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm2 sensed sink_gate 0 0 sg13_hv_nmos w=80u l=6u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* DEVICE UNDER TEST
* the loop is broken at the M4 gate by voltage and current injection
xamp inp sensed out ib en ok okb vdda vddl 0 boost_amp
vinj m4g out dc 0 ac 0
iinj 0 out dc 0 ac 0

.control
set num_threads=1
set failures = 0

* OPERATING POINT
op
let vos = (v(sensed) - v(inp))*1e3
let iamp = -i(vsupply)*1e6
let vout = v(out)
let isink = i(vdrain_meter)*1e6
echo "vos_mv = $&vos"
echo "iamp_ua = $&iamp"
echo "out_v = $&vout"
echo "sink_ua = $&isink"

* GAIN AND LOOP WITH M4
alter @vinj[acmag] = 1
ac dec 20 10 1g
set voltage_plot = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
alter @iinj[acmag] = 0
let gain = -{$voltage_plot}.v(out)/{$voltage_plot}.v(sensed)
let gain_db = db(gain)
let tv = -{$voltage_plot}.v(out)/{$voltage_plot}.v(m4g)
let i_load = -i(vinj)
let ti = (1 - i_load)/i_load
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let gbw = -1
let unity = -1
let phase_unity = -1000
meas ac gbw when gain_db=0 fall=1
meas ac unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase when loop_db=0 fall=1
if gbw < 0 | unity < 0 | phase_unity < -999
  let f = $failures + 1
  set failures = "$&f"
end
let dc_gain = gain_db[0]
let gbw_mhz = gbw/1e6
let unity_mhz = unity/1e6
let margin = 180 + phase_unity - 360*floor((loop_phase[0] + 180)/360)
echo "gain_db = $&dc_gain"
echo "gbw_mhz = $&gbw_mhz"
echo "loop_unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&margin"
destroy all

* OUTPUT SWING
* the M4 drain pulled down until the amplifier rails
dc vdrain 0.924 0.02 -0.002
let out_high = -1
meas dc out_high find v(out) at=0.05
if out_high < 0
  let f = $failures + 1
  set failures = "$&f"
end
echo "out_high_v = $&out_high"
destroy all

* WAKE
tran 2n 6u
let out_final = -1
meas tran out_final avg v(out) from=5.5u to=6u
let error = abs(v(out) - out_final)/out_final
let t_last = -1
meas tran t_last when error=0.01 cross=last
if out_final <= 0 | t_last < 0
  let f = $failures + 1
  set failures = "$&f"
end
let settle = (t_last - 1u)*1e6
echo "settle_us = $&settle"
destroy all

* STANDBY
* en low with the bias off
alter ven dc = 0
alter iamp_bias dc = 0
op
let istandby = -i(vsupply)*1e9
let vout_off = v(out)*1e3
echo "standby_na = $&istandby"
echo "out_off_mv = $&vout_off"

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
