.subckt current_dac out code0 code1 code2 code3 code4 code5 ib en ok okb vdda vddl vss

* ENABLE
xshiften en ok okb enable disable vdda vddl vss level_shifter

* GATE LINE OFF
* small: it only holds the line at vdda in standby
xgateoff gate enable vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REFERENCE
* two units as the diode, so the 1 uA from ib sets 0.5 uA a unit
xreference1 gate gate ib vdda dac_unit
xreference2 gate gate ib vdda dac_unit
* 400 kOhm sets the cascode line 0.4 V under the gate line, so each source keeps about 0.6 V
xlevel gate ib vss rhigh w=0.5u l=135u b=0

* UNIT ARRAY
* bit 0
xunit1 group0 gate ib vdda dac_unit
* bit 1
xunit2 group1 gate ib vdda dac_unit
xunit3 group1 gate ib vdda dac_unit
* bit 2
xunit4 group2 gate ib vdda dac_unit
xunit5 group2 gate ib vdda dac_unit
xunit6 group2 gate ib vdda dac_unit
xunit7 group2 gate ib vdda dac_unit
* bit 3
xunit8 group3 gate ib vdda dac_unit
xunit9 group3 gate ib vdda dac_unit
xunit10 group3 gate ib vdda dac_unit
xunit11 group3 gate ib vdda dac_unit
xunit12 group3 gate ib vdda dac_unit
xunit13 group3 gate ib vdda dac_unit
xunit14 group3 gate ib vdda dac_unit
xunit15 group3 gate ib vdda dac_unit
* bit 4
xunit16 group4 gate ib vdda dac_unit
xunit17 group4 gate ib vdda dac_unit
xunit18 group4 gate ib vdda dac_unit
xunit19 group4 gate ib vdda dac_unit
xunit20 group4 gate ib vdda dac_unit
xunit21 group4 gate ib vdda dac_unit
xunit22 group4 gate ib vdda dac_unit
xunit23 group4 gate ib vdda dac_unit
xunit24 group4 gate ib vdda dac_unit
xunit25 group4 gate ib vdda dac_unit
xunit26 group4 gate ib vdda dac_unit
xunit27 group4 gate ib vdda dac_unit
xunit28 group4 gate ib vdda dac_unit
xunit29 group4 gate ib vdda dac_unit
xunit30 group4 gate ib vdda dac_unit
xunit31 group4 gate ib vdda dac_unit
* bit 5
xunit32 group5 gate ib vdda dac_unit
xunit33 group5 gate ib vdda dac_unit
xunit34 group5 gate ib vdda dac_unit
xunit35 group5 gate ib vdda dac_unit
xunit36 group5 gate ib vdda dac_unit
xunit37 group5 gate ib vdda dac_unit
xunit38 group5 gate ib vdda dac_unit
xunit39 group5 gate ib vdda dac_unit
xunit40 group5 gate ib vdda dac_unit
xunit41 group5 gate ib vdda dac_unit
xunit42 group5 gate ib vdda dac_unit
xunit43 group5 gate ib vdda dac_unit
xunit44 group5 gate ib vdda dac_unit
xunit45 group5 gate ib vdda dac_unit
xunit46 group5 gate ib vdda dac_unit
xunit47 group5 gate ib vdda dac_unit
xunit48 group5 gate ib vdda dac_unit
xunit49 group5 gate ib vdda dac_unit
xunit50 group5 gate ib vdda dac_unit
xunit51 group5 gate ib vdda dac_unit
xunit52 group5 gate ib vdda dac_unit
xunit53 group5 gate ib vdda dac_unit
xunit54 group5 gate ib vdda dac_unit
xunit55 group5 gate ib vdda dac_unit
xunit56 group5 gate ib vdda dac_unit
xunit57 group5 gate ib vdda dac_unit
xunit58 group5 gate ib vdda dac_unit
xunit59 group5 gate ib vdda dac_unit
xunit60 group5 gate ib vdda dac_unit
xunit61 group5 gate ib vdda dac_unit
xunit62 group5 gate ib vdda dac_unit
xunit63 group5 gate ib vdda dac_unit

* EDGE DUMMIES
* the ring of 40 units around the 13 x 5 array; drains at vdda, so they carry nothing
* Their gates are at vdda, because on the gate line they added 1.3 pF for the reference pair to
* recharge after every kick.
xdummy1 vdda vdda ib vdda dac_unit
xdummy2 vdda vdda ib vdda dac_unit
xdummy3 vdda vdda ib vdda dac_unit
xdummy4 vdda vdda ib vdda dac_unit
xdummy5 vdda vdda ib vdda dac_unit
xdummy6 vdda vdda ib vdda dac_unit
xdummy7 vdda vdda ib vdda dac_unit
xdummy8 vdda vdda ib vdda dac_unit
xdummy9 vdda vdda ib vdda dac_unit
xdummy10 vdda vdda ib vdda dac_unit
xdummy11 vdda vdda ib vdda dac_unit
xdummy12 vdda vdda ib vdda dac_unit
xdummy13 vdda vdda ib vdda dac_unit
xdummy14 vdda vdda ib vdda dac_unit
xdummy15 vdda vdda ib vdda dac_unit
xdummy16 vdda vdda ib vdda dac_unit
xdummy17 vdda vdda ib vdda dac_unit
xdummy18 vdda vdda ib vdda dac_unit
xdummy19 vdda vdda ib vdda dac_unit
xdummy20 vdda vdda ib vdda dac_unit
xdummy21 vdda vdda ib vdda dac_unit
xdummy22 vdda vdda ib vdda dac_unit
xdummy23 vdda vdda ib vdda dac_unit
xdummy24 vdda vdda ib vdda dac_unit
xdummy25 vdda vdda ib vdda dac_unit
xdummy26 vdda vdda ib vdda dac_unit
xdummy27 vdda vdda ib vdda dac_unit
xdummy28 vdda vdda ib vdda dac_unit
xdummy29 vdda vdda ib vdda dac_unit
xdummy30 vdda vdda ib vdda dac_unit
xdummy31 vdda vdda ib vdda dac_unit
xdummy32 vdda vdda ib vdda dac_unit
xdummy33 vdda vdda ib vdda dac_unit
xdummy34 vdda vdda ib vdda dac_unit
xdummy35 vdda vdda ib vdda dac_unit
xdummy36 vdda vdda ib vdda dac_unit
xdummy37 vdda vdda ib vdda dac_unit
xdummy38 vdda vdda ib vdda dac_unit
xdummy39 vdda vdda ib vdda dac_unit
xdummy40 vdda vdda ib vdda dac_unit

* BIT SHIFTERS
xshift0 code0 ok okb on0 off0 vdda vddl vss level_shifter
xshift1 code1 ok okb on1 off1 vdda vddl vss level_shifter
xshift2 code2 ok okb on2 off2 vdda vddl vss level_shifter
xshift3 code3 ok okb on3 off3 vdda vddl vss level_shifter
xshift4 code4 ok okb on4 off4 vdda vddl vss level_shifter
xshift5 code5 ok okb on5 off5 vdda vddl vss level_shifter

* STEERING
* The units run at every code and a bit only moves their drains, so the gate line sees no step.
* The dump load holds the idle drains near the 150 mV of node A, which keeps the drain step small.
* 4.8 kOhm: 150 mV with every bit dumped
xdumpload dump vss vss rppd w=1u l=18u b=0
* 1/0.6 um: the kit rates the hv NMOS at 0.6 um, and 16 uA through the widest group still drops only millivolts
xsteer0 group0 on0 out vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdump0 group0 off0 dump vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer1 group1 on1 out vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdump1 group1 off1 dump vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer2 group2 on2 out vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdump2 group2 off2 dump vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer3 group3 on3 out vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdump3 group3 off3 dump vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer4 group4 on4 out vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdump4 group4 off4 dump vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsteer5 group5 on5 out vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdump5 group5 off5 dump vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends current_dac
