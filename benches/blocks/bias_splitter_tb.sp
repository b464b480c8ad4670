bias splitter testbench

* SUPPLIES
vsupply vdda 0 {vdd}
vsplit_meter vdda vdda_split 0
vlogic vddl 0 {vddl}

* BENCH REFERENCE, 1 UA WITH FINITE COMPLIANCE
* its current falls to zero as the pin reaches vdda, and 0.2 pF stands for its output
bref vdda iref_src i = 1u*tanh((v(vdda)-v(iref))/0.2)
cref iref 0 0.2p
vref_meter iref_src iref 0

* ENABLE THROUGH 1 KOHM, 10 NS EDGES
venable enable_src 0 pwl(0 0 5u 0 5.01u {vddl} 40u {vddl} 40.01u 0)
renable enable_src bias_en 1k

* DEVICE UNDER TEST
xmonitor ok okb vddl vdda 0 vddl_monitor
xsplitter iref ib_dac ib_mirror ib_amp bias_en ok okb vdda_split vddl 0 bias_splitter

* LOADS
* the DAC at code 0 carries the largest gate line
vdac_meter dac_ib ib_dac 0
vdac_supply vdda vdda_dac 0
xdac out 0 0 0 0 0 0 dac_ib bias_en ok okb vdda_dac vddl 0 current_dac
vnode out 0 0.15
vmirror_meter mirror_load ib_mirror 0
xmirrorload mirror_load mirror_load vdda vdda sg13_hv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* amplifier load dropped from 30 to 36 us, so its sink runs near 0.5 V
vamp_top amp_top 0 pwl(0 {vdd} 30u {vdd} 31u 1.8 36u 1.8 37u {vdd})
vamp_meter amp_load ib_amp 0
xampload amp_load amp_load amp_top amp_top sg13_hv_pmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
save i(vsplit_meter) i(vref_meter) i(vdac_meter) i(vmirror_meter) i(vamp_meter) i(vdac_supply) v(iref) v(ib_dac) v(ib_mirror) v(ib_amp) v(xdac.gate) v(xsplitter.tail)
tran 5n 50u 0 20n

let isplit = i(vsplit_meter) + i(vref_meter)
let missing = 0

* STANDBY BEFORE AND AFTER
let m_standby_first = -1
meas tran m_standby_first avg isplit from=2u to=4.9u
let m_standby_last = -1
meas tran m_standby_last avg isplit from=48u to=50u
let m_ref_off = -1
meas tran m_ref_off avg i(vref_meter) from=48u to=50u
let m_iref_off = -1
meas tran m_iref_off avg v(iref) from=48u to=50u

* WORKING POINT
let m_dac = -1
meas tran m_dac avg i(vdac_meter) from=27u to=30u
let m_mirror = -1
meas tran m_mirror avg i(vmirror_meter) from=27u to=30u
let m_amp = -1
meas tran m_amp avg i(vamp_meter) from=27u to=30u
let m_supply = -1
meas tran m_supply avg isplit from=27u to=30u
let m_dac_v = -1
meas tran m_dac_v avg v(ib_dac) from=27u to=30u
let m_mirror_v = -1
meas tran m_mirror_v avg v(ib_mirror) from=27u to=30u
let m_tail_v = -1
meas tran m_tail_v avg v(xsplitter.tail) from=27u to=30u
let m_line = -1
meas tran m_line avg i(vdac_supply) from=27u to=30u

* AMPLIFIER SINK NEAR 0.5 V
let m_amp_low = -1
meas tran m_amp_low avg i(vamp_meter) from=35u to=36u
let m_amp_low_v = -1
meas tran m_amp_low_v avg v(ib_amp) from=35u to=36u

foreach name m_standby_first m_standby_last m_ref_off m_iref_off m_dac m_mirror m_amp m_supply m_dac_v m_mirror_v m_tail_v m_line m_amp_low m_amp_low_v
  if $name = -1
    let missing = missing + 1
  end
end

* START-UP FROM ENABLE
* each sink to 1%, and the DAC supply current, which its gate line sets, to 0.1%
let band_dac = abs(i(vdac_meter) - m_dac)/m_dac
let band_mirror = abs(i(vmirror_meter) - m_mirror)/m_mirror
let band_amp = abs(i(vamp_meter) - m_amp)/m_amp
let band_line = abs(i(vdac_supply) - m_line)/m_line
let startup = vector(4)
let index = 0
foreach name band_dac band_mirror band_amp band_line
  let m_cross = -1
  if index < 3
    meas tran m_cross when $name=1e-2 cross=last from=5.1u to=30u
  else
    meas tran m_cross when $name=1e-3 cross=last from=5.1u to=30u
  end
  if m_cross = -1
    let missing = missing + 1
  end
  let startup[index] = 1e6*(m_cross - 5u)
  let index = index + 1
end
let startup_us = startup[0]
if startup[1] > startup_us
  let startup_us = startup[1]
end
if startup[2] > startup_us
  let startup_us = startup[2]
end
let sinks_settle_us = startup_us
let line_settle_us = startup[3]
if line_settle_us > startup_us
  let startup_us = line_settle_us
end

let ib_dac_ua = 1e6*m_dac
let ib_mirror_ua = 1e6*m_mirror
let ib_amp_ua = 1e6*m_amp
let supply_ua = 1e6*m_supply
let ib_dac_v = m_dac_v
let ib_mirror_v = m_mirror_v
let tail_v = m_tail_v
let amp_low_v = m_amp_low_v
let amp_low_error_pct = 100*abs(m_amp_low - m_amp)/m_amp
let standby_na = 1e9*m_standby_first
if m_standby_last > m_standby_first
  let standby_na = 1e9*m_standby_last
end
let ref_off_na = 1e9*m_ref_off
let iref_off_v = m_iref_off

echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_mirror_ua = $&ib_mirror_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "supply_ua = $&supply_ua"
echo "ib_dac_v = $&ib_dac_v"
echo "ib_mirror_v = $&ib_mirror_v"
echo "tail_v = $&tail_v"
echo "amp_low_v = $&amp_low_v"
echo "amp_low_error_pct = $&amp_low_error_pct"
echo "sinks_settle_us = $&sinks_settle_us"
echo "line_settle_us = $&line_settle_us"
echo "startup_us = $&startup_us"
echo "standby_na = $&standby_na"
echo "ref_off_na = $&ref_off_na"
echo "iref_off_v = $&iref_off_v"
echo "missing_measures = $&missing"
.endc
.end
