level shifter and vddl monitor testbench

.param droop=0.8

* SUPPLIES
* ramped up with no vddl
vsupply vdda_step 0 pwl(0 0 5u {vdd})
vsupply_offset vdda vdda_step 0
vshift_meter vdda vdda_shift 0
vmonitor_meter vdda vdda_monitor 0
* slow rise, a droop to 0.8 V (droop), a slow fall, a second rise, then a fast loss
vlogic vddl_step 0 pwl(0 0 20u 0 30u {vddl} 80u {vddl} 80.01u {droop} 81u {droop} 81.01u {vddl} 85u {vddl} 95u 0 100u 0 101u {vddl} 110u {vddl} 110.1u 0)
* raised by vddl for the last operating point
vlogic_offset vddl_src vddl_step 0
rlogic vddl_src vddl 10

* INPUT THROUGH 1 KOHM, 1 NS EDGES
* high while vddl is still off, the worst case for the forced state, then a slow ramp for the flip point
vinput in_src 0 pwl(0 {vddl} 40u {vddl} 40.001u 0 50u 0 50.001u {vddl} 60u {vddl} 60.001u 0 62u 0 72u {vddl})
rinput in_src in 1k

* DEVICE UNDER TEST
xmonitor ok okb vddl vdda_monitor 0 vddl_monitor
xshift in ok okb out outb vdda_shift vddl 0 level_shifter

* LOAD: EN FAN-OUT IN THE BRIDGE, THE HEAVIEST USE
* out feeds two nand inputs, outb four nor inputs
xloadn load_out out 0 0 sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xloadp load_out out vdda vdda sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xloadbn load_outb outb 0 0 sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xloadbp load_outb outb vdda vdda sg13_hv_pmos w=32u l=0.4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
cwire_out out 0 5f
cwire_outb outb 0 5f

* LOAD ON OK AND OKB: SIXTEEN MORE LEVEL SHIFTERS
xokload 0 ok 0 0 sg13_hv_nmos w=128u l=0.45u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
xokbload 0 okb 0 0 sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
cwire_ok ok 0 20f
cwire_okb okb 0 20f

.control
set num_threads=1
save v(vdda) v(in_src) v(in) v(vddl) v(ok) v(okb) v(out) v(outb) i(vshift_meter) i(vmonitor_meter) v(xmonitor.sense)
tran 0.2n 125u 0 5n
let vd = v(vdda)[length(v(vdda))-1]
let vl = v(in_src)[0]
let half = vd/2
let halfl = vl/2

* forced off through the second half of the vdda ramp and after it, vddl at 0 V, in high
let m_ok_powerup_max_v = -1
meas tran m_ok_powerup_max_v max v(ok) from=2.5u to=20u
let m_out_powerup_max_v = -1
meas tran m_out_powerup_max_v max v(out) from=2.5u to=20u
let m_out_vddl_off_v = -1
meas tran m_out_vddl_off_v avg v(out) from=15u to=20u
let m_ok_vddl_off_v = -1
meas tran m_ok_vddl_off_v avg v(ok) from=15u to=20u
let m_shift_off_na = -1
meas tran m_shift_off_na avg i(vshift_meter) from=15u to=20u
let m_monitor_off_na = -1
meas tran m_monitor_off_na avg i(vmonitor_meter) from=15u to=20u
let m_monitor_lost_na = -1
meas tran m_monitor_lost_na avg i(vmonitor_meter) from=120u to=125u

* vddl ramps up with in high: ok rises, then out flips
let m_ok_trip_v = -1
meas tran m_ok_trip_v find v(vddl) when v(ok)=$&half rise=1 td=19u
let m_out_trip_v = -1
meas tran m_out_trip_v find v(vddl) when v(out)=$&half rise=1 td=19u
let m_out_high_v = -1
meas tran m_out_high_v avg v(out) from=35u to=40u
let m_shift_high_na = -1
meas tran m_shift_high_na avg i(vshift_meter) from=35u to=40u

* flips
let m_fall_ns = -1
meas tran m_fall_ns trig v(in) val=$&halfl fall=1 targ v(out) val=$&half fall=1 td=39u
let m_fall_outb_ns = -1
meas tran m_fall_outb_ns trig v(in) val=$&halfl fall=1 targ v(outb) val=$&half rise=1 td=39u
let m_shift_low_na = -1
meas tran m_shift_low_na avg i(vshift_meter) from=45u to=50u
let m_rise_ns = -1
meas tran m_rise_ns trig v(in) val=$&halfl rise=1 targ v(out) val=$&half rise=1 td=49u
let m_rise_outb_ns = -1
meas tran m_rise_outb_ns trig v(in) val=$&halfl rise=1 targ v(outb) val=$&half fall=1 td=49u

* slow input ramp: flip point
let m_flip_in_v = -1
meas tran m_flip_in_v find v(in) when v(out)=$&half rise=1 td=61u
let m_out_flipped_v = -1
meas tran m_out_flipped_v avg v(out) from=75u to=80u

* droop, slow fall and fast loss of vddl with in high
let m_ok_droop_min_v = -1
meas tran m_ok_droop_min_v min v(ok) from=80u to=83u
let m_ok_fall_trip_v = -1
meas tran m_ok_fall_trip_v find v(vddl) when v(ok)=$&half fall=1 td=84u
let m_loss_us = -1
meas tran m_loss_us trig v(vddl) val=$&halfl fall=1 td=109u targ v(out) val=$&half fall=1 td=109u
let m_out_lost_v = -1
meas tran m_out_lost_v avg v(out) from=120u to=125u

let ok_trip_v = m_ok_trip_v
let out_trip_v = m_out_trip_v
let flip_in_v = m_flip_in_v
let flip_margin_v = vl - m_flip_in_v
let fall_ns = m_fall_ns*1e9
let fall_outb_ns = m_fall_outb_ns*1e9
let rise_ns = m_rise_ns*1e9
let rise_outb_ns = m_rise_outb_ns*1e9
let loss_ns = m_loss_us*1e9
let ok_droop_min_v = m_ok_droop_min_v
let ok_powerup_max_v = m_ok_powerup_max_v
let out_powerup_max_v = m_out_powerup_max_v
let ok_fall_trip_v = m_ok_fall_trip_v
let shift_off_na = abs(m_shift_off_na)*1e9
let shift_high_na = abs(m_shift_high_na)*1e9
let shift_low_na = abs(m_shift_low_na)*1e9
let monitor_off_na = abs(m_monitor_off_na)*1e9
let monitor_lost_na = abs(m_monitor_lost_na)*1e9
let out_vddl_off_v = m_out_vddl_off_v
echo "ok_powerup_max_v = $&ok_powerup_max_v"
echo "out_powerup_max_v = $&out_powerup_max_v"
echo "out_vddl_off_v = $&out_vddl_off_v"
let ok_vddl_off_v = m_ok_vddl_off_v
echo "ok_vddl_off_v = $&ok_vddl_off_v"
echo "ok_trip_v = $&ok_trip_v"
echo "out_trip_v = $&out_trip_v"
let out_high_v = m_out_high_v
echo "out_high_v = $&out_high_v"
echo "rise_ns = $&rise_ns"
echo "rise_outb_ns = $&rise_outb_ns"
echo "fall_ns = $&fall_ns"
echo "fall_outb_ns = $&fall_outb_ns"
let out_flipped_v = m_out_flipped_v
echo "out_flipped_v = $&out_flipped_v"
echo "flip_in_v = $&flip_in_v"
echo "flip_margin_v = $&flip_margin_v"
echo "ok_droop_min_v = $&ok_droop_min_v"
echo "ok_fall_trip_v = $&ok_fall_trip_v"
echo "loss_ns = $&loss_ns"
let out_lost_v = m_out_lost_v
echo "out_lost_v = $&out_lost_v"
echo "shift_off_na = $&shift_off_na"
echo "shift_high_na = $&shift_high_na"
echo "shift_low_na = $&shift_low_na"
echo "monitor_off_na = $&monitor_off_na"
echo "monitor_lost_na = $&monitor_lost_na"

* settled supply currents with vddl present and in high
set logic_level = "$&vl"
alter vlogic_offset dc=$logic_level
set supply_level = "$&vd"
alter vsupply_offset dc=$supply_level
op
let monitor_on_na = abs(i(vmonitor_meter))*1e9
let shift_high_dc_na = abs(i(vshift_meter))*1e9
echo "monitor_on_na = $&monitor_on_na"
echo "shift_high_dc_na = $&shift_high_dc_na"
.endc
.end
