core_toggle: code 3 and 4 alternate with 30 ps full-swing gate edges and 6 ns holds, outputs held apart by 0.3 V
.param fast=1
.param vsup={vdd}
.csparam vsup={vsup}
.include ../../spice/rs_bias.spice
.include ../../spice/rs_core.spice

vdd vdd 0 {vsup}
vpd pd 0 0
vch charge 0 0
vfast fast 0 {fast*vsup}

* reference through a kit pmos mirror
iref0 sd 0 50u
xm1 sd sd vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xm2 iref sd vdd vdd sg13_lv_pmos w=40u l=2u ng=4

xbias vdd 0 iref pd charge fast vbp vcp vbn vcn vbc rs_bias
xcore vdd 0 vbp vcp vbn vcn vbn 0 charge fast gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1 p n rs_core

* gate drive, ideal edges through 200 ohm
* s4 high is code 4 (bit 4 set), low is code 3; every bit toggles at each edge
vs4 s4 0 pulse(0 {vsup} 2n 30p 30p 5.97n 12n)
vs4b s4b 0 pulse({vsup} 0 2n 30p 30p 5.97n 12n)
rgpp4 s4b gpp4 200
rgpn4 s4 gpn4 200
rgnp4 s4b gnp4 200
rgnn4 s4 gnn4 200
rgpp2 s4 gpp2 200
rgpn2 s4b gpn2 200
rgnp2 s4 gnp2 200
rgnn2 s4b gnn2 200
rgpp1 s4 gpp1 200
rgpn1 s4b gpn1 200
rgnp1 s4 gnp1 200
rgnn1 s4b gnn1 200

vmp outp p 0
vmn outn n 0
vop outp 0 0.45
von outn 0 0.75

.save i(vmp) i(vmn) v(s4) i(vdd)
.control
tran 2p 38n
wrdata core_toggle_a.txt i(vmp) i(vmn) v(s4) i(vdd)
alter @vs4[pulse] = [ $&vsup $&vsup 2n 30p 30p 5.97n 12n ]
alter @vs4b[pulse] = [ 0 0 2n 30p 30p 5.97n 12n ]
op
wrdata core_toggle_a4.txt i(vmp) i(vmn)
alter @vs4[pulse] = [ 0 0 2n 30p 30p 5.97n 12n ]
alter @vs4b[pulse] = [ $&vsup $&vsup 2n 30p 30p 5.97n 12n ]
op
wrdata core_toggle_a3.txt i(vmp) i(vmn)
alter vop dc=0.75
alter von dc=0.45
op
wrdata core_toggle_b3.txt i(vmp) i(vmn)
alter @vs4[pulse] = [ $&vsup $&vsup 2n 30p 30p 5.97n 12n ]
alter @vs4b[pulse] = [ 0 0 2n 30p 30p 5.97n 12n ]
op
wrdata core_toggle_b4.txt i(vmp) i(vmn)
alter @vs4[pulse] = [ 0 $&vsup 2n 30p 30p 5.97n 12n ]
alter @vs4b[pulse] = [ $&vsup 0 2n 30p 30p 5.97n 12n ]
tran 2p 38n
wrdata core_toggle_b.txt i(vmp) i(vmn) v(s4) i(vdd)
.endc
.end
