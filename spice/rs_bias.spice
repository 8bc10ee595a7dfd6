* bias for the current path, lines from unit replicas and diode chains

.subckt rs_bias_ncell d g s n=1
* composite nmos, the lower device runs in triode and the upper one cascodes it
xtop d g m s sg13_lv_nmos w={2u*n} l=1u ng={n} $ 7.14 uA per cell, flat within 1.5%/V above 0.45 V
xbot m g s s sg13_lv_nmos w={0.5u*n} l=2u ng={n} $ w/l 0.25, runs in triode
.ends rs_bias_ncell

.subckt rs_bias_punit vdd g sw c d
* pmos unit in array order, source, switch and cascode
xsrc x g vdd vdd sg13_lv_pmos w=100u l=2u ng=10 $ array source
xsw y sw x vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ unit switch
xcas d c y vdd sg13_lv_pmos w=20u l=0.5u ng=2 $ unit cascode
.ends rs_bias_punit

.subckt rs_bias_nunit vss g sw c d
* nmos unit in array order, source with trim leg at g, switch and cascode
xcas d c y vss sg13_lv_nmos w=10u l=0.5u ng=1 $ unit cascode
xsw y sw x vss sg13_lv_nmos w=4u l=0.13u ng=1 $ unit switch
xsrc x g vss vss sg13_lv_nmos w=25u l=7u ng=2 $ array source
xtrim x g vss vss sg13_lv_nmos w=3u l=7u ng=1 $ trim leg at vbn
.ends rs_bias_nunit

.subckt rs_bias vdd vss iref pd charge fast vbp vcp vbn vcn vbc

* control inverters
xpdbp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum, static
xpdbn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum, static
xchbp chgb charge vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the line switches
xchbn chgb charge vss vss sg13_lv_nmos w=1u l=0.13u $ drives the line switches
xfsbp fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum, static
xfsbn fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum, static
* the helper legs follow the line switches by a few hundred ps, so at the release the lines
* are cut off before a helper node moves
xdl1p dla chgb vdd vdd sg13_lv_pmos w=0.5u l=1u $ slow on purpose
xdl1n dla chgb vss vss sg13_lv_nmos w=0.5u l=1u $ slow on purpose
xdl2p chdb dla vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum
xdl2n chdb dla vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum
xdl3p chd chdb vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives the leg switches
xdl3n chd chdb vss vss sg13_lv_nmos w=2u l=0.13u $ drives the leg switches

* iref input, seven cells of 7.14 uA
xirefn iref pdb nref vss sg13_lv_nmos w=8u l=0.13u ng=2 $ pass gate, nmos alone starves near 0.65 V
xirefp iref pd nref vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ pass gate
xin nref nref vss rs_bias_ncell n=7 $ 50 uA in
xnref nref pd vss vss sg13_lv_nmos w=1u l=0.13u $ holds every leg off in power-down

* unit current into the pmos replica, two cells slow, eight fast
xlbp1 vbp nref vss rs_bias_ncell n=2 $ 14.3 uA
xlbp2 lbp2 nref vss rs_bias_ncell n=6 $ 42.9 uA more in the fast range
xsbp2 vbp fast lbp2 vss sg13_lv_nmos w=4u l=0.13u $ leg switch
xrp vdd vbp vss vcp vbp rs_bias_punit $ replica, its cascode drain closes the loop on vbp

* vbp charge helper, six replicas on their own node
* the helper cascodes take the vcp helper node, so the helper's release does not couple into vcp
xhp1 vdd hbp vss hcp hbp rs_bias_punit $ six units at the unit density
xhp2 vdd hbp vss hcp hbp rs_bias_punit $ as xhp1
xhp3 vdd hbp vss hcp hbp rs_bias_punit $ as xhp1
xhp4 vdd hbp vss hcp hbp rs_bias_punit $ as xhp1
xhp5 vdd hbp vss hcp hbp rs_bias_punit $ as xhp1
xhp6 vdd hbp vss hcp hbp rs_bias_punit $ as xhp1
xhsa hbp chd hsa vss sg13_lv_nmos w=8u l=0.13u $ leg switch
xhna hsa nh vss vss sg13_lv_nmos w=7.5u l=0.5u ng=3 $ six slow units from the helper mirror
xhsb hbp chd hsb vss sg13_lv_nmos w=16u l=0.13u $ leg switch
xhsc hsb fast hsc vss sg13_lv_nmos w=16u l=0.13u $ leg switch
xhnb hsc nh vss vss sg13_lv_nmos w=22.5u l=0.5u ng=9 $ six fast units, remainder
xtbpn vbp charge hbp vss sg13_lv_nmos w=24u l=0.13u ng=4 $ line switch, well below the 250 ohm of the seven diodes
xtbpp vbp chgb hbp vdd sg13_lv_pmos w=48u l=0.13u ng=8 $ line switch, cancels most of the nmos charge
xclhp hbp chd vdd vdd sg13_lv_pmos w=1u l=0.13u $ parks the helper off

* pmos unit copy feeding the nmos replica
xnp vdd vbp vss vcp vbn rs_bias_punit $ copy of the unit
xrn vss vbn vdd vcn vbn rs_bias_nunit $ nmos replica, gate taken from the cascode drain

* helper mirror, short devices for a light and fast gate node, its ratio error only shifts
* the lines during charge
xlpfh lpfh nref vss rs_bias_ncell n=8 $ 57 uA in both ranges
* the cells are steered to vdd after charge and never cut off, because a cut leg
* kicks nref by 50 mV through the cells' gate charge
xspfh pfh chd lpfh vss sg13_lv_nmos w=8u l=0.13u $ leg switch
xdpfh vdd chdb lpfh vss sg13_lv_nmos w=8u l=0.13u $ steers the cells to vdd after charge
xpfh pfh pfh vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ 57 uA
xpnh nh pfh vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ 57 uA into the nmos side
xnh nh nh vss vss sg13_lv_nmos w=5u l=0.5u ng=2 $ 57 uA
xclpf pfh chd vdd vdd sg13_lv_pmos w=1u l=0.13u $ parks the mirror off
xclnh nh chdb vss vss sg13_lv_nmos w=1u l=0.13u $ parks the mirror off

* vbn charge helper, six nmos replicas fed from the helper mirror, so it does not wait for vbp
* the helper cascodes take the vcn helper node for the same reason as on the pmos side
xfha fha pfh vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3 $ six slow units
xsfha hbn vss fha vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ matches xsfhb
xfhb fhb pfh vdd vdd sg13_lv_pmos w=45u l=0.5u ng=9 $ six fast units, remainder
xsfhb hbn fastb fhb vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ fast-range leg switch
xhn1 vss hbn vdd hcn hbn rs_bias_nunit $ six units at the unit density
xhn2 vss hbn vdd hcn hbn rs_bias_nunit $ as xhn1
xhn3 vss hbn vdd hcn hbn rs_bias_nunit $ as xhn1
xhn4 vss hbn vdd hcn hbn rs_bias_nunit $ as xhn1
xhn5 vss hbn vdd hcn hbn rs_bias_nunit $ as xhn1
xhn6 vss hbn vdd hcn hbn rs_bias_nunit $ as xhn1
xtbnn vbn charge hbn vss sg13_lv_nmos w=24u l=0.13u ng=4 $ line switch, well below the diodes' 1/gm
xtbnp vbn chgb hbn vdd sg13_lv_pmos w=48u l=0.13u ng=8 $ line switch, cancels most of the nmos charge
xclhn hbn chdb vss vss sg13_lv_nmos w=1u l=0.13u $ parks the helper off

* vcp, switch and cascode at the fast unit density below a 0.17 V drop
xra vdd cpr vss rppd w=1u l=46u $ 12 kohm at 14.3 uA sets the source vsd
xcpw cpy vss cpr vdd sg13_lv_pmos w=2u l=0.13u $ quarter switch, matches the unit switch drop
xdcp vcp vcp cpy vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ quarter cascode at a quarter of 57 uA
xlcp vcp nref vss rs_bias_ncell n=2 $ 14.3 uA, both ranges
* vcp charge helper, three copies of the chain
xhraa vdd hcr vss rppd w=1u l=46u $ same resistor as xra
xhrab vdd hcr vss rppd w=1u l=46u $ as xhraa
xhrac vdd hcr vss rppd w=1u l=46u $ as xhraa
xhcpwa hcy vss hcr vdd sg13_lv_pmos w=2u l=0.13u $ same switch as xcpw
xhcpwb hcy vss hcr vdd sg13_lv_pmos w=2u l=0.13u $ as xhcpwa
xhcpwc hcy vss hcr vdd sg13_lv_pmos w=2u l=0.13u $ as xhcpwa
xhdcpa hcp hcp hcy vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ same diode as xdcp
xhdcpb hcp hcp hcy vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ as xhdcpa
xhdcpc hcp hcp hcy vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ as xhdcpa
xshcp hcp chd lhcp vss sg13_lv_nmos w=4u l=0.13u $ leg switch
xlhcp lhcp nh vss vss sg13_lv_nmos w=3.8u l=0.5u $ 43 uA from the helper mirror
xtcpn vcp charge hcp vss sg13_lv_nmos w=2u l=0.13u $ line switch
xtcpp vcp chgb hcp vdd sg13_lv_pmos w=4u l=0.13u $ line switch

* pmos mirror for the nmos-side chains
xlpf pf nref vss rs_bias_ncell n=2 $ 14.3 uA
xpf pf pf vdd vdd sg13_lv_pmos w=8u l=1u ng=1 $ 14.3 uA per 8 um

* vcn, cascode and switch at the fast unit density above a 0.22 V drop (0.15 V slow)
* the slow range shorts part of the resistor because the replica cascode below vbn
* otherwise leaves saturation at ff_hot, where vbn falls to about 0.27 V
xpcn vcn pf vdd vdd sg13_lv_pmos w=8u l=1u ng=1 $ 14.3 uA
xdcn vcn vcn cny vss sg13_lv_nmos w=2.5u l=0.5u ng=1 $ quarter cascode
xcnw cny vdd cnr vss sg13_lv_nmos w=1u l=0.13u $ quarter switch, matches the unit switch drop
xrc1 cnr cnm vss rppd w=1u l=40u $ 10.5 kohm, 0.15 V in the slow range
xrc2 cnm vss vss rppd w=1u l=19u $ 4.9 kohm more in the fast range
xsrc cnm fastb vss vss sg13_lv_nmos w=4u l=0.13u $ slow-range short
* vcn charge helper, three copies of the chain
xhpcn hcn pfh vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=1 $ 43 uA from the helper mirror
xhdcna hcn hcn hcny vss sg13_lv_nmos w=2.5u l=0.5u ng=1 $ same diode as xdcn
xhdcnb hcn hcn hcny vss sg13_lv_nmos w=2.5u l=0.5u ng=1 $ as xhdcna
xhdcnc hcn hcn hcny vss sg13_lv_nmos w=2.5u l=0.5u ng=1 $ as xhdcna
xhcnwa hcny vdd hcnr vss sg13_lv_nmos w=1u l=0.13u $ same switch as xcnw
xhcnwb hcny vdd hcnr vss sg13_lv_nmos w=1u l=0.13u $ as xhcnwa
xhcnwc hcny vdd hcnr vss sg13_lv_nmos w=1u l=0.13u $ as xhcnwa
xhrc1a hcnr hcnm vss rppd w=1u l=40u $ same resistor as xrc1
xhrc1b hcnr hcnm vss rppd w=1u l=40u $ as xhrc1a
xhrc1c hcnr hcnm vss rppd w=1u l=40u $ as xhrc1a
xhrc2a hcnm vss vss rppd w=1u l=19u $ same resistor as xrc2
xhrc2b hcnm vss vss rppd w=1u l=19u $ as xhrc2a
xhrc2c hcnm vss vss rppd w=1u l=19u $ as xhrc2a
xhsrc hcnm fastb vss vss sg13_lv_nmos w=12u l=0.13u $ slow-range short
xtcnn vcn charge hcn vss sg13_lv_nmos w=2u l=0.13u $ line switch
xtcnp vcn chgb hcn vdd sg13_lv_pmos w=4u l=0.13u $ line switch

* vbc, 10 uA in the reference diode
xpbc vbc pf vdd vdd sg13_lv_pmos w=5.6u l=1u ng=1 $ 10 uA
xdbc vbc vbc vss vss sg13_lv_nmos w=2u l=1u ng=1 $ reference diode as defined for rs_cmloop

* power-down clamps
xoffbp vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u $ off rail
xoffcp vcp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u $ off rail
xoffpf pf pdb vdd vdd sg13_lv_pmos w=1u l=0.13u $ mirror off
xoffbn vbn pd vss vss sg13_lv_nmos w=2u l=0.13u $ off rail
xoffcn vcn pd vss vss sg13_lv_nmos w=2u l=0.13u $ off rail
xoffbc vbc pd vss vss sg13_lv_nmos w=1u l=0.13u $ off rail
.ends rs_bias
