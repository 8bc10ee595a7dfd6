rs_driver: wake, neutral toggle, valid gating, ready, gate timing with every bit toggling, power-down leakage

.param fast=1
.param tclk={fast > 0.5 ? 0.5n : 2n}
* code and valid edges move by code_shift from the falling clock edges, to find the window
* in which they may change
.param code_shift=0
.csparam tclk={tclk}
.csparam vsup={vdd}

* driver supply alone; the held switch nodes and the load n-well come from their own sources
vdd vdd 0 {vdd}
vss vss 0 0
vxp xp 0 {vdd-0.25}
vxn xn 0 0.25
vnw nwell 0 {vdd}

* stimulus through 200 ohm with 30 ps edges; edge k of clk crosses half supply at k*tclk
* d flips at every falling edge, so every bit toggles at every rising edge (code 7 at even
* edges); the neutral alternation starts from p select 0 at edge 3, so its p select is 1 at odd
* edges, the opposite of the code's, and an edge that takes the wrong one shows
* en rises early in the low phase before edge 3 and falls after edge 24
* the neutral request moves 0.4 period after edge 9 and returns to its OFF level after en falls;
* the driver takes it at edge 10, so the quads leave neutral at edge 11, and ready rises at edge 11
* valid is high from edge 12 to 19 and from edge 22
vclk clk_src 0 pulse(0 {vdd} {tclk-15p} 30p 30p {tclk/2-30p} {tclk})
rclk clk_src clk 200
* the code stops at 0 with en, as in power-down
vd d_run 0 pulse(0 {vdd} {1.5*tclk-15p+code_shift} 30p 30p {tclk-30p} {2*tclk})
vdgate d_gate 0 pwl(0 1 {24.5*tclk} 1 {24.5*tclk+30p} 0)
bd d_src 0 v=v(d_run)*v(d_gate)
rd2 d_src d2 200
rd1 d_src d1 200
rd0 d_src d0 200
ven en_src 0 pwl(0 0 {2.55*tclk} 0 {2.55*tclk+30p} {vdd} {24.7*tclk} {vdd} {24.7*tclk+30p} 0)
ren en_src en 200
vvalid valid_src 0 pwl(0 0 {11.5*tclk+code_shift} 0 {11.5*tclk+30p+code_shift} {vdd}
+ {19.5*tclk+code_shift} {vdd} {19.5*tclk+30p+code_shift} 0
+ {21.5*tclk+code_shift} 0 {21.5*tclk+30p+code_shift} {vdd})
rvalid valid_src valid 200
vreq req_src 0 pwl(0 {vdd} {9.4*tclk} {vdd} {9.4*tclk+30p} 0 {25.2*tclk} 0 {25.2*tclk+30p} {vdd})
rneutral req_src neutral_req 200

xdut vdd vss clk en d2 d1 d0 valid neutral_req tick en_sync reset_dm ready
+ gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1 rs_driver

* switch gates as in rs_quad, channels held at the switch node levels, plus 5 fF of wire per unit
.subckt load_pair gp gn xp xn vnw vss units=1
xp1 xp gp xp vnw sg13_lv_pmos w={8u*units} l=0.13u ng={2*units}
xn1 xn gn xn vss sg13_lv_nmos w={4u*units} l=0.13u ng={units}
xwp gp vss cparasitic c={5f*units}
xwn gn vss cparasitic c={5f*units}
.ends load_pair
xl4a gpp4 gnp4 xp xn nwell vss load_pair units=4
xl4b gpn4 gnn4 xp xn nwell vss load_pair units=4
xl2a gpp2 gnp2 xp xn nwell vss load_pair units=2
xl2b gpn2 gnn2 xp xn nwell vss load_pair units=2
xl1a gpp1 gnp1 xp xn nwell vss load_pair units=1
xl1b gpn1 gnn1 xp xn nwell vss load_pair units=1

* power-up levels of the neutral state, because the gate keepers are bistable
.nodeset v(gpp4)={vdd} v(gpn4)=0 v(gnp4)=0 v(gnn4)={vdd} v(gpp2)={vdd} v(gpn2)=0 v(gnp2)=0 v(gnn2)={vdd}
.nodeset v(gpp1)={vdd} v(gpn1)=0 v(gnp1)=0 v(gnn1)={vdd}
.nodeset v(xdut.xbit4.sa)=0 v(xdut.xbit4.sb)={vdd} v(xdut.xbit2.sa)=0 v(xdut.xbit2.sb)={vdd}
.nodeset v(xdut.xbit1.sa)=0 v(xdut.xbit1.sb)={vdd}

* state lines: wire, and on reset_dm the inverter of the equalizing gate
xwtick tick vss cparasitic c=5f
xwsync en_sync vss cparasitic c=5f
xwrdy ready vss cparasitic c=5f
xwrdm reset_dm vss cparasitic c=20f
xwclk clk vss cparasitic c=5f

.control
save clk tick en_sync reset_dm ready xdut.ck i(vdd)
save gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1
let per = tclk
let tstop = 36*per
let tmax = per/50
tran $&tmax $&tstop
let per = tclk
let vdd = vsup
let vmid = vdd/2
let hi = 0.9*vdd
let lo = 0.1*vdd
let fails = 0

* levels 0.2 period before each following edge, from the first gated edge (3) to edge 23
* while neutral the p selects of all bits alternate in step every clock, from the first gated edge
let sprev = -1
let nprev = 0
let k = 3
while k le 23
  let t_s = (k+0.8)*per
  let vd = 1 - (k - 2*floor(k/2))
  let vv = ((k ge 12) & (k le 19)) | (k ge 22)
  let neu = (k le 10) | (1 - vv)
  let rdyx = (k ge 11)
  let bad = 0
  let sv = -1
  foreach b 4 2 1
    let g_pp = -1
    let g_pn = -1
    let g_np = -1
    let g_nn = -1
    meas tran g_pp find v(gpp$b) at=$&t_s
    meas tran g_pn find v(gpn$b) at=$&t_s
    meas tran g_np find v(gnp$b) at=$&t_s
    meas tran g_nn find v(gnn$b) at=$&t_s
    if neu
      if sv lt 0
        let sv = g_pn gt vmid
      end
      let p = sv
      let n = 1 - sv
    else
      let p = vd
      let n = vd
    end
    let wrong = p*(g_pn lt hi) + (1-p)*(g_pn gt lo) + p*(g_pp gt lo) + (1-p)*(g_pp lt hi)
    let wrong = wrong + n*(g_nn lt hi) + (1-n)*(g_nn gt lo) + n*(g_np gt lo) + (1-n)*(g_np lt hi)
    let bad = bad + wrong
  end
  if neu & nprev
    let bad = bad + (sv eq sprev)
  end
  let o_dm = -1
  let o_rdy = -1
  meas tran o_dm find v(reset_dm) at=$&t_s
  meas tran o_rdy find v(ready) at=$&t_s
  let bad = bad + neu*(o_dm lt hi) + (1-neu)*(o_dm gt lo) + rdyx*(o_rdy lt hi) + (1-rdyx)*(o_rdy gt lo)
  if bad gt 0
    echo "wrong level after edge $&k, neutral $&neu"
  end
  let fails = fails + bad
  let sprev = sv
  let nprev = neu
  let k = k + 1
end
let level_fails = fails

* synchronizer and divider: en_sync after edge 4, tick high from edges 5, 9, 13, 17
let sync_fails = 0
foreach tk 3.8 4.8 6.8 8.8 10.8 12.8 14.8 16.8 18.8
  let t_s = $tk*per
  let o_es = -1
  let o_tk = -1
  meas tran o_es find v(en_sync) at=$&t_s
  meas tran o_tk find v(tick) at=$&t_s
  let e_es = $tk gt 4
  let e_tk = (floor(($tk - 5)/2) - 2*floor(($tk - 5)/4)) eq 0
  let sync_fails = sync_fails + e_es*(o_es lt hi) + (1-e_es)*(o_es gt lo) + e_tk*(o_tk lt hi) + (1-e_tk)*(o_tk gt lo)
end
let fails = fails + sync_fails

* timing over six full-activity edges, 14 to 19
let delay_ps = 0
let fastest_ps = 1e6
let margin_ps = 1e6
let spread_ps = 0
let xspread_ps = 0
let xskew_ps = 0
let p_cross_v = 0
let n_cross_v = vdd
let tfound = 0
let k = 14
while k le 19
  let t_a = (k-0.25)*per
  let t_c = -1
  meas tran t_c when v(clk)=$&vmid rise=1 from=$&t_a
  let t_e = t_c + per
  let up = 1 - (k - 2*floor(k/2))
  let first = 1e6
  let last = 0
  let xfirst = 1e6
  let xlast = 0
  foreach b 4 2 1
    foreach gi 1 2 3 4
      if $gi eq 1
        set gn = pp
        let rises = 1 - up
      end
      if $gi eq 2
        set gn = pn
        let rises = up
      end
      if $gi eq 3
        set gn = np
        let rises = 1 - up
      end
      if $gi eq 4
        set gn = nn
        let rises = up
      end
      let t_h = -1
      let t_f = -1
      meas tran t_h when v(g$gn$b)=$&vmid cross=1 from=$&t_c to=$&t_e
      if rises
        meas tran t_f when v(g$gn$b)=$&hi rise=1 from=$&t_c to=$&t_e
      else
        meas tran t_f when v(g$gn$b)=$&lo fall=1 from=$&t_c to=$&t_e
      end
      let tfound = tfound + (t_h gt t_c) + (t_f gt t_c)
      let dly = (t_h - t_c)*1e12
      let mrg = (t_e - t_f)*1e12
      let delay_ps = max(delay_ps, dly)
      let fastest_ps = min(fastest_ps, dly)
      let margin_ps = min(margin_ps, mrg)
      let first = min(first, dly)
      let last = max(last, dly)
    end
    let xp = -1
    let xn = -1
    let vxp = -1
    let vxn = -1
    meas tran xp when v(gpp$b)=v(gpn$b) cross=1 from=$&t_c to=$&t_e
    meas tran xn when v(gnp$b)=v(gnn$b) cross=1 from=$&t_c to=$&t_e
    meas tran vxp find v(gpp$b) at=$&xp
    meas tran vxn find v(gnp$b) at=$&xn
    let tfound = tfound + (xp gt t_c) + (xn gt t_c)
    let p_cross_v = max(p_cross_v, vxp)
    let n_cross_v = min(n_cross_v, vxn)
    let xfirst = min(xfirst, min(xp, xn))
    let xlast = max(xlast, max(xp, xn))
  end
  let spread_ps = max(spread_ps, last - first)
  let xspread_ps = max(xspread_ps, (xlast - xfirst)*1e12)
  let k = k + 1
end
* every one of the 6 edges must give 12 gate edges, 12 settling points and 6 crossings
let fails = fails + (tfound ne 180)

* up and down crossings of each pair at the same latency
foreach b 4 2 1
  let t_u = -1
  let t_d = -1
  let x_u = -1
  let x_d = -1
  let c_u = (15 - 0.25)*per
  let c_d = (16 - 0.25)*per
  meas tran t_u when v(clk)=$&vmid rise=1 from=$&c_u
  meas tran t_d when v(clk)=$&vmid rise=1 from=$&c_d
  let e_u = t_u + per
  let e_d = t_d + per
  meas tran x_u when v(gpp$b)=v(gpn$b) cross=1 from=$&t_u to=$&e_u
  meas tran x_d when v(gpp$b)=v(gpn$b) cross=1 from=$&t_d to=$&e_d
  let xskew_ps = max(xskew_ps, abs((x_u - t_u) - (x_d - t_d))*1e12)
  meas tran x_u when v(gnp$b)=v(gnn$b) cross=1 from=$&t_u to=$&e_u
  meas tran x_d when v(gnp$b)=v(gnn$b) cross=1 from=$&t_d to=$&e_d
  let xskew_ps = max(xskew_ps, abs((x_u - t_u) - (x_d - t_d))*1e12)
end

* supply over four whole periods of full activity
let t_a = 14*per
let t_b = 18*per
let idd = 1
meas tran idd avg i(vdd) from=$&t_a to=$&t_b
let fails = fails + (idd ge 0)
let idd_ma = -idd*1e3

* power-down: en low since 24.7 periods, clock running, over eight whole periods
let t_a = 28*per
let t_b = 36*per
let ipd = 1
let gmax = -1
let o_tk = -1
let o_es = -1
let o_dm = -1
let o_rdy = -1
meas tran ipd avg i(vdd) from=$&t_a to=$&t_b
meas tran gmax max v(xdut.ck) from=$&t_a to=$&t_b
meas tran o_tk max v(tick) from=$&t_a to=$&t_b
meas tran o_es max v(en_sync) from=$&t_a to=$&t_b
meas tran o_rdy max v(ready) from=$&t_a to=$&t_b
meas tran o_dm min v(reset_dm) from=$&t_a to=$&t_b
let pd_fails = (gmax gt lo) + (gmax lt 0) + (o_tk gt lo) + (o_es gt lo) + (o_rdy gt lo) + (o_dm lt hi)
let fails = fails + pd_fails
let leak_ua = -ipd*1e6

* each group only when every measure behind it found its event
if tfound eq 180
  print delay_ps fastest_ps margin_ps spread_ps xspread_ps xskew_ps p_cross_v n_cross_v
end
if idd lt 0
  print idd_ma
end
if ipd lt 1
  print leak_ua
end
print level_fails sync_fails pd_fails fails
.endc
.end
