compliance monitor, block testbench

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddl 0 {vddl}

* VDDL MONITOR STAND-IN
vok ok_src 0 {vdd}
rok ok_src ok 1.5k
vokb okb_src 0 0
rokb okb_src okb 1.5k

* ENABLE FROM A VDDL BUFFER
* low for the first 5 us, then high
ven en_src 0 pwl(0 0 5u 0 5.01u {vddl})
xbuf_en en en_src vddl 0 sg13g2_buf_2

* M4 GATE
* Held at its full-scale level, ramped slowly to vdda and back for the threshold, then raised
* in 1 us for the delay. The amplifier's output behind its compensation capacitor and the
* gate of M4 stand in for the source.
.param normal = 1.2
vgate gate_src 0 pwl(0 {normal} 20u {normal} 120u {vdd} 130u {vdd} 230u {normal} 240u {normal}
+ 241u {vdd} 250u {vdd})
rgate gate_src m4g 10k
cgate m4g 0 1.6p

* DEVICE UNDER TEST
xmonitor m4g en comp_hit ok okb vdda vddl 0 compliance_monitor

* LOAD: ONE LOGIC INPUT ON VDDL
xload comp_hit_buf comp_hit vddl 0 sg13g2_buf_2

.csparam half_l = {vddl / 2}
.csparam supply_a = {vdd}

.control
set num_threads=1
save v(m4g) v(comp_hit) i(vsupply)
tran 10n 250u 0 20n
let supply = -i(vsupply)

* SUPPLY CURRENT
* Each figure starts at -1, because a measure that finds no point keeps the old value.
let disabled = -1
let enabled = -1
let tripped = -1
meas tran disabled avg supply from=3u to=5u
meas tran enabled avg supply from=15u to=20u
meas tran tripped avg supply from=125u to=130u
let standby_hit = -1
meas tran standby_hit max v(comp_hit) from=0.5u to=5u

* THRESHOLD
let rise_at = -1
let fall_at = -1
let threshold = -1
let release = -1
meas tran rise_at when v(comp_hit)=$&half_l rise=1 from=20u to=120u
meas tran fall_at when v(comp_hit)=$&half_l fall=1 from=130u to=230u
meas tran threshold find v(m4g) when v(comp_hit)=$&half_l rise=1 from=20u to=120u
meas tran release find v(m4g) when v(comp_hit)=$&half_l fall=1 from=130u to=230u

* DELAY
let crossing = -1
let flagged = -1
meas tran crossing when v(m4g)=$&threshold rise=1 from=240u
meas tran flagged when v(comp_hit)=$&half_l rise=1 from=240u

if rise_at < 0 | fall_at < 0 | crossing < 0 | flagged < crossing | disabled < 0
  echo "compliance monitor: a crossing was not found"
  echo "unfound_crossings = 1"
else
  let threshold_below = supply_a - threshold
  let delay = (flagged - crossing) * 1e9
  let disabled_na = disabled * 1e9
  let enabled_ua = enabled * 1e6
  let tripped_ua = tripped * 1e6
  echo "threshold_v = $&threshold"
  echo "threshold_below_vdda_v = $&threshold_below"
  echo "release_v = $&release"
  echo "delay_ns = $&delay"
  echo "supply_disabled_na = $&disabled_na"
  echo "supply_enabled_ua = $&enabled_ua"
  echo "supply_tripped_ua = $&tripped_ua"
  echo "standby_comp_hit_v = $&standby_hit"
  echo "unfound_crossings = 0"
end
.endc
.end
