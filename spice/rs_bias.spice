* bias for the current path, lines from unit replicas and diode chains

.subckt rs_bias_ncell d g s n=1
* composite nmos, the lower device runs in triode and the upper one cascodes it
xtop d g m s sg13_lv_nmos w={2u*n} l=1u ng={n} $ 7.14 uA per cell, flat within 1.5%/V above 0.45 V
xbot m g s s sg13_lv_nmos w={0.5u*n} l=2u ng={n} $ w/l 0.25, runs in triode
.ends rs_bias_ncell

.subckt rs_bias_hcell d g s n=1
* quarter-area cell for the charge helpers, keeps the nref load small for start-up
xtop d g m s sg13_lv_nmos w={1u*n} l=0.5u ng={n} $ same w/l as rs_bias_ncell
xbot m g s s sg13_lv_nmos w={0.25u*n} l=1u ng={n} $ same w/l as rs_bias_ncell
.ends rs_bias_hcell

.subckt rs_bias vdd vss iref pd charge fast vbp vcp vbn vcn vbc

* control inverters
xpdbp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum, static
xpdbn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum, static
xchbp chgb charge vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the helper supply switches
xchbn chgb charge vss vss sg13_lv_nmos w=1u l=0.13u $ drives the helper supply switches
xfsbp fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum, static
xfsbn fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum, static

* iref input, seven cells of 7.14 uA
xirefn iref pdb nref vss sg13_lv_nmos w=8u l=0.13u ng=2 $ pass gate, nmos alone starves near 0.65 V
xirefp iref pd nref vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ pass gate
xin nref nref vss rs_bias_ncell n=7 $ 50 uA in
xnref nref pd vss vss sg13_lv_nmos w=1u l=0.13u $ holds every leg off in power-down

* unit current into the pmos replica, two cells slow, eight fast
xlbp1 vbp nref vss rs_bias_ncell n=2 $ 14.3 uA
xlbp2 lbp2 nref vss rs_bias_ncell n=6 $ 42.9 uA more in the fast range
xsbp2 vbp fast lbp2 vss sg13_lv_nmos w=4u l=0.13u $ leg switch

* pmos replica in array order, its cascode drain closes the loop on vbp
xrps rpa vbp vdd vdd sg13_lv_pmos w=100u l=2u ng=10 $ array source
xrpw rpy vss rpa vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ unit switch, on
xrpc vbp vcp rpy vdd sg13_lv_pmos w=20u l=0.5u ng=2 $ unit cascode

* vbp charge helper, three replicas at three units
xhps hps chgb vdd vdd sg13_lv_pmos w=200u l=0.13u ng=20 $ supply switch, 2 mV drop at 171 uA
xhpa hpa vbp hps vdd sg13_lv_pmos w=300u l=2u ng=30 $ 3x source
xhpw hpy vss hpa vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ 3x switch
xhpc vbp vcp hpy vdd sg13_lv_pmos w=60u l=0.5u ng=6 $ 3x cascode
xlh1 lh1 nref vss rs_bias_ncell n=6 $ 3x slow unit
xsh1 vbp charge lh1 vss sg13_lv_nmos w=4u l=0.13u $ leg switch
xlh2 lh2 nref vss rs_bias_ncell n=18 $ 3x fast unit, remainder
xsh2 lh2a fast lh2 vss sg13_lv_nmos w=8u l=0.13u $ leg switch
xsh3 vbp charge lh2a vss sg13_lv_nmos w=8u l=0.13u $ leg switch

* pmos unit copy feeding the nmos replica
xnps npa vbp vdd vdd sg13_lv_pmos w=100u l=2u ng=10 $ array source
xnpw npy vss npa vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ unit switch, on
xnpc vbn vcp npy vdd sg13_lv_pmos w=20u l=0.5u ng=2 $ unit cascode
* nmos replica in array order, gate taken from the cascode drain
xnnc vbn vcn nny vss sg13_lv_nmos w=10u l=0.5u ng=1 $ unit cascode
xnnw nny vdd nnx vss sg13_lv_nmos w=4u l=0.13u ng=1 $ unit switch, on
xnns nnx vbn vss vss sg13_lv_nmos w=25u l=7u ng=2 $ array source
xnnt nnx vbn vss vss sg13_lv_nmos w=3u l=7u ng=1 $ trim leg at vbn

* vbn charge helper, three units on both sides
xhns hns chgb vdd vdd sg13_lv_pmos w=200u l=0.13u ng=20 $ supply switch
xhnpa hnpa vbp hns vdd sg13_lv_pmos w=300u l=2u ng=30 $ 3x source
xhnpw hnpy vss hnpa vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ 3x switch
xhnpc vbn vcp hnpy vdd sg13_lv_pmos w=60u l=0.5u ng=6 $ 3x cascode
xhnnc vbn vcn hnny vss sg13_lv_nmos w=30u l=0.5u ng=3 $ 3x cascode
xhnnw hnny vdd hnnx vss sg13_lv_nmos w=12u l=0.13u ng=3 $ 3x switch
xhnns hnnx vbn hng vss sg13_lv_nmos w=75u l=7u ng=6 $ 3x source
xhnnt hnnx vbn hng vss sg13_lv_nmos w=9u l=7u ng=3 $ 3x trim leg
xhng hng charge vss vss sg13_lv_nmos w=100u l=0.13u ng=10 $ ground switch, 1 mV drop

* vcp, switch and cascode at the fast unit density below a 0.17 V drop
xra vdd cpr vss rppd w=1u l=46u $ 12 kohm at 14.3 uA sets the source vsd
xcpw cpy vss cpr vdd sg13_lv_pmos w=2u l=0.13u $ quarter switch, matches the unit switch drop
xdcp vcp vcp cpy vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ quarter cascode at a quarter of 57 uA
xlcp vcp nref vss rs_bias_ncell n=2 $ 14.3 uA, both ranges
* vcp charge helper, three times
xhcs hcs chgb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 $ supply switch
xhra hcs hcr vss rppd w=3u l=46u $ 3x conductance
xhcpw hcy vss hcr vdd sg13_lv_pmos w=6u l=0.13u $ 3x switch
xhdcp vcp vcp hcy vdd sg13_lv_pmos w=15u l=0.5u ng=2 $ 3x diode
xlhcp lhcp nref vss rs_bias_hcell n=6 $ 3x current
xshcp vcp charge lhcp vss sg13_lv_nmos w=4u l=0.13u $ leg switch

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
* vcn charge helper, three times
xhpcs hpcs chgb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ supply switch
xhpcn vcn pf hpcs vdd sg13_lv_pmos w=12u l=0.5u ng=2 $ about 43 uA, short to keep the pf load small
xhdcn vcn vcn hcny vss sg13_lv_nmos w=7.5u l=0.5u ng=1 $ 3x diode
xhcnw hcny vdd hcnr vss sg13_lv_nmos w=3u l=0.13u $ 3x switch
xhrc1 hcnr hcnm vss rppd w=3u l=40u $ 3x conductance
xhrc2 hcnm hcng vss rppd w=3u l=19u $ 3x conductance
xhsrc hcnm fastb hcng vss sg13_lv_nmos w=12u l=0.13u $ slow-range short
xhcng hcng charge vss vss sg13_lv_nmos w=8u l=0.13u ng=1 $ ground switch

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
