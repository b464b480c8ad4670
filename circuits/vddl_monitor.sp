.subckt vddl_monitor ok okb vddl vdda vss

* DETECTOR
* A weak copy of a level shifter's pull-down, gate at vddl against a load from vdda. Its current
* density at the trip is about that of the shifter's 8/0.45 um pair at its hold level, so both
* follow the hv NMOS threshold over process and temperature. The length sets the trip.
xsense sense vddl vss vss sg13_hv_nmos w=0.3u l=45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* REFERENCE
* The chain conducts whenever vdda is up, since its gates sit on vss, so every inner node has a
* DC path to bias or vss and none is left floating. Its nodes never move with vddl, so its large
* channel charge is never drawn through the detector.
xdiode bias bias vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchain1 chain1 vss bias vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xchain2 chain2 vss chain1 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xchain3 chain3 vss chain2 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xchain4 chain4 vss chain3 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xchain5 chain5 vss chain4 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xchain6 chain6 vss chain5 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xchain7 chain7 vss chain6 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xchain8 vss vss chain7 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ANCHORS
* Each inner node gets a gate capacitor to vdda. Without them a node fell to -5 to -8 V for a few
* microseconds as the device above it turned on during the vdda ramp, since its own capacitance
* is about 1 fF against the charge that a 100 um channel takes as it inverts.
xanchor1 vdda chain1 vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xanchor2 vdda chain2 vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xanchor3 vdda chain3 vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xanchor4 vdda chain4 vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xanchor5 vdda chain5 vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xanchor6 vdda chain6 vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xanchor7 vdda chain7 vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOAD, 10 TO 24 NA
* the diode's size, so the load copies the chain
xmirror reservoir bias vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESERVOIR
* With vddl present the reservoir sits a threshold above vddl. A falling vddl opens xrelease,
* which dumps the reservoir onto sense, so ok falls within tens of nanoseconds of a fast loss
* rather than at the slew rate of the load. With vddl gone xrelease stays open and the load
* holds sense at vdda. xrelease sits in a well of its own on reservoir, which keeps its
* threshold low.
xrelease sense vddl reservoir reservoir sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* to vdda, so a vdda ramp without vddl lifts sense too
xstore vdda reservoir vdda vdda sg13_hv_pmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* BUFFERS
* low threshold, so okraw falls as soon as the reservoir's charge reaches sense
xinv1n okraw sense vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv1p okraw sense vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv2n okb okraw vss vss sg13_hv_nmos w=1.4u l=0.6u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xinv2p okb okraw vdda vdda sg13_hv_pmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* ok gates one series NMOS in every level shifter of the channel
xinv3n ok okb vss vss sg13_hv_nmos w=2.7u l=0.6u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xinv3p ok okb vdda vdda sg13_hv_pmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends vddl_monitor
