* current-source array, seven pmos and seven nmos units grouped 4:2:1

.subckt rs_array_punit vdd vbp x
xsrc x vbp vdd vdd sg13_lv_pmos w=100u l=2u ng=10 $ 200 um2 for matching, w/l 50 runs at vsd near 0.17 V
.ends rs_array_punit

.subckt rs_array_nunit vss vbn vtrim x
xsrc x vbn vss vss sg13_lv_nmos w=25u l=7u ng=2 $ 90% of the unit, 175 um2 for matching, w/l 3.6 keeps vbn above 0.26 V at ff_hot
xtrim x vtrim vss vss sg13_lv_nmos w=3u l=7u ng=1 $ trim leg, 11% of the unit at vtrim = vbn
.ends rs_array_nunit

.subckt rs_array vdd vss vbp vbn vtrim xp4 xp2 xp1 xn4 xn2 xn1

* pmos units
xp4a vdd vbp xp4 rs_array_punit
xp4b vdd vbp xp4 rs_array_punit
xp4c vdd vbp xp4 rs_array_punit
xp4d vdd vbp xp4 rs_array_punit
xp2a vdd vbp xp2 rs_array_punit
xp2b vdd vbp xp2 rs_array_punit
xp1a vdd vbp xp1 rs_array_punit

* nmos units
xn4a vss vbn vtrim xn4 rs_array_nunit
xn4b vss vbn vtrim xn4 rs_array_nunit
xn4c vss vbn vtrim xn4 rs_array_nunit
xn4d vss vbn vtrim xn4 rs_array_nunit
xn2a vss vbn vtrim xn2 rs_array_nunit
xn2b vss vbn vtrim xn2 rs_array_nunit
xn1a vss vbn vtrim xn1 rs_array_nunit
.ends rs_array
