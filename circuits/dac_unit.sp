.subckt dac_unit out vg vc vdda

* SOURCE
* 10 um2 gate at about 0.5 V overdrive keeps the unit sigma near 0.6%
xsource drain vg vdda vdda sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CASCODE
* 1 um wide: its gate-drain overlap couples each bit step into vc
xcascode out vc drain vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends dac_unit
