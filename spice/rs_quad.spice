* switch quad of one bit, triode switches with a cascode above each

.subckt rs_quad vdd vss gcpp gcpn gcnp gcnn xp xn gpp gpn gnp gnn outp outn units=1

* pmos side
xpp ypp gpp xp vdd sg13_lv_pmos w={8u*units} l=0.13u ng={2*units} $ 24 mV at 57 uA and ss_cold, full-swing gate
xpn ypn gpn xp vdd sg13_lv_pmos w={8u*units} l=0.13u ng={2*units} $ same as xpp
xcpp outp gcpp ypp vdd sg13_lv_pmos w={20u*units} l=0.5u ng={2*units} $ w/l 40 saturates in 0.12 V
xcpn outn gcpn ypn vdd sg13_lv_pmos w={20u*units} l=0.5u ng={2*units} $ same as xcpp

* nmos side
xnp ynp gnp xn vss sg13_lv_nmos w={4u*units} l=0.13u ng={units} $ about 15 mV at 57 uA, full-swing gate
xnn ynn gnn xn vss sg13_lv_nmos w={4u*units} l=0.13u ng={units} $ same as xnp
xcnp outp gcnp ynp vss sg13_lv_nmos w={10u*units} l=0.5u ng={units} $ w/l 20 saturates in 0.1 V
xcnn outn gcnn ynn vss sg13_lv_nmos w={10u*units} l=0.5u ng={units} $ same as xcnp
.ends rs_quad
