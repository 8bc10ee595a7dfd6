bias_startup: power-down release with 40 ns of charge, then settling of every line
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2 range=1
.include sg13g2_stdcell.spice
.include ../../spice/rs_bias.spice
.include ../../spice/rs_core.spice
* rshunt keeps the floating nodes of power-down solvable at ss_cold, where the
* transient otherwise stalls near 10 ns; it adds well under 1 nA to the supply reading
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vsup}
* the bias has its own supply source, so its power-down leakage reads apart from the core's
vddb vddb 0 {vsup}
vsys sys 0 {vsup}
vpd pd 0 pwl(0 {vsup} 20n {vsup} 20.03n 0)
vch charge 0 pwl(0 0 20n 0 20.03n {vsup} 60n {vsup} 60.03n 0)
vfast fast 0 {range*vsup}

* reference through a kit pmos mirror on its own supply
iref0 sd 0 50u
xm1 sd sd sys sys sg13_lv_pmos w=40u l=2u ng=4
xm2 irefm sd sys sys sg13_lv_pmos w=40u l=2u ng=4
vmref irefm iref 0

xbias vddb 0 iref pd charge fast vbp vcp vbn vcn vbc rs_bias

* code 6 held with full-swing gates
xcore vdd 0 vbp vcp vbn vcn vbn pd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 p n rs_core

* outputs held at mid window
vmp outp p 0
vmn outn n 0
vop outp 0 0.6
von outn 0 0.6

.save v(vbp) v(vcp) v(vbn) v(vcn) v(vbc) i(vdd) i(vmref) i(vmp) i(vmn) i(vddb)
.control
tran 50p 600n
wrdata bias_startup.txt v(vbp) v(vcp) v(vbn) v(vcn) v(vbc) i(vdd) i(vmref) i(vmp) i(vmn) i(vddb)
.endc
.end
