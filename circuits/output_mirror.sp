.subckt output_mirror a b out fb gate m4g ib en ok okb vdda vddl vss

* ENABLE
xshift en ok okb on off vdda vddl vss level_shifter

* PMOS REFERENCE
* the splitter pulls 2 uA, 1 uA per unit
* 40 um2 units: Ib and the return sink's feed must match to about 1%
xdiode1 ib ib vdda vdda sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdiode2 ib ib vdda vdda sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* IB SOURCE INTO FB
xbias1 ib_drain ib vdda vdda sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias2 ib_drain ib vdda vdda sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias_switch fb off ib_drain vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CASCODE BIAS REPLICA
xreplica_source replica_drain ib vdda vdda sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreplica_switch cascode off replica_drain vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* one M3 unit at half the current of M3
xreplica_cascode cascode cascode replica_a vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* triode at the cascode bias: node A near 150 mV at every corner
xreplica_triode replica_a cascode vss vss sg13_hv_nmos w=1u l=2.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RETURN SINK
* weak inversion at 150 mV, 1.89 uA against 2 uA of Ib
* 40 um2 fingers: the keep-alive is the small difference of two 2 uA currents
* 1% wider than an Ib unit, which centres the output at code 0 near 0.95 uA
xreturn_source return_drain ib vdda vdda sg13_hv_pmos w=4.04u l=10u ng=1 as=1.37p ad=1.37p ps=8.76u pd=8.76u
xreturn_switch return_gate off return_drain vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreturn_diode return_gate return_gate vss vss sg13_hv_nmos w=40u l=10u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xreturn_sink a return_gate vss vss sg13_hv_nmos w=76u l=10u ng=19 as=15p ad=15p ps=87.5u pd=87.5u

* INPUT CASCODE M3
xm3a fb cascode a vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3b fb cascode a vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TRIODE PAIR M1 AND M2
* 60 um2 units, 6 um long rather than 3 um: the doubled overdrive and area cut the ratio's
* share of full-scale spread from about 0.42% to 0.15%
xm1 a gate vss vss sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2a b gate vss vss sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2b b gate vss vss sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2c b gate vss vss sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2d b gate vss vss sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2e b gate vss vss sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2f b gate vss vss sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2g b gate vss vss sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2h b gate vss vss sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* OUTPUT CASCODE M4
* wide so that a railed gate keeps it under 50 mV at full scale
xm4 out m4g b vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* STANDBY PULL-DOWNS
xgate_off gate off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4g_off m4g off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascode_off cascode off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreturn_off return_gate off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Nodes A, B and the drain of M4 hold no charge path when the sink sleeps, so they are tied low.
* Left floating, the standby operating point did not converge at slow_cold.
xa_off a off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_off b off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_off out off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends output_mirror
