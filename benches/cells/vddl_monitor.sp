vddl monitor alone: trip point on a slow fall of vddl, return on a slow rise, fast losses

* SUPPLIES
vsupply vdda 0 {vdd}
vmonitor_meter vdda vdda_monitor 0
* 200 us fall to 0 V (5.4 to 6.6 mV/us), 2 ms rise back, a 1 us loss, a 1 us return, a 100 ns loss
vlogic vddl_src 0 pwl(0 {vddl} 20u {vddl} 220u 0 240u 0 2240u {vddl} 2260u {vddl} 2261u 0
+ 2280u 0 2281u {vddl} 2300u {vddl} 2300.1u 0 2340u 0)
rlogic vddl_src vddl 10

* LOAD ON OK AND OKB: THE CHANNEL'S SEVENTEEN LEVEL SHIFTERS
xokload 0 ok 0 0 sg13_hv_nmos w=136u l=0.45u ng=17 as=28.42p ad=25.84p ps=160.1u pd=142.5u
xokbload 0 okb 0 0 sg13_hv_nmos w=17u l=0.45u ng=2 as=5.78p ad=3.23p ps=35.4u pd=17.8u
cwire_ok ok 0 20f
cwire_okb okb 0 20f

* DEVICE UNDER TEST
xmonitor ok okb vddl vdda_monitor 0 vddl_monitor

* The snap of the hold stalled gear integration at slow_cold with 20 ns steps.
.control
set num_threads=1
save v(vdda) v(vddl) v(ok) i(vmonitor_meter)
tran 10n 2340u 0 10n
let supply = v(vdda)[0]
let half = supply/2
let missing = 0

* SLOW FALL
let m_ok_start = -1
meas tran m_ok_start avg v(ok) from=15u to=20u
let m_on_na = -1
meas tran m_on_na avg i(vmonitor_meter) from=15u to=20u
let m_trip = -1
meas tran m_trip find v(vddl) when v(ok)=$&half fall=1 td=20u
let m_dark_slow_na = -1
meas tran m_dark_slow_na avg i(vmonitor_meter) from=230u to=240u

* SLOW RETURN
let m_return = -1
meas tran m_return find v(vddl) when v(ok)=$&half rise=1 td=240u

* FAST LOSS AND RETURN
let m_loss_1us = -1
meas tran m_loss_1us when v(ok)=$&half fall=1 td=2260u
let m_return_fast = -1
meas tran m_return_fast when v(ok)=$&half rise=1 td=2280u
let m_loss_100ns = -1
meas tran m_loss_100ns when v(ok)=$&half fall=1 td=2300u
let m_dark_na = -1
meas tran m_dark_na avg i(vmonitor_meter) from=2324u to=2334u

foreach name m_ok_start m_on_na m_trip m_dark_slow_na m_return m_loss_1us m_return_fast m_loss_100ns m_dark_na
  if $name = -1
    let missing = missing + 1
  end
end
if m_ok_start < 0.9*supply
  let missing = missing + 1
end

* Every edge must land in its own window, or the measure found the wrong one.
if m_loss_1us > 2280u
  let missing = missing + 1
end
if m_return_fast > 2300u
  let missing = missing + 1
end

let trip_v = m_trip
let return_v = m_return
* a bench that lost any of its points voids both rows
if missing > 0
  let trip_v = -1
  let return_v = -1
end
let ok_start_v = m_ok_start
let monitor_on_na = abs(m_on_na)*1e9
let monitor_dark_na = abs(m_dark_na)*1e9
let monitor_dark_slow_na = abs(m_dark_slow_na)*1e9
let loss_1us_ns = (m_loss_1us - 2260u)*1e9
let loss_100ns_ns = (m_loss_100ns - 2300u)*1e9
let return_us = (m_return_fast - 2280u)*1e6
echo "trip_v = $&trip_v"
echo "return_v = $&return_v"
echo "ok_start_v = $&ok_start_v"
echo "monitor_on_na = $&monitor_on_na"
echo "monitor_dark_na = $&monitor_dark_na"
echo "monitor_dark_slow_na = $&monitor_dark_slow_na"
echo "loss_1us_ns = $&loss_1us_ns"
echo "loss_100ns_ns = $&loss_100ns_ns"
echo "return_us = $&return_us"
echo "missing_measures = $&missing"
.endc
.end
