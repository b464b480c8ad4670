.subckt boost_amp inp inn out ib en ok okb vdda vddl vss

* ENABLE
xshift en ok okb on off vdda vddl vss level_shifter

* PMOS REFERENCE
* the splitter pulls 2 uA, 1 uA per unit
xdiode1 ib ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode2 ib ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TAIL
xtail tail_drain ib vdda vdda sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xtail_switch tail off tail_drain vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT PAIR
* out rises when inp is above inn, so the sensed node B goes to inn
* 96 um2 each: offset under 1 mV one sigma
xinp fold_p inp tail tail sg13_hv_pmos w=60u l=1.6u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xinn fold_n inn tail tail sg13_hv_pmos w=60u l=1.6u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* FOLDING SINKS
xsink_source sink_drain ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_switch nbias off sink_drain vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink_diode nbias nbias vss vss sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* long: sink mismatch refers to the input through a weak pair
xsink_p fold_p nbias vss vss sg13_hv_nmos w=8u l=16u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xsink_n fold_n nbias vss vss sg13_hv_nmos w=8u l=16u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* NMOS CASCODES
xcascode_np mirror ncascode fold_p vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcascode_nn out ncascode fold_n vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS CASCODE MIRROR
xtop_p top_p mirror vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtop_n top_n mirror vdda vdda sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcascode_pp mirror pcascode top_p vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcascode_pn out pcascode top_n vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CASCODE BIAS
xncascode_source ncascode_drain ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncascode_switch ncascode off ncascode_drain vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xncascode_diode ncascode ncascode vss vss sg13_hv_nmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcascode_sink pcascode nbias vss vss sg13_hv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcascode_diode pcascode pcascode vdda vdda sg13_hv_pmos w=1u l=14u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMPENSATION
xcomp out vss cap_cmim w=32u l=32u

* STANDBY PULL-DOWNS
xout_off out off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbias_off nbias off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xncascode_off ncascode off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends boost_amp
