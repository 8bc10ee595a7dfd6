rs_driver and rs_sequencer wake-up, tt, fast range, 2 GHz clock

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../../spice/rs_driver.spice
.include ../../spice/rs_sequencer.spice
.temp 27
.options method=gear reltol=1e-4

* supply and on-levels; the on-levels stand in for the rs_bias replicas
vdd vdd 0 1.2
vss vss 0 0
vvonp vonp_src 0 0.30
rvonp vonp_src vonp 50
xcvonp vonp vss cap_cmim w=36.5u l=36.5u
vvonn vonn_src 0 0.75
rvonn vonn_src vonn 50
xcvonn vonn vss cap_cmim w=36.5u l=36.5u

* clock through 50 ohm; en rises in a high phase, so the first gated edge is the next one
vclk clk_src 0 pulse(0 1.2 0 25p 25p 225p 500p)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 2.1n 0 2.125n 1.2)
ren en_src en 50
vfast fast 0 1.2
vrst rst_n 0 1.2
* code 7 throughout, so the first honoured edge turns gnn4 on
vcode code 0 1.2
rd2 code d2 50
rd1 code d1 50
rd0 code d0 50

xdrv vdd vss clk en d2 d1 d0 neutral_req reset_dm_req vonp vonn tick en_sync reset_dm
+ gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1 rs_driver
xseq vdd vss tick en_sync rst_n fast pd_int charge reset_cm reset_dm_req neutral_req ready fast_q
+ rs_sequencer

* switch gates and wires as in the driver testbenches
cpp4 gpp4 vss 80f
cpn4 gpn4 vss 80f
cnp4 gnp4 vss 40f
cnn4 gnn4 vss 40f
cpp2 gpp2 vss 40f
cpn2 gpn2 vss 40f
cnp2 gnp2 vss 20f
cnn2 gnn2 vss 20f
cpp1 gpp1 vss 20f
cpn1 gpn1 vss 20f
cnp1 gnp1 vss 10f
cnn1 gnn1 vss 10f
xwclk clk vss cparasitic c=10f
xwpd pd_int vss cparasitic c=5f
xwcharge charge vss cparasitic c=5f
xwcm reset_cm vss cparasitic c=5f
xwready ready vss cparasitic c=5f
xwfast fast_q vss cparasitic c=5f
xwdm reset_dm vss cparasitic c=5f

.control
save clk en tick en_sync pd_int charge reset_cm reset_dm_req neutral_req ready fast_q reset_dm gnn4
tran 2p 150n 0 50p
let period = 500e-12
let failed = 0
let t_en = 0
let t_first = 0
meas tran t_en when v(en)=0.6 rise=1
meas tran t_first when v(clk)=0.6 rise=1 from=2.12n
echo "edge n is the n-th rising clk edge after en crosses 0.6 V"
let t_x = -1
meas tran t_x when v(en_sync)=0.6 rise=1
let edge_en_sync_rise = floor((t_x - t_first)/period) + 1
let t_x = -1
meas tran t_x when v(tick)=0.6 rise=1
let edge_tick_first_rise = floor((t_x - t_first)/period) + 1
let t_x = -1
meas tran t_x when v(pd_int)=0.6 fall=1
let edge_pd_int_fall = floor((t_x - t_first)/period) + 1
let t_x = -1
meas tran t_x when v(charge)=0.6 rise=1
let edge_charge_rise = floor((t_x - t_first)/period) + 1
let t_x = -1
meas tran t_x when v(charge)=0.6 fall=1
let edge_charge_fall = floor((t_x - t_first)/period) + 1
let t_x = -1
meas tran t_x when v(reset_cm)=0.6 fall=1
let edge_reset_cm_fall = floor((t_x - t_first)/period) + 1
let t_x = -1
meas tran t_x when v(reset_dm_req)=0.6 fall=1
let edge_reset_dm_req_fall = floor((t_x - t_first)/period) + 1
let t_x = -1
meas tran t_x when v(neutral_req)=0.6 fall=1
let edge_neutral_req_fall = floor((t_x - t_first)/period) + 1
let t_x = -1
meas tran t_x when v(ready)=0.6 rise=1
let edge_ready_rise = floor((t_x - t_first)/period) + 1
let t_x = -1
meas tran t_x when v(reset_dm)=0.6 fall=1
let edge_reset_dm_fall = floor((t_x - t_first)/period) + 1
let t_x = -1
meas tran t_x when v(gnn4)=0.375 rise=1
let edge_first_honoured = floor((t_x - t_first)/period) + 1
let fast_q_end = v(fast_q)[length(v(fast_q)) - 1]
print edge_en_sync_rise edge_tick_first_rise edge_pd_int_fall edge_charge_rise edge_charge_fall
print edge_reset_cm_fall edge_reset_dm_req_fall edge_neutral_req_fall edge_ready_rise
print edge_reset_dm_fall edge_first_honoured fast_q_end
* first honoured edge: 8 + 4 (charge ticks + settle ticks)
let expected = 288
if edge_first_honoured ne expected
  echo "FAIL: first honoured edge differs from 8 + 4 (charge + settle ticks)"
  let failed = 1
end
if edge_reset_dm_fall ne expected
  echo "FAIL: reset_dm does not drop on the first honoured edge"
  let failed = 1
end
print failed
.endc
.end
