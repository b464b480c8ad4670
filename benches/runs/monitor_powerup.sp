Gorvane monitor power-up: vddl_monitor on its schematic beside three copies of it, either supply first

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* MONITORS
xmonitor ok okb vddl vdda 0 vddl_monitor
xprobe ok_probe okb_probe vddl vdda 0 vddl_monitor_probe
xremedy ok_remedy okb_remedy vddl vdda 0 vddl_monitor_clamped
xnqs ok_nqs okb_nqs vddl vdda 0 vddl_monitor_nqs

* LEVEL SHIFTER LOAD
* one for each shifter of the channel (bias 1, DAC 7, mirror 1, amplifier 1, compliance 1, bridge 7),
* inputs low as in reset; each copy drives one
xload1 0 ok okb out1 outb1 vdda vddl 0 level_shifter
xload2 0 ok okb out2 outb2 vdda vddl 0 level_shifter
xload3 0 ok okb out3 outb3 vdda vddl 0 level_shifter
xload4 0 ok okb out4 outb4 vdda vddl 0 level_shifter
xload5 0 ok okb out5 outb5 vdda vddl 0 level_shifter
xload6 0 ok okb out6 outb6 vdda vddl 0 level_shifter
xload7 0 ok okb out7 outb7 vdda vddl 0 level_shifter
xload8 0 ok okb out8 outb8 vdda vddl 0 level_shifter
xload9 0 ok okb out9 outb9 vdda vddl 0 level_shifter
xload10 0 ok okb out10 outb10 vdda vddl 0 level_shifter
xload11 0 ok okb out11 outb11 vdda vddl 0 level_shifter
xload12 0 ok okb out12 outb12 vdda vddl 0 level_shifter
xload13 0 ok okb out13 outb13 vdda vddl 0 level_shifter
xload14 0 ok okb out14 outb14 vdda vddl 0 level_shifter
xload15 0 ok okb out15 outb15 vdda vddl 0 level_shifter
xload16 0 ok okb out16 outb16 vdda vddl 0 level_shifter
xload17 0 ok okb out17 outb17 vdda vddl 0 level_shifter
xload18 0 ok okb out18 outb18 vdda vddl 0 level_shifter
xload_probe 0 ok_probe okb_probe out_probe outb_probe vdda vddl 0 level_shifter
xload_remedy 0 ok_remedy okb_remedy out_remedy outb_remedy vdda vddl 0 level_shifter
xload_nqs 0 ok_nqs okb_nqs out_nqs outb_nqs vdda vddl 0 level_shifter

* COPIES OF THE MONITOR AS AT COMMIT daba7ac
* Ammeters on both sides of chain7: Vdrain8 carries the current out of xpull8's drain into chain7,
* Vsource7 the current out of xpull7's source into it. They are bench probes, not part of a design.
.subckt vddl_monitor_probe ok okb vddl vdda vss
xsense sense vddl vss vss sg13_hv_nmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpull1 reservoir reservoir chain1 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull2 chain1 reservoir chain2 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull3 chain2 reservoir chain3 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull4 chain3 reservoir chain4 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull5 chain4 reservoir chain5 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull6 chain5 reservoir chain6 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull7 chain6 reservoir chain7_source7 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Vdrain8 chain7_drain8 chain7 0
Vsource7 chain7_source7 chain7 0
xpull8 chain7_drain8 reservoir vdda vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrelease sense vddl reservoir reservoir sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstore vdda reservoir vdda vdda sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhold sense okraw vdda vdda sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv1n okraw sense vss vss sg13_hv_nmos w=1.4u l=0.6u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xinv1p okraw sense vdda vdda sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv2n okb okraw vss vss sg13_hv_nmos w=1.4u l=0.6u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xinv2p okb okraw vdda vdda sg13_hv_pmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xinv3n ok okb vss vss sg13_hv_nmos w=2.7u l=0.6u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xinv3p ok okb vdda vdda sg13_hv_pmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends vddl_monitor_probe

* Remedy: an hv NMOS with its gate and other diffusion on vss at each inner node of the chain.
* It is off while the node is above ground and holds the node within a threshold of vss while
* the next chain device draws its channel charge. The smallest device at the rated length keeps
* its leakage and capacitance far below the chain's.
.subckt vddl_monitor_clamped ok okb vddl vdda vss
xsense sense vddl vss vss sg13_hv_nmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpull1 reservoir reservoir chain1 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull2 chain1 reservoir chain2 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull3 chain2 reservoir chain3 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull4 chain3 reservoir chain4 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull5 chain4 reservoir chain5 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull6 chain5 reservoir chain6 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull7 chain6 reservoir chain7 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull8 chain7 reservoir vdda vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclamp1 vss vss chain1 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclamp2 vss vss chain2 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclamp3 vss vss chain3 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclamp4 vss vss chain4 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclamp5 vss vss chain5 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclamp6 vss vss chain6 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclamp7 vss vss chain7 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrelease sense vddl reservoir reservoir sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstore vdda reservoir vdda vdda sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhold sense okraw vdda vdda sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv1n okraw sense vss vss sg13_hv_nmos w=1.4u l=0.6u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xinv1p okraw sense vdda vdda sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv2n okb okraw vss vss sg13_hv_nmos w=1.4u l=0.6u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xinv2p okb okraw vdda vdda sg13_hv_pmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xinv3n ok okb vss vss sg13_hv_nmos w=2.7u l=0.6u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xinv3p ok okb vdda vdda sg13_hv_pmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends vddl_monitor_clamped

* The chain in the kit's non-quasi-static model (rfmode=1), which lets the channel fill from its
* source over its transit time rather than at once from both ends.
.subckt vddl_monitor_nqs ok okb vddl vdda vss
xsense sense vddl vss vss sg13_hv_nmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpull1 reservoir reservoir chain1 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u rfmode=1
xpull2 chain1 reservoir chain2 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u rfmode=1
xpull3 chain2 reservoir chain3 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u rfmode=1
xpull4 chain3 reservoir chain4 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u rfmode=1
xpull5 chain4 reservoir chain5 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u rfmode=1
xpull6 chain5 reservoir chain6 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u rfmode=1
xpull7 chain6 reservoir chain7 vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u rfmode=1
xpull8 chain7 reservoir vdda vdda sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u rfmode=1
xrelease sense vddl reservoir reservoir sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstore vdda reservoir vdda vdda sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhold sense okraw vdda vdda sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinv1n okraw sense vss vss sg13_hv_nmos w=1.4u l=0.6u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xinv1p okraw sense vdda vdda sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv2n okb okraw vss vss sg13_hv_nmos w=1.4u l=0.6u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xinv2p okb okraw vdda vdda sg13_hv_pmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xinv3n ok okb vss vss sg13_hv_nmos w=2.7u l=0.6u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xinv3p ok okb vdda vdda sg13_hv_pmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends vddl_monitor_nqs

.control
let analog = @vdda[dc]
let logic = @vddl[dc]

* EITHER SUPPLY FIRST
* the power-up bench's ramps, 10 us each and the second 10 us after the first ends
foreach order 1 2
  reset
  alter @vdda[dc] = 0
  alter @vddl[dc] = 0
  if $order = 1
    alter @vdda[pwl] = [ 0 0 1u 0 11u $&analog ]
    alter @vddl[pwl] = [ 0 0 21u 0 31u $&logic ]
  else
    alter @vddl[pwl] = [ 0 0 1u 0 11u $&logic ]
    alter @vdda[pwl] = [ 0 0 21u 0 31u $&analog ]
  end
  * Every node is saved because the post searches all the nets inside each monitor, whatever
  * names the monitor's next design gives them. ngspice takes no wildcard in a save.
  save all
  save @n.xprobe.xpull8.nsg13_hv_pmos[ids]
  tran 20n 81u 0 10n
  if $order = 1
    write monitor1.raw
  end
  if $order = 2
    write monitor2.raw
  end
end
.endc
.end
