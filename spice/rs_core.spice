.include rs_array.spice
.include rs_quad.spice

* every cascode into one output shares a gate line set by a replica unit whose cascode
* drains into that output. the amplifier holds the replica's switch node at the reference,
* so a switch node sits at the same voltage whichever output its bit feeds and no charge
* is carried from one output to the other at a toggle
.subckt rs_core_pline vdd vss vbp vbn pd pdb kick ref out g
xrs x vbp vdd vdd sg13_lv_pmos w=10u l=2u $ tenth of a unit at unit density
xrw y vss x vdd sg13_lv_pmos w=0.8u l=0.13u $ unit switch density, on
xrc out g y vdd sg13_lv_pmos w=2u l=0.5u $ unit cascode density, drains into the output like the array
xin1 da x tail vss sg13_lv_nmos w=16u l=0.5u ng=4 $ 10 uA each, saturated down to the ss_cold input level
xin2 db ref tail vss sg13_lv_nmos w=16u l=0.5u ng=4 $ matches xin1
xtail tail vbn vss vss sg13_lv_nmos w=10u l=7u ng=2 $ unit density, 20 uA fast and 5 uA slow
xla da da vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ wide for a low vsg, keeps xin1 saturated at ss_cold
xlb db db vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matches xla
xma m da vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ mirror gain 2
xmb g db vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ mirror gain 2
xmn m m footm vss sg13_lv_nmos w=4u l=0.5u $ folds side a to the output
xmo g m footg vss sg13_lv_nmos w=4u l=0.5u $ matches xmn
* xmo sits under the held line in power-down and leaks about 65 nA at ff_hot, so its source
* opens. each fold device has its own switch, because a shared one leaks back through xmn
xfootm footm pdb vss vss sg13_lv_nmos w=4u l=0.13u $ 3 mV at 20 uA, matches xfootg
xfootg footg pdb vss vss sg13_lv_nmos w=4u l=0.13u $ 3 mV at 20 uA
* 2 pF holds the line against the toggles. three quarters of it hang on a node that falls
* at wake, so the line lands near its level instead of slewing 0.7 V on the amplifier's tail
xdeck g kick cap_cmim w=31.6u l=31.6u $ 1.5 pF of about 2.5 pF drops the line by 0.6 vdd
xdecv g vdd cap_cmim w=18.3u l=18.3u $ 0.5 pF
* power-down: both mirrors off and the line at vdd, because floating mirror nodes leak at 85 C
xoffa da pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffb db pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffm m pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffg g pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends rs_core_pline

.subckt rs_core_nline vdd vss vbp vbn vtrim pd pdb kick ref out g
xrs x vbn vss vss sg13_lv_nmos w=2.5u l=7u $ tenth of a unit at unit density
xrt x vtrim vss vss sg13_lv_nmos w=0.3u l=7u $ trim leg density
xrw y vdd x vss sg13_lv_nmos w=0.4u l=0.13u $ unit switch density, on
xrc out g y vss sg13_lv_nmos w=1u l=0.5u $ unit cascode density, drains into the output like the array
xin1 da x tail vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ 11.4 uA each, low input level
xin2 db ref tail vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ matches xin1
xtail tail vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 $ unit density, 22.8 uA fast and 5.7 uA slow
xla da da vss vss sg13_lv_nmos w=2u l=0.5u $ diode load
xlb db db vss vss sg13_lv_nmos w=2u l=0.5u $ matches xla
xma m da foota vss sg13_lv_nmos w=4u l=0.5u $ mirror gain 2
xmb g db footb vss sg13_lv_nmos w=4u l=0.5u $ mirror gain 2
* as in rs_core_pline, xma under the held fold node opens its source in power-down
xfoota foota pdb vss vss sg13_lv_nmos w=4u l=0.13u $ 3 mV at 23 uA, matches xfootb
xfootb footb pdb vss vss sg13_lv_nmos w=4u l=0.13u $ 3 mV at 23 uA
xmp m m vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ folds side a to the output
xmo g m vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matches xmp
* as in rs_core_pline, with the kick node rising at wake
xdeck g kick cap_cmim w=27.1u l=27.1u $ 1.1 pF of about 2.3 pF lifts the line by 0.48 vdd
xdecv g vss cap_cmim w=24.5u l=24.5u $ 0.9 pF
* power-down: both mirrors off and the line at vss
xoffa da pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffb db pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffm m pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffg g pd vss vss sg13_lv_nmos w=1u l=0.13u
.ends rs_core_nline

.subckt rs_core vdd vss vbp vcp vbn vcn vtrim pd charge fast gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1 outp outn
xarray vdd vss vbp vbn vtrim xp4 xp2 xp1 xn4 xn2 xn1 rs_array
xq4 vdd vss gcpp gcpn gcnp gcnn xp4 xn4 gpp4 gpn4 gnp4 gnn4 outp outn rs_quad units=4
xq2 vdd vss gcpp gcpn gcnp gcnn xp2 xn2 gpp2 gpn2 gnp2 gnn2 outp outn rs_quad units=2
xq1 vdd vss gcpp gcpn gcnp gcnn xp1 xn1 gpp1 gpn1 gnp1 gnn1 outp outn rs_quad units=1

* switch node references, a fifth of a unit through replica switch and cascode
xrps refp vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ unit density
xrpw rpy vss refp vdd sg13_lv_pmos w=1.6u l=0.13u $ unit switch density, on
xrpc mid vcp rpy vdd sg13_lv_pmos w=4u l=0.5u $ unit cascode density
xrns refn vbn vss vss sg13_lv_nmos w=5u l=7u $ unit density
xrnt refn vtrim vss vss sg13_lv_nmos w=0.6u l=7u $ trim leg density
xrnw rny vdd refn vss sg13_lv_nmos w=0.8u l=0.13u $ unit switch density, on
xrnc mid vcn rny vss sg13_lv_nmos w=2u l=0.5u $ unit cascode density
* both replicas drain into one node held near the window, so the references see the
* array's drain bias and not a rail. a diode pair across the supply would draw current
* in power-down, so the node is fed from vbp and sinks into one diode
xmds mid vbp vdd vdd sg13_lv_pmos w=10u l=2u $ tenth of a unit, off in power-down
xmdn mid mid vss vss sg13_lv_nmos w=1u l=2u $ diode, also takes up the replica mismatch

* cascode gate lines
xpdb pdb pd vdd vss sg13g2_inv_1
xkn kickn pd vdd vss sg13g2_inv_4 $ rises at wake, drives 2.2 pF of nmos line decoupling
xkp kickp kickn vdd vss sg13g2_inv_4 $ falls at wake, drives 3 pF of pmos line decoupling
xlpp vdd vss vbp vbn pd pdb kickp refp outp gcpp rs_core_pline
xlpn vdd vss vbp vbn pd pdb kickp refp outn gcpn rs_core_pline
xlnp vdd vss vbp vbn vtrim pd pdb kickn refn outp gcnp rs_core_nline
xlnn vdd vss vbp vbn vtrim pd pdb kickn refn outn gcnn rs_core_nline

* cascode line presets
* during charge each line is also tied to the bias's cascode level, so the array's drains
* come up and kick vbp and vbn while the charge helpers still hold them. the amplifiers
* then trim the lines by a few mV
xpcpp gcpp charge vcp vss sg13_lv_nmos w=4u l=0.13u
xpcpn gcpn charge vcp vss sg13_lv_nmos w=4u l=0.13u
xpcnp gcnp charge vcn vss sg13_lv_nmos w=4u l=0.13u $ weak near 0.6 V at ss_cold, the amplifier finishes
xpcnn gcnn charge vcn vss sg13_lv_nmos w=4u l=0.13u $ as xpcnp

* wire loads
xwop outp vss cparasitic c=40f $ output bus across three quads and the reset switches
xwon outn vss cparasitic c=40f
xwp4 xp4 vss cparasitic c=12f $ four unit drains to the quad
xwp2 xp2 vss cparasitic c=8f
xwp1 xp1 vss cparasitic c=5f
xwn4 xn4 vss cparasitic c=12f
xwn2 xn2 vss cparasitic c=8f
xwn1 xn1 vss cparasitic c=5f
xwbp vbp vss cparasitic c=60f $ gate lines run the length of the array
xwcp vcp vss cparasitic c=60f
xwbn vbn vss cparasitic c=60f
xwcn vcn vss cparasitic c=60f
xwtr vtrim vss cparasitic c=60f
xwgpp gcpp vss cparasitic c=60f
xwgpn gcpn vss cparasitic c=60f
xwgnp gcnp vss cparasitic c=60f
xwgnn gcnn vss cparasitic c=60f
xwrp refp vss cparasitic c=20f $ references run to both lines of a side
xwrn refn vss cparasitic c=20f
.ends rs_core
