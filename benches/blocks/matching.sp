Rudder-Slope unit matching: the current of every source and sink unit at its operating point
.include ../../spice/rs_bias.spice
.include ../../spice/rs_array.spice
.include ../harness.spice

.param fast=1

vsup vdd 0 {vdd}
vzero zero 0 0
vfast fastsrc 0 {fast*vdd}
xiref vdd iref bench_iref
xbias vdd 0 iref zero zero fastsrc vbp vcp vbn vcn vbc rs_bias

* one unit with its switch and cascode, drain held mid-window
.subckt unit_p vdd vbp vcp out
xsrc vdd vbp x rs_array_punit
xsw y 0 x vdd sg13_lv_pmos w=8u l=0.13u ng=2
xcas out vcp y vdd sg13_lv_pmos w=20u l=0.5u ng=2
.ends unit_p
.subckt unit_n vbn vcn vdd out
xsrc 0 vbn vbn x rs_array_nunit
xsw y vdd x 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcas out vcn y 0 sg13_lv_nmos w=10u l=0.5u ng=1
.ends unit_n

xp1 vdd vbp vcp dp1 unit_p
xp2 vdd vbp vcp dp2 unit_p
xp3 vdd vbp vcp dp3 unit_p
xp4 vdd vbp vcp dp4 unit_p
xp5 vdd vbp vcp dp5 unit_p
xp6 vdd vbp vcp dp6 unit_p
xp7 vdd vbp vcp dp7 unit_p
xn1 vbn vcn vdd dn1 unit_n
xn2 vbn vcn vdd dn2 unit_n
xn3 vbn vcn vdd dn3 unit_n
xn4 vbn vcn vdd dn4 unit_n
xn5 vbn vcn vdd dn5 unit_n
xn6 vbn vcn vdd dn6 unit_n
xn7 vbn vcn vdd dn7 unit_n
vp1 dp1 0 0.6
vp2 dp2 0 0.6
vp3 dp3 0 0.6
vp4 dp4 0 0.6
vp5 dp5 0 0.6
vp6 dp6 0 0.6
vp7 dp7 0 0.6
vn1 vdd dn1 {vdd-0.6}
vn2 vdd dn2 {vdd-0.6}
vn3 vdd dn3 {vdd-0.6}
vn4 vdd dn4 {vdd-0.6}
vn5 vdd dn5 {vdd-0.6}
vn6 vdd dn6 {vdd-0.6}
vn7 vdd dn7 {vdd-0.6}

* the trim legs sit at vbn, the common-mode loop's nominal level
.control
op
let ip1_ua = 1e6 * i(vp1)
let ip2_ua = 1e6 * i(vp2)
let ip3_ua = 1e6 * i(vp3)
let ip4_ua = 1e6 * i(vp4)
let ip5_ua = 1e6 * i(vp5)
let ip6_ua = 1e6 * i(vp6)
let ip7_ua = 1e6 * i(vp7)
let in1_ua = 1e6 * i(vn1)
let in2_ua = 1e6 * i(vn2)
let in3_ua = 1e6 * i(vn3)
let in4_ua = 1e6 * i(vn4)
let in5_ua = 1e6 * i(vn5)
let in6_ua = 1e6 * i(vn6)
let in7_ua = 1e6 * i(vn7)
print ip1_ua ip2_ua ip3_ua ip4_ua ip5_ua ip6_ua ip7_ua
print in1_ua in2_ua in3_ua in4_ua in5_ua in6_ua in7_ua
let pair1_ua = (ip1_ua + in1_ua) / 2
print pair1_ua
.endc
.end
