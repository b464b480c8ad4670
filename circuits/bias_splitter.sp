.subckt bias_splitter iref ib_dac ib_mirror ib_amp en ok okb vdda vddl vss

* ENABLE
xshift en ok okb enable disable vdda vddl vss level_shifter

* INPUT
* series switch: open, it lets the pin rise to vdda so the reference stops. At the rated
* 0.6 um it is widened to keep its on-resistance.
xinput iref enable gate vss sg13_hv_nmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 320 um2 gate, with the same W/L as the 4/20 um copies: the DAC copy sets full scale, and at
* 80 um2 this pair alone spread it by about 0.7% one sigma
xdiode tail gate vss vss sg13_hv_nmos w=8u l=40u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* short and wide: low gate drive, so the sinks keep about 0.35 V under them
xcascode gate cascode tail vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CASCODE BIAS
* Start-up needs no extra branch. While the cascode line is low, the reference lifts gate
* until the copy turns the PMOS source on and the cascode line rises.
xcopy pgate gate vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdiode pgate pgate vdda vdda sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsource cascode pgate vdda vdda sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half the sink's width over length: a cascode gate drive plus about 0.35 V
xlevel cascode cascode vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUTS
* 0.5% longer than the diode, placed common-centroid with it: full scale carries the
* keep-alive's 0.94 uA on top of 63 units, and the shorter copy centred it 1.2 uA high
xdacsink dactail gate vss vss sg13_hv_nmos w=8u l=40.2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdaccascode ib_dac cascode dactail vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmirrorsink1 mirrortail gate vss vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmirrorsink2 mirrortail gate vss vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmirrorcascode1 ib_mirror cascode mirrortail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmirrorcascode2 ib_mirror cascode mirrortail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xampsink1 amptail gate vss vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xampsink2 amptail gate vss vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xampcascode1 ib_amp cascode amptail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xampcascode2 ib_amp cascode amptail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OFF STATE
* rated 0.6 um, widened to keep the discharge of each line
xgateoff gate disable vss vss sg13_hv_nmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcascodeoff cascode disable vss vss sg13_hv_nmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpgateoff pgate enable vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias_splitter
