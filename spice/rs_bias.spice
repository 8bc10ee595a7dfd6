* bias for the current path, lines from unit replicas and diode chains

.subckt rs_bias_ncell d g s n=1
* composite nmos, the lower device runs in triode and the upper one cascodes it
xtop d g m s sg13_lv_nmos w={2u*n} l=1u ng={n} $ 7.14 uA per cell, flat within 1.5%/V above 0.45 V
xbot m g s s sg13_lv_nmos w={0.5u*n} l=2u ng={n} $ w/l 0.25, runs in triode
.ends rs_bias_ncell

.subckt rs_bias_punit vdd g sw c d n=1
* n pmos units in array order, source, switch and cascode
xsrc x g vdd vdd sg13_lv_pmos w={100u*n} l=2u ng={10*n} $ array source
xsw y sw x vdd sg13_lv_pmos w={8u*n} l=0.13u ng={2*n} $ unit switch
xcas d c y vdd sg13_lv_pmos w={20u*n} l=0.5u ng={2*n} $ unit cascode
.ends rs_bias_punit

.subckt rs_bias_nunit vss g sw c d n=1
* n nmos units in array order, source with trim leg at g, switch and cascode
xcas d c y vss sg13_lv_nmos w={10u*n} l=0.5u ng={n} $ unit cascode
xsw y sw x vss sg13_lv_nmos w={4u*n} l=0.13u ng={n} $ unit switch
xsrc x g vss vss sg13_lv_nmos w={25u*n} l=7u ng={2*n} $ array source
xtrim x g vss vss sg13_lv_nmos w={3u*n} l=7u ng={n} $ trim leg at vbn
.ends rs_bias_nunit

.subckt rs_bias vdd vss iref pd charge fast vbp vcp vbn vcn vbc

* control inverters
xpdbp pdb pd vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives the vbn kick
xpdbn pdb pd vss vss sg13_lv_nmos w=2u l=0.13u $ drives the vbn kick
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
xdl4p chddb chd vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum
xdl4n chddb chd vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum
xdl5p chdd chddb vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the helper gate kick
xdl5n chdd chddb vss vss sg13_lv_nmos w=1u l=0.13u $ drives the helper gate kick

* iref input, seven cells of 7.14 uA
xirefn iref pdb nref vss sg13_lv_nmos w=8u l=0.13u ng=2 $ pass gate, nmos alone starves near 0.65 V
xirefp iref pd nref vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ pass gate
xin nref nref vss rs_bias_ncell n=7 $ 50 uA in
xnref nref pd vss vss sg13_lv_nmos w=1u l=0.13u $ holds every leg off in power-down

* vbp replica of four units, so the line recovers from a kick in about 10 ns
xlbp1 vbp nref vss rs_bias_ncell n=8 $ 57 uA
xlbp2 lbp2 nref vss rs_bias_ncell n=24 $ 171 uA more in the fast range
xsbp2 vbp fast lbp2a vss sg13_lv_nmos w=16u l=0.13u ng=4 $ leg switch
xsbp2a lbp2a pdb lbp2 vss sg13_lv_nmos w=16u l=0.13u ng=4 $ stacks the leg off in power-down, 60 nA at ff_hot otherwise
xrp vdd vbp vss vcp vbp rs_bias_punit n=4 $ replica, its cascode drain closes the loop on vbp

* vbn replica of four units from a copy of the pmos replica
* the line would slew 0.3 to 0.5 V on the helper's current, so the wake lifts it about
* 0.2 V through a capacitor first
xkbn vbn pdb cap_cmim w=52u l=52u $ 4 pF
xnp vdd vbp pd vcp vbn rs_bias_punit n=4 $ copy of the replica, its switch opens in power-down against leakage into vbn
xrn vss vbn vdd vcn vbn rs_bias_nunit n=4 $ nmos replica, gate taken from the cascode drain

* helper cells on their own gate node
* a cell cut at its drain kicks its gate by 50 mV, so the helper cells share nref only
* during charge and are turned off from their own gate after the gate switch opens; the
* charge edge lifts the gate through a capacitor to near its level, so nref does not sag
xhgn hg chd nref vss sg13_lv_nmos w=4u l=0.13u $ gate switch
xhgp hg chdb nref vdd sg13_lv_pmos w=8u l=0.13u $ gate switch
xhgoff hg chdb vss vss sg13_lv_nmos w=0.5u l=0.5u $ weak, so the switch opens first
xkhg hg chdd cap_cmim w=26u l=26u $ 1 pF, lifts hg and nref together close to their level

* helper mirror
xlpfh lpfh hg vss rs_bias_ncell n=8 $ 57 uA
xspfh pfh chd lpfh vss sg13_lv_nmos w=8u l=0.13u $ leg switch, stacks the cells off in power-down
xpfh pfh pfh vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 57 uA, 1 um for the ratio at a light gate node
xclpf pfh chd vdd vdd sg13_lv_pmos w=1u l=0.13u $ parks the mirror off
* the mirror gate would slew for about 15 ns on 57 uA, so the charge edge throws it most of
* the way down through a capacitor and the diode takes it from there
xkpf pfh chdb cap_cmim w=37u l=37u $ 2 pF, about the gate load of the mirror when off

* vbp charge helper, 114 uA into two units (fast) or eight (slow) on its own node
* the helper cascodes take the vcp helper node, so the helper's release does not couple into vcp
xhlp lhbp hg vss rs_bias_ncell n=16 $ 114 uA in both ranges, each cell on hg slows nref
xshbp hbp chd lhbp vss sg13_lv_nmos w=16u l=0.13u ng=4 $ leg switch, as xspfh
xhp vdd hbp vss hcp hbp rs_bias_punit n=2 $ two units at the unit density
xhps vdd hbp fast hcp hbp rs_bias_punit n=6 $ six more in the slow range
xtbpn vbp charge hbp vss sg13_lv_nmos w=24u l=0.13u ng=4 $ line switch, well below the diodes' 1/gm
xtbpp vbp chgb hbp vdd sg13_lv_pmos w=48u l=0.13u ng=8 $ line switch, cancels most of the nmos charge
xclhp hbp chd vdd vdd sg13_lv_pmos w=1u l=0.13u $ parks the helper off

* vbn charge helper, 684 uA into twelve units (fast) or 228 uA into sixteen (slow)
* the nmos units carry three times the gate charge of the pmos units, and the common-mode
* loop presets its integrator from vbn during charge
xhpn hbn pfh vdd vdd sg13_lv_pmos w=80u l=1u ng=16 $ 228 uA
xhpnf hbnf pfh vdd vdd sg13_lv_pmos w=160u l=1u ng=32 $ 456 uA more in the fast range
xshnf hbn fastb hbnf vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ leg switch
xhn vss hbn vdd hcn hbn rs_bias_nunit n=12 $ twelve units at the unit density
xhns vss hbn fastb hcn hbn rs_bias_nunit n=4 $ four more in the slow range
xtbnn vbn charge hbn vss sg13_lv_nmos w=24u l=0.13u ng=4 $ line switch, well below the diodes' 1/gm
xtbnp vbn chgb hbn vdd sg13_lv_pmos w=48u l=0.13u ng=8 $ line switch, cancels most of the nmos charge
xclhn hbn chdb vss vss sg13_lv_nmos w=1u l=0.13u $ parks the helper off

* vcp, switch and cascode at the fast unit density below a 0.17 V drop
xra vdd cpr vss rppd w=1u l=46u $ 12 kohm at 14.3 uA sets the source vsd
xcpw cpy vss cpr vdd sg13_lv_pmos w=2u l=0.13u $ quarter switch, matches the unit switch drop
xdcp vcp vcp cpy vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ quarter cascode at a quarter of 57 uA
xlcp vcp nref vss rs_bias_ncell n=2 $ 14.3 uA, both ranges
* vcp charge helper, six copies of the chain, because the core also presets its cascode
* lines from vcp during charge
xhra vdd hcr vss rppd w=6u l=46u $ six copies of xra
xhcpw hcy vss hcr vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ six copies of xcpw
xhdcp hcp hcp hcy vdd sg13_lv_pmos w=30u l=0.5u ng=6 $ six copies of xdcp
xlhcp lhcp hg vss rs_bias_ncell n=12 $ 86 uA
xshcp hcp chd lhcp vss sg13_lv_nmos w=8u l=0.13u ng=2 $ leg switch, as xspfh
xtcpn vcp charge hcp vss sg13_lv_nmos w=8u l=0.13u ng=2 $ line switch
xtcpp vcp chgb hcp vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ line switch

* pmos mirror for the nmos-side chains
xlpf pf nref vss rs_bias_ncell n=2 $ 14.3 uA
xpf pf pf vdd vdd sg13_lv_pmos w=8u l=1u ng=1 $ 14.3 uA per 8 um

* vcn, cascode and switch at the fast unit density above a 0.19 V drop in the fast range and
* 0.26 V in the slow range. the slow range once shorted part of the resistor (0.15 V), for the
* replica cascode below vbn at ff_hot; there the unit source ran close to its triode edge, and
* its drain capacitance and output conductance made the sinks' slope recover over several clocks
* after each reversal. in the fast range 0.19 V balances the up and down slopes best at ff_hot
xpcn vcn pf vdd vdd sg13_lv_pmos w=8u l=1u ng=1 $ 14.3 uA
xdcn vcn vcn cny vss sg13_lv_nmos w=2.5u l=0.5u ng=1 $ quarter cascode
xcnw cny vdd cnr vss sg13_lv_nmos w=1u l=0.13u $ quarter switch, matches the unit switch drop
xrc1 cnr cnm vss rppd w=1u l=40u $ 10.5 kohm
xrc2 cnm vss vss rppd w=1u l=30u $ 7.7 kohm more, 0.26 V at 14.3 uA in the slow range
xrc3 cnm cnf vss rppd w=1u l=17u $ 4.4 kohm across xrc2 in the fast range, 0.19 V
xsrc cnf fast vss vss sg13_lv_nmos w=4u l=0.13u $ fast-range switch, about 3% of xrc3
* vcn charge helper, twelve copies of the chain for the same reason as on vcp
xhpcn hcn pfh vdd vdd sg13_lv_pmos w=60u l=1u ng=12 $ 171 uA from the helper mirror
xhdcn hcn hcn hcny vss sg13_lv_nmos w=30u l=0.5u ng=12 $ twelve copies of xdcn
xhcnw hcny vdd hcnr vss sg13_lv_nmos w=12u l=0.13u ng=12 $ twelve copies of xcnw
xhrc1 hcnr hcnm vss rppd w=12u l=40u $ twelve copies of xrc1
xhrc2 hcnm vss vss rppd w=12u l=30u $ twelve copies of xrc2
xhrc3 hcnm hcnf vss rppd w=12u l=17u $ twelve copies of xrc3
xhsrc hcnf fast vss vss sg13_lv_nmos w=48u l=0.13u ng=4 $ twelve copies of xsrc
xtcnn vcn charge hcn vss sg13_lv_nmos w=8u l=0.13u ng=2 $ line switch
xtcnp vcn chgb hcn vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ line switch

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
