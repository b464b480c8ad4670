.subckt vddl_monitor ok okb vddl vdda vss

* DETECTOR
* wide enough to hold sense against the reservoir; at the rated 0.6 um it is widened to keep
* its strength
xsense sense vddl vss vss sg13_hv_nmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* PULL-UP, 2 TO 10 NA
* Gates on the reservoir, so the chain conducts while vddl holds the reservoir low and
* turns off once the reservoir rises to vdda. A chain gated by vddl would instead refill
* its channel from vdda for about 100 us after every loss of vddl.
xpull1 reservoir reservoir chain1 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull2 chain1 reservoir chain2 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull3 chain2 reservoir chain3 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull4 chain3 reservoir chain4 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull5 chain4 reservoir chain5 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull6 chain5 reservoir chain6 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull7 chain6 reservoir chain7 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull8 chain7 reservoir vdda vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RESERVOIR
* With vddl present the reservoir sits near vddl plus a threshold. A falling vddl opens
* xrelease, which dumps the reservoir onto sense, so ok drops within tens of nanoseconds
* rather than at the slew rate of a 10 nA pull-up.
xrelease sense vddl reservoir reservoir sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* tied to vdda, so a vdda ramp without vddl lifts sense too
xstore vdda reservoir vdda vdda sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* HOLD
* latches sense at vdda once vddl is gone; weak, so vddl still wins below 0.8 V
xhold sense okraw vdda vdda sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BUFFERS
* rated lengths, 0.6 um for both types, with the widths scaled to keep each inverter's ratio
* low threshold for an early trip
xinv1n okraw sense vss vss sg13_hv_nmos w=1.4u l=0.6u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xinv1p okraw sense vdda vdda sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv2n okb okraw vss vss sg13_hv_nmos w=1.4u l=0.6u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xinv2p okb okraw vdda vdda sg13_hv_pmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* ok gates one series NMOS in every level shifter of the channel
xinv3n ok okb vss vss sg13_hv_nmos w=2.7u l=0.6u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xinv3p ok okb vdda vdda sg13_hv_pmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends vddl_monitor
