vddl monitor trip against the hold level of a level shifter on a slow fall of vddl

* SUPPLIES
vsupply vdda 0 {vdd}
* held at the corner's logic supply, then ramped to 0 V over 200 us (5.4 to 6.6 mV/us)
* driven directly, as in the channel benches, since 10 Ohm to it stalled the buffers' edges
vlogic vddl 0 pwl(0 {vddl} 20u {vddl} 220u 0 240u 0)

* MONITOR, LOADED BY THE CHANNEL'S SEVENTEEN LEVEL SHIFTERS
xmonitor ok okb vddl vdda 0 vddl_monitor
xokload 0 ok 0 0 sg13_hv_nmos w=136u l=0.45u ng=17 as=28.42p ad=25.84p ps=160.1u pd=142.5u
xokbload 0 okb 0 0 sg13_hv_nmos w=17u l=0.45u ng=2 as=5.78p ad=3.23p ps=35.4u pd=17.8u
cwire_ok ok 0 20f
cwire_okb okb 0 20f

* SHIFTER INPUT
* An edge every microsecond, one clock cycle of the sequencer, through the channel's control
* buffer on vddl. The clock swings to the starting vddl, since a 1.2 V swing stalled sf at its
* second edge.
vclock clock 0 pulse(0 {vddl} 10u 20n 20n 980n 2u)
xdrive in clock vddl 0 sg13g2_buf_2

* SHIFTER, ENABLED THROUGHOUT
* ok is tied high here, since the monitor's own ok would force the shifter off at the trip.
xshift in vdda 0 out outb vdda vddl 0 level_shifter

* SHIFTER LOAD: EN FAN-OUT IN THE BRIDGE, THE HEAVIEST USE
xloadn load_out out 0 0 sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xloadp load_out out vdda vdda sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xloadbn load_outb outb 0 0 sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xloadbp load_outb outb vdda vdda sg13_hv_pmos w=32u l=0.4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
cwire_out out 0 5f
cwire_outb outb 0 5f

* Gear integration stalled at tt and slow_hot on the buffers' edges ("timestep too small" on
* vddl), and trapezoidal at xmu=0.3 stalled sf_cold_high inside the buffer.
.options method=trap xmu=0.1

.control
set num_threads=1
save v(vdda) v(vddl) v(ok) v(out)
tran 10n 240u 0 10n
let supply = v(vdda)[0]
let half = supply/2
let missing = 0

* TRIP
let m_ok_start = -1
meas tran m_ok_start avg v(ok) from=15u to=20u
let m_trip = -1
meas tran m_trip find v(vddl) when v(ok)=$&half fall=1 td=20u

* HOLD
* The last output edge is traced back to the input edge before it, the last one that the
* shifter followed. Input edges fall on whole microseconds from 10 us.
let m_first_follow = -1
meas tran m_first_follow when v(out)=$&half cross=1 td=20u
let m_last_follow = -1
meas tran m_last_follow when v(out)=$&half cross=LAST
let edge = 10u + floor((m_last_follow - 10u)/1u)*1u
let m_hold = -1
meas tran m_hold find v(vddl) at=$&edge

foreach name m_ok_start m_trip m_first_follow m_last_follow m_hold
  if $name = -1
    let missing = missing + 1
  end
end
if m_ok_start < 0.9*supply
  let missing = missing + 1
end

* The shifter must follow after the ramp starts and stop well before it ends.
if m_last_follow < 20u
  let missing = missing + 1
end
if m_last_follow > 200u
  let missing = missing + 1
end

let trip_v = m_trip
let hold_v = m_hold
let margin_v = m_trip - m_hold
if missing > 0
  let margin_v = -1
end
echo "trip_v = $&trip_v"
echo "hold_v = $&hold_v"
echo "margin_v = $&margin_v"
echo "missing_measures = $&missing"
.endc
.end
