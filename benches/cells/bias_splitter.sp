Bias splitter alone: DAC copy current from the 1 uA bench reference

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddl 0 {vddl}

* VDDL MONITOR STAND-IN
* settled outputs with vddl present, through about the monitor's output resistance at tt
vok ok_src 0 {vdd}
rok ok_src ok 1.5k
vokb okb_src 0 0
rokb okb_src okb 1.5k

* ENABLE FROM A VDDL BUFFER
venable enable_src 0 {vddl}
xbuf_en bias_en enable_src vddl 0 sg13g2_buf_2

* BENCH REFERENCE, 1 UA WITH FINITE COMPLIANCE
* its current falls to zero as the pin reaches vdda, and 5 pF stands for its output
bref vdda iref_src i = 1u*tanh((v(vdda)-v(iref))/0.2)
cref iref 0 5p
vref_meter iref_src iref 0

* DEVICE UNDER TEST
xsplitter iref ib_dac ib_mirror ib_amp bias_en ok okb vdda vddl 0 bias_splitter

* LOADS AS IN THE CHANNEL
* the DAC's reference pair and its level resistor, as in current_dac
vdac_meter dac_ib ib_dac 0
xref_source1 ref_drain1 dac_gate vdda vdda sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref_cascode1 dac_gate dac_ib ref_drain1 vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref_source2 ref_drain2 dac_gate vdda vdda sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref_cascode2 dac_gate dac_ib ref_drain2 vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref_level dac_gate dac_ib 0 rhigh w=0.5u l=135u b=0
cwire_dac dac_ib 0 30f
* the output mirror's Ib diodes
vmirror_meter mirror_ib ib_mirror 0
xmirror_diode1 mirror_ib mirror_ib vdda vdda sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmirror_diode2 mirror_ib mirror_ib vdda vdda sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_mirror mirror_ib 0 30f
* the boost amplifier's Ib diodes
vamp_meter amp_ib ib_amp 0
xamp_diode1 amp_ib amp_ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamp_diode2 amp_ib amp_ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_amp amp_ib 0 30f

.control
set num_threads=1
save i(vdac_meter) i(vmirror_meter) i(vamp_meter) i(vref_meter) v(ib_dac)
tran 20n 60u 0 100n
let missing = 0

let m_dac = -1
meas tran m_dac avg i(vdac_meter) from=50u to=60u
let m_ref = -1
meas tran m_ref avg i(vref_meter) from=50u to=60u
let m_mirror = -1
meas tran m_mirror avg i(vmirror_meter) from=50u to=60u
let m_amp = -1
meas tran m_amp avg i(vamp_meter) from=50u to=60u
let m_dac_v = -1
meas tran m_dac_v avg v(ib_dac) from=50u to=60u
foreach name m_dac m_ref m_mirror m_amp m_dac_v
  if $name = -1
    let missing = missing + 1
  end
end

let ib_dac_ua = 1e6*m_dac
let iref_ua = 1e6*m_ref
let ib_mirror_ua = 1e6*m_mirror
let ib_amp_ua = 1e6*m_amp
let ib_dac_v = m_dac_v
echo "ib_dac_ua = $&ib_dac_ua"
echo "iref_ua = $&iref_ua"
echo "ib_mirror_ua = $&ib_mirror_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "ib_dac_v = $&ib_dac_v"
echo "missing_measures = $&missing"
.endc
.end
