.subckt compliance_monitor m4g en comp_hit ok okb vdda vddl vss

* ENABLE
xshift en ok okb on off vdda vddl vss level_shifter

* SENSE
* turns off as m4g comes within about a threshold of vdda, which tracks the amplifier's upper limit
xsense sense m4g vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* holds sense high while disabled, so comp_hit stays low whatever m4g does
xhold sense on vdda vdda sg13_hv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CURRENT LIMIT
xswitch sense on limit vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlimit limit vddl vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT AT VDDL
xoutn comp_hit sense vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoutp comp_hit sense vddl vddl sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends compliance_monitor
