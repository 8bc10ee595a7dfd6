rs_driver and rs_sequencer wake-up, tt, fast range, 2 GHz clock

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../../spice/rs_driver.spice
.include ../../spice/rs_sequencer.spice
.temp 27
.options method=gear
.param vsup=1.2 per=500p fast=1

vdd vdd 0 {vsup}
vss vss 0 0

* clock through 50 ohm; en is low from t = 0, because the sequencer model
* only takes its reset levels once the transient starts, and rises in the low phase of clock 4
vclk clk_src 0 pulse(0 {vsup} 0 25p 25p {per/2-25p} {per})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {3.6*per} 0 {3.6*per+25p} {vsup})
ren en_src en 50
vfast fast 0 {fast*vsup}
vrst rst_n 0 {vsup}
* code 7 throughout, so the first honoured edge turns gnn4 on and gnp4 off
vcode code 0 {vsup}
rd2 code d2 50
rd1 code d1 50
rd0 code d0 50

xdrv vdd vss clk en d2 d1 d0 neutral_req reset_dm_req ready_req tick en_sync reset_dm ready
+ gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1 rs_driver
xseq vdd vss tick en_sync rst_n fast pd_int charge reset_cm reset_dm_req neutral_req ready_req fast_q
+ rs_sequencer

* switch gates as lumped capacitors, about 2.5 fF per um of switch width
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
save clk en tick en_sync pd_int charge reset_cm reset_dm_req neutral_req ready_req ready reset_dm gnn4 gnp4 fast_q
let vsup = 1.2
let per = 500e-12
let fast = 1
let charge_ticks = 20
let settle_ticks = 50
let tstop = (4*(2 + charge_ticks + settle_ticks) + 12)*per
tran 5p $&tstop 0 50p
let vmid = vsup/2
let fails = 0
let t_en = -1
let t_first = -1
meas tran t_en when v(en)=$&vmid rise=1
meas tran t_first when v(clk)=$&vmid rise=1 from=$&t_en
let fails = fails + (t_en lt 0) + (t_first lt 0)

* edge 1 is the first rising clk edge after en; an output is given the index of the
* last edge before it crosses mid-supply, which holds while every delay is under a period
echo "edge index after en (edge 1 = n_en) at which each output changes"
let t_x = -1
meas tran t_x when v(en_sync)=$&vmid rise=1 from=$&t_en
let fails = fails + (t_x lt 0)
let edge_en_sync_rise = floor((t_x - t_first)/per) + 1
let t_x = -1
meas tran t_x when v(tick)=$&vmid rise=1 from=$&t_en
let fails = fails + (t_x lt 0)
let edge_tick_rise = floor((t_x - t_first)/per) + 1
let t_x = -1
meas tran t_x when v(pd_int)=$&vmid fall=1 from=$&t_en
let fails = fails + (t_x lt 0)
let edge_pd_int_fall = floor((t_x - t_first)/per) + 1
let t_x = -1
meas tran t_x when v(charge)=$&vmid rise=1 from=$&t_en
let fails = fails + (t_x lt 0)
let edge_charge_rise = floor((t_x - t_first)/per) + 1
let t_x = -1
meas tran t_x when v(charge)=$&vmid fall=1 from=$&t_en
let fails = fails + (t_x lt 0)
let edge_charge_fall = floor((t_x - t_first)/per) + 1
let t_x = -1
meas tran t_x when v(reset_cm)=$&vmid fall=1 from=$&t_en
let fails = fails + (t_x lt 0)
let edge_reset_cm_fall = floor((t_x - t_first)/per) + 1
let t_x = -1
meas tran t_x when v(reset_dm_req)=$&vmid fall=1 from=$&t_en
let fails = fails + (t_x lt 0)
let edge_reset_dm_req_fall = floor((t_x - t_first)/per) + 1
let t_x = -1
meas tran t_x when v(neutral_req)=$&vmid fall=1 from=$&t_en
let fails = fails + (t_x lt 0)
let edge_neutral_req_fall = floor((t_x - t_first)/per) + 1
* time left for the request flops before the next edge
let request_slack_ps = (t_first + (edge_neutral_req_fall)*per - t_x)*1e12
let t_x = -1
meas tran t_x when v(ready_req)=$&vmid rise=1 from=$&t_en
let fails = fails + (t_x lt 0)
let edge_ready_req_rise = floor((t_x - t_first)/per) + 1
let t_x = -1
meas tran t_x when v(ready)=$&vmid rise=1 from=$&t_en
let fails = fails + (t_x lt 0)
let edge_ready_rise = floor((t_x - t_first)/per) + 1
let t_x = -1
meas tran t_x when v(reset_dm)=$&vmid fall=1 from=$&t_en
let fails = fails + (t_x lt 0)
let edge_reset_dm_fall = floor((t_x - t_first)/per) + 1
let t_x = -1
meas tran t_x when v(gnn4)=$&vmid rise=1 from=$&t_en
let fails = fails + (t_x lt 0)
let edge_gnn4_rise = floor((t_x - t_first)/per) + 1
let t_x = -1
meas tran t_x when v(gnp4)=$&vmid fall=1 from=$&t_en
let fails = fails + (t_x lt 0)
let edge_gnp4_fall = floor((t_x - t_first)/per) + 1
print edge_en_sync_rise edge_tick_rise edge_pd_int_fall edge_charge_rise edge_charge_fall edge_reset_cm_fall
print edge_reset_dm_req_fall edge_neutral_req_fall edge_ready_req_rise request_slack_ps
print edge_ready_rise edge_reset_dm_fall edge_gnn4_rise edge_gnp4_fall
let fast_q_end = v(fast_q)[length(v(fast_q)) - 1]
print fast_q_end

* first honoured edge n_en + SYNC_CLOCKS + 4 (1 + CHARGE + SETTLE), with SYNC_CLOCKS = 4
let sync_clocks = 4
let expected = 1 + sync_clocks + 4*(1 + charge_ticks + settle_ticks)
print expected
if edge_gnn4_rise ne expected
  echo "FAIL: gnn4 does not leave neutral on the expected edge"
  let fails = fails + 1
end
if edge_gnp4_fall ne expected
  echo "FAIL: gnp4 does not leave neutral on the expected edge"
  let fails = fails + 1
end
if edge_reset_dm_fall ne expected
  echo "FAIL: reset_dm does not drop on the first honoured edge"
  let fails = fails + 1
end
if edge_ready_rise ne expected - 1
  echo "FAIL: ready does not rise in the period before the first honoured edge"
  let fails = fails + 1
end
if edge_en_sync_rise ne 2
  echo "FAIL: en_sync does not rise on edge 2"
  let fails = fails + 1
end
if abs(fast_q_end - fast*vsup) gt 0.1*vsup
  echo "FAIL: fast_q does not hold the range"
  let fails = fails + 1
end
print fails
.endc
.end
