Boost amplifier alone: supply current with its loop closed through M4 and the M2 units

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vok ok 0 {vdd}
Vokb okb 0 0

* ENABLE ON VDDL
Ven en_src 0 {vddl}
Xbuf en en_src vddl 0 sg13g2_buf_2

* BIAS
* the splitter's cascoded sink draws 2 uA out of ib
Iib ib 0 2u

* NODE A
* 150 mV through a resistive source
Vnode_a node_a 0 0.15
Xsource node_a inp 0 rppd w=1u l=10u

* LOAD
* M4 and the eight M2 units at full scale, fed from their own supply so that vdda carries
* the amplifier's current alone
Vdrain drain 0 0.924
Vsink_gate sink_gate 0 1.54
Xm4 drain m4g sensed 0 sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
Xm2 sensed sink_gate 0 0 sg13_hv_nmos w=80u l=6u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* node B goes to the inverting input
Xamp inp sensed m4g ib en ok okb vdda vddl 0 boost_amp

.control
op
let supply = -i(vdda) * 1e6
echo "supply_ua = $&supply"
.endc

.end
