rs_driver supply current with en low and the clock running, ff_hot

.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.include sg13g2_stdcell.spice
.include ../../spice/rs_driver.spice
.temp 85
.options method=gear reltol=1e-4

* driver supply; the switch quads run from vbench
vdd vdd 0 1.32
vss vss 0 0
vbench vbench 0 1.32

* clock running at 2 GHz, en low, codes and requests static at their OFF levels
vclk clk_src 0 pulse(0 1.32 0 25p 25p 225p 500p)
rclk clk_src clk 50
ven en 0 0
vcode code 0 0
rd2 code d2 50
rd1 code d1 50
rd0 code d0 50
vneutral neutral_req 0 1.32
vresetdm reset_dm_req 0 1.32
vready ready_req 0 0

* switch quad as in the current path: triode switches under saturated cascodes
.subckt load_quad vdd vss vcp vcn xp xn gpp gpn gnp gnn outp outn units=1
xpp ypp gpp xp vdd sg13_lv_pmos w={8u*units} l=0.13u ng={2*units}
xpn ypn gpn xp vdd sg13_lv_pmos w={8u*units} l=0.13u ng={2*units}
xcpp outp vcp ypp vdd sg13_lv_pmos w={20u*units} l=0.5u ng={2*units}
xcpn outn vcp ypn vdd sg13_lv_pmos w={20u*units} l=0.5u ng={2*units}
xnp ynp gnp xn vss sg13_lv_nmos w={4u*units} l=0.13u ng={units}
xnn ynn gnn xn vss sg13_lv_nmos w={4u*units} l=0.13u ng={units}
xcnp outp vcn ynp vss sg13_lv_nmos w={10u*units} l=0.5u ng={units}
xcnn outn vcn ynn vss sg13_lv_nmos w={10u*units} l=0.5u ng={units}
.ends load_quad

xdut vdd vss clk en d2 d1 d0 neutral_req reset_dm_req ready_req tick en_sync reset_dm ready
+ gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1 rs_driver

* switch loads in power-down: cascode lines at their off rails, outputs held at 0.6 V
xq4 vbench vss vbench vss xp4 xn4 gpp4 gpn4 gnp4 gnn4 outp outn load_quad units=4
xq2 vbench vss vbench vss xp2 xn2 gpp2 gpn2 gnp2 gnn2 outp outn load_quad units=2
xq1 vbench vss vbench vss xp1 xn1 gpp1 gpn1 gnp1 gnn1 outp outn load_quad units=1
vop outp 0 0.6
von outn 0 0.6

* wire loads
xwpp4 gpp4 vss cparasitic c=5f
xwpn4 gpn4 vss cparasitic c=5f
xwnp4 gnp4 vss cparasitic c=5f
xwnn4 gnn4 vss cparasitic c=5f
xwpp2 gpp2 vss cparasitic c=5f
xwpn2 gpn2 vss cparasitic c=5f
xwnp2 gnp2 vss cparasitic c=5f
xwnn2 gnn2 vss cparasitic c=5f
xwpp1 gpp1 vss cparasitic c=5f
xwpn1 gpn1 vss cparasitic c=5f
xwnp1 gnp1 vss cparasitic c=5f
xwnn1 gnn1 vss cparasitic c=5f
xwclk clk vss cparasitic c=10f

.control
save i(vdd) i(vclk) i(vneutral) i(vresetdm) tick en_sync reset_dm ready
tran 1p 20n
let idd = 0
let iclk = 0
let ireq = 0
let ireq2 = 0
let tick_max = 0
let dm_min = 0
let ready_max = 0
* whole clock periods after the start-up transient
meas tran idd avg i(vdd) from=10n to=20n
meas tran iclk avg i(vclk) from=10n to=20n
meas tran ireq avg i(vneutral) from=10n to=20n
meas tran ireq2 avg i(vresetdm) from=10n to=20n
meas tran tick_max max v(tick) from=10n to=20n
meas tran dm_min min v(reset_dm) from=10n to=20n
meas tran ready_max max v(ready) from=10n to=20n
let pd_supply_ua = -idd*1e6
let clock_pin_ua = -iclk*1e6
let request_pins_ua = -(ireq + ireq2)*1e6
* tick and ready must stay low and reset_dm high while en is low
let fails = (tick_max gt 0.132) + (ready_max gt 0.132) + (dm_min lt 1.188) + (pd_supply_ua gt 0.3)
print pd_supply_ua clock_pin_ua request_pins_ua tick_max dm_min ready_max fails
.endc
.end
