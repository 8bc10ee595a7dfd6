core_dc: static codes, outputs swept 0.40 to 0.80 V
.param fast=1 stuck=0
.param vsup={vdd}
.include ../../spice/rs_bias.spice
.include ../../spice/rs_core.spice

vdd vdd 0 {vsup}
vpd pd 0 0
vch charge 0 {stuck*vsup}
vfast fast 0 {fast*vsup}

* reference through a kit pmos mirror
iref0 sd 0 50u
xm1 sd sd vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xm2 irefm sd vdd vdd sg13_lv_pmos w=40u l=2u ng=4
vmref irefm iref 0

xbias vdd 0 iref pd charge fast vbp vcp vbn vcn vbc rs_bias
xcore vdd 0 vbp vcp vbn vcn vbn 0 charge fast gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1 p n rs_core

* static full-swing gate drive, 10 ohm to the selected rail
.subckt gate g on off
ron g on 10
roff g off 1e12
.ends gate
xgpp4 gpp4 0 vdd gate
xgpn4 gpn4 0 vdd gate
xgnp4 gnp4 vdd 0 gate
xgnn4 gnn4 vdd 0 gate
xgpp2 gpp2 0 vdd gate
xgpn2 gpn2 0 vdd gate
xgnp2 gnp2 vdd 0 gate
xgnn2 gnn2 vdd 0 gate
xgpp1 gpp1 0 vdd gate
xgpn1 gpn1 0 vdd gate
xgnp1 gnp1 vdd 0 gate
xgnn1 gnn1 vdd 0 gate

vmp outp p 0
vmn outn n 0
vop outp 0 0.6
evon outn 0 outp 0 1

.control
let on = 10
let off = 1e12
let k = 0
while k < 8
  let b4 = floor(k/4)
  let b2 = floor((k - 4*b4)/2)
  let b1 = k - 4*b4 - 2*b2
  let r1 = off - b4*(off - on)
  let r0 = on + b4*(off - on)
  alter r.xgpp4.ron = r1
  alter r.xgpp4.roff = r0
  alter r.xgpn4.ron = r0
  alter r.xgpn4.roff = r1
  alter r.xgnn4.ron = r1
  alter r.xgnn4.roff = r0
  alter r.xgnp4.ron = r0
  alter r.xgnp4.roff = r1
  let r1 = off - b2*(off - on)
  let r0 = on + b2*(off - on)
  alter r.xgpp2.ron = r1
  alter r.xgpp2.roff = r0
  alter r.xgpn2.ron = r0
  alter r.xgpn2.roff = r1
  alter r.xgnn2.ron = r1
  alter r.xgnn2.roff = r0
  alter r.xgnp2.ron = r0
  alter r.xgnp2.roff = r1
  let r1 = off - b1*(off - on)
  let r0 = on + b1*(off - on)
  alter r.xgpp1.ron = r1
  alter r.xgpp1.roff = r0
  alter r.xgpn1.ron = r0
  alter r.xgpn1.roff = r1
  alter r.xgnn1.ron = r1
  alter r.xgnn1.roff = r0
  alter r.xgnp1.ron = r0
  alter r.xgnp1.roff = r1
  dc vop 0.40 0.80 0.01
  if k = 0
    wrdata core_dc_lines.txt v(vbp) v(vcp) v(vbn) v(vcn) v(vbc) i(vdd) i(vmref) v(xcore.gcpp) v(xcore.gcpn) v(xcore.gcnp) v(xcore.gcnn)
  end
  wrdata core_dc_code{$&k}.txt i(vmp) i(vmn) v(xcore.xp4) v(xcore.xn4)
  let k = k + 1
end
.endc
.end
