.subckt h_bridge elec_w elec_r sink top_w top_r bot_w bot_r short_w short_r en ok okb vdda vddl vss

* LEVEL SHIFTERS
xshift_en en ok okb en_on en_off vdda vddl vss level_shifter
xshift_top_w top_w ok okb top_w_on top_w_off vdda vddl vss level_shifter
xshift_top_r top_r ok okb top_r_on top_r_off vdda vddl vss level_shifter
xshift_bot_w bot_w ok okb bot_w_on bot_w_off vdda vddl vss level_shifter
xshift_bot_r bot_r ok okb bot_r_on bot_r_off vdda vddl vss level_shifter
xshift_short_w short_w ok okb short_w_on short_w_off vdda vddl vss level_shifter
xshift_short_r short_r ok okb short_r_on short_r_off vdda vddl vss level_shifter

* TOP DRIVERS
* nand with en: gate low only with both high
xtop_w_nand_p1 gate_top_w top_w_on vdda vdda sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xtop_w_nand_p2 gate_top_w en_on vdda vdda sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xtop_w_nand_n1 gate_top_w top_w_on top_w_stack vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xtop_w_nand_n2 top_w_stack en_on vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

xtop_r_nand_p1 gate_top_r top_r_on vdda vdda sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xtop_r_nand_p2 gate_top_r en_on vdda vdda sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xtop_r_nand_n1 gate_top_r top_r_on top_r_stack vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xtop_r_nand_n2 top_r_stack en_on vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* BOTTOM AND SHORTING DRIVERS
* nor of the complements: gate high only with both controls high
xbot_w_nor_p1 bot_w_stack bot_w_off vdda vdda sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbot_w_nor_p2 gate_bot_w en_off bot_w_stack vdda sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbot_w_nor_n1 gate_bot_w bot_w_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbot_w_nor_n2 gate_bot_w en_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xbot_r_nor_p1 bot_r_stack bot_r_off vdda vdda sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbot_r_nor_p2 gate_bot_r en_off bot_r_stack vdda sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbot_r_nor_n1 gate_bot_r bot_r_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbot_r_nor_n2 gate_bot_r en_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xshort_w_nor_p1 short_w_stack short_w_off vdda vdda sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xshort_w_nor_p2 gate_short_w en_off short_w_stack vdda sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xshort_w_nor_n1 gate_short_w short_w_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshort_w_nor_n2 gate_short_w en_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xshort_r_nor_p1 short_r_stack short_r_off vdda vdda sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xshort_r_nor_p2 gate_short_r en_off short_r_stack vdda sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xshort_r_nor_n1 gate_short_r short_r_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshort_r_nor_n2 gate_short_r en_off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SWITCHES
* 150 ohm at 252 uA, ss 85 C, 3.0 V, with 20% to spare
xtop_w elec_w gate_top_w vdda vdda sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xtop_r elec_r gate_top_r vdda vdda sg13_hv_pmos w=60u l=0.4u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
* source at the sink, about 0.3 V, so 2.7 V of gate drive at 3.0 V
xbot_w elec_w gate_bot_w sink vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xbot_r elec_r gate_bot_r sink vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xshort_w elec_w gate_short_w vss vss sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xshort_r elec_r gate_short_r vss vss sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.ends h_bridge
