Compliance monitor alone: supply current enabled and disabled, threshold and delay on the M4 gate

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* VDDL MONITOR STAND-IN
Vok ok_src 0 {vdd}
Rok ok_src ok 1.5k
Vokb okb_src 0 0
Rokb okb_src okb 1.5k

* ENABLE ON VDDL
* low for the first 5 us
Ven en_src 0 pwl(0 0 5u 0 5.01u {vddl})
Xbuf en en_src vddl 0 sg13g2_buf_2

* M4 GATE
* Held at its full-scale level, ramped to vdda in 40 us for the threshold and back, then raised
* in 1 us for the delay. The resistor and capacitor stand in for the amplifier's output behind
* its compensation capacitor and the gate of M4.
.param normal = 1.2
Vgate gate_src 0 pwl(0 {normal} 20u {normal} 60u {vdd} 65u {vdd} 70u {normal} 80u {normal}
+ 81u {vdd} 90u {vdd})
Rgate gate_src m4g 10k
Cgate m4g 0 1.6p

Xmonitor m4g en comp_hit ok okb vdda vddl 0 compliance_monitor

* LOAD
* one logic input on vddl
Xload comp_hit_buf comp_hit vddl 0 sg13g2_buf_2

.csparam half_l = {vddl / 2}

.control
save v(m4g) v(comp_hit) i(vdda)
tran 10n 90u 0 20n
let supply = -i(vdda)

* Each figure starts at -1, because a measure that finds no point keeps the old value.
let disabled = -1
let enabled = -1
let threshold = -1
let crossing = -1
let flagged = -1
meas tran disabled avg supply from=3u to=5u
meas tran enabled avg supply from=15u to=20u
meas tran threshold find v(m4g) when v(comp_hit)=$&half_l rise=1 from=20u to=60u
meas tran crossing when v(m4g)=$&threshold rise=1 from=80u
meas tran flagged when v(comp_hit)=$&half_l rise=1 from=80u
if disabled < 0 | enabled < 0 | threshold < 0 | crossing < 0 | flagged < crossing
  echo "compliance monitor: a level or crossing was not found"
else
  let enabled_ua = enabled * 1e6
  let disabled_na = disabled * 1e9
  let delay = (flagged - crossing) * 1e9
  echo "supply_enabled_ua = $&enabled_ua"
  echo "supply_disabled_na = $&disabled_na"
  echo "threshold_v = $&threshold"
  echo "delay_ns = $&delay"
end
.endc
.end
