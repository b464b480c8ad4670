.subckt compliance_monitor m4g en comp_hit ok okb vdda vddl vss

* ENABLE
xshift en ok okb on off vdda vddl vss level_shifter

* SENSE
* Turns off once m4g comes within about 0.9 V of vdda, so the threshold tracks the amplifier's
* upper limit. 0.3/2 um: a weak device needs a larger source-gate voltage at the limit current,
* which keeps the threshold clear of the gate's level at the compliance.
xsense sense m4g vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* holds sense high while disabled, so comp_hit stays low whatever m4g does
xhold sense on vdda vdda sg13_hv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* CURRENT LIMIT
* minimum switch, it carries only the limit current
xswitch sense on limit vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gate on vddl, 0.1 to 0.4 uA over the corners against the 1 uA budget
xlimit limit vddl vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT AT VDDL
* one logic input to drive; the PMOS is wider because it sees only vddl of gate drive
xoutn comp_hit sense vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoutp comp_hit sense vddl vddl sg13_hv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends compliance_monitor
