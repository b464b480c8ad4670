vddl monitor alone: trip point on a slow fall of vddl

* SUPPLIES
vsupply vdda 0 {vdd}
vmonitor_meter vdda vdda_monitor 0
* held at the corner's logic supply, then ramped to 0 V over 200 us (5.4 to 6.6 mV/us)
vlogic vddl_src 0 pwl(0 {vddl} 20u {vddl} 220u 0 240u 0)
rlogic vddl_src vddl 10

* LOAD ON OK AND OKB: THE CHANNEL'S SEVENTEEN LEVEL SHIFTERS
xokload 0 ok 0 0 sg13_hv_nmos w=136u l=0.45u ng=17 as=28.42p ad=25.84p ps=160.1u pd=142.5u
xokbload 0 okb 0 0 sg13_hv_nmos w=17u l=0.45u ng=2 as=5.78p ad=3.23p ps=35.4u pd=17.8u
cwire_ok ok 0 20f
cwire_okb okb 0 20f

* DEVICE UNDER TEST
xmonitor ok okb vddl vdda_monitor 0 vddl_monitor

.control
set num_threads=1
save v(vdda) v(vddl) v(ok) v(okb) i(vmonitor_meter)
tran 10n 240u 0 50n
let supply = v(vdda)[0]
let half = supply/2
let missing = 0

let m_ok_start = -1
meas tran m_ok_start avg v(ok) from=15u to=20u
let m_trip = -1
meas tran m_trip find v(vddl) when v(ok)=$&half fall=1 td=20u
let m_on_na = -1
meas tran m_on_na avg i(vmonitor_meter) from=15u to=20u
foreach name m_ok_start m_trip m_on_na
  if $name = -1
    let missing = missing + 1
  end
end
if m_ok_start < 0.9*supply
  let missing = missing + 1
end

let trip_v = m_trip
let ok_start_v = m_ok_start
let monitor_on_na = abs(m_on_na)*1e9
echo "trip_v = $&trip_v"
echo "ok_start_v = $&ok_start_v"
echo "monitor_on_na = $&monitor_on_na"
echo "missing_measures = $&missing"
.endc
.end
