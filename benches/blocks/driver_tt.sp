rs_driver timing, levels and supply current, tt, 2 GHz and 500 MHz clock, every bit toggling

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../../spice/rs_driver.spice
.temp 27
.options method=gear reltol=1e-4
.param vsup=1.2 per=500p iunit=57.1u

* driver supply; the switch quads and their bias run from vbench, so i(vdd) is the driver alone
vdd vdd 0 {vsup}
vss vss 0 0
vbench vbench 0 {vsup}

* clock, enable, codes and requests through 50 ohm
* d changes at the falling clock edges, so odd edges capture code 7 (up) and even edges code 0 (down)
* the requests drop 400 ps after edge 5, as they do after a tick edge of the sequencer
vclk clk_src 0 pulse(0 {vsup} 0 25p 25p {per/2-25p} {per})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {2.6*per} 0 {2.6*per+25p} {vsup})
ren en_src en 50
vd d_src 0 pulse(0 {vsup} {per/2} 25p 25p {per-25p} {2*per})
rd2 d_src d2 50
rd1 d_src d1 50
rd0 d_src d0 50
vreq req_src 0 pwl(0 {vsup} {5*per+400p} {vsup} {5*per+425p} 0)
rneutral req_src neutral_req 50
rresetdm req_src reset_dm_req 50
vrdy rdy_src 0 pwl(0 0 {5*per+400p} 0 {5*per+425p} {vsup})
rready rdy_src ready_req 50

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

* switch loads, quads of the kit devices with unit sources and cascodes, outputs held at 0.6 V
xq4 vbench vss vcp vcn xp4 xn4 gpp4 gpn4 gnp4 gnn4 outp outn load_quad units=4
xq2 vbench vss vcp vcn xp2 xn2 gpp2 gpn2 gnp2 gnn2 outp outn load_quad units=2
xq1 vbench vss vcp vcn xp1 xn1 gpp1 gpn1 gnp1 gnn1 outp outn load_quad units=1
vop outp 0 0.6
von outn 0 0.6

* unit sources as in the array, biased by diode replicas
xsp4 xp4 vbp vbench vbench sg13_lv_pmos w=400u l=2u ng=40
xsp2 xp2 vbp vbench vbench sg13_lv_pmos w=200u l=2u ng=20
xsp1 xp1 vbp vbench vbench sg13_lv_pmos w=100u l=2u ng=10
xrp vbp vbp vbench vbench sg13_lv_pmos w=100u l=2u ng=10
ibp vbp 0 {iunit}
xsn4 xn4 vbn vss vss sg13_lv_nmos w=100u l=7u ng=8
xsn2 xn2 vbn vss vss sg13_lv_nmos w=50u l=7u ng=4
xsn1 xn1 vbn vss vss sg13_lv_nmos w=25u l=7u ng=2
xrn vbn vbn vss vss sg13_lv_nmos w=25u l=7u ng=2
ibn vbench vbn {iunit}

* cascode lines from quarter replicas 0.17 V below the supply and 0.22 V above ground
vyp yp 0 {vsup-0.17}
xdcp vcp vcp yp vbench sg13_lv_pmos w=5u l=0.5u
icp vcp 0 {iunit/4}
vyn yn 0 0.22
xdcn vcn vcn yn vss sg13_lv_nmos w=2.5u l=0.5u
icn vbench vcn {iunit/4}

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
xwdm reset_dm vss cparasitic c=5f
xwrdy ready vss cparasitic c=5f

.control
* fast range, then slow; results are carried between the two runs in shell variables
set fails_total = 0
set worst_total = 0
foreach range 1 2
  if $range eq 1
    set period = 500e-12
  else
    set period = 2e-9
    alterparam per=2n
    alterparam iunit=14.3u
    reset
  end
  * vectors are set after each run, because a new run starts a new plot
  let tstop = 11.2*$period
  save clk d_src req_src rdy_src reset_dm ready xp4 xn4 xp2 xn2 xp1 xn1 i(vdd)
  save gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1
  tran 1p $&tstop
  let per = $period
  let vsup = 1.2
  let vmid = vsup/2
  if $range eq 1
    echo "fast range, 2 GHz"
  else
    echo "slow range, 500 MHz"
  end
  let fails = 0
  let worst = 0

  * up toggle at edge 9, down toggle at edge 10
  let t1 = 8.8*per
  let t2 = 9.8*per
  let t3 = 10.8*per
  let t_up = -1
  let t_dn = -1
  meas tran t_up when v(clk)=$&vmid rise=1 from=$&t1
  meas tran t_dn when v(clk)=$&vmid rise=1 from=$&t2
  let fails = fails + (t_up lt 0) + (t_dn lt 0)

  foreach b 4 2 1
    echo "bit $b: delays from the clock edge in ps, crossing levels and switch node steps in V"
    let pf = -1
    let pr = -1
    let nr = -1
    let nf = -1
    let xp = -1
    let xn = -1
    meas tran pf when v(gpp$b)=$&vmid fall=1 from=$&t1 to=$&t2
    meas tran pr when v(gpn$b)=$&vmid rise=1 from=$&t1 to=$&t2
    meas tran nr when v(gnn$b)=$&vmid rise=1 from=$&t1 to=$&t2
    meas tran nf when v(gnp$b)=$&vmid fall=1 from=$&t1 to=$&t2
    meas tran xp when v(gpp$b)=v(gpn$b) cross=1 from=$&t1 to=$&t2
    meas tran xn when v(gnn$b)=v(gnp$b) cross=1 from=$&t1 to=$&t2
    let fails = fails + (pf lt 0) + (pr lt 0) + (nr lt 0) + (nf lt 0) + (xp lt 0) + (xn lt 0)
    let up_cross_p_v = -1
    let up_cross_n_v = -1
    meas tran up_cross_p_v find v(gpp$b) at=xp
    meas tran up_cross_n_v find v(gnn$b) at=xn
    let up_p_on = (pf - t_up)*1e12
    let up_p_off = (pr - t_up)*1e12
    let up_n_on = (nr - t_up)*1e12
    let up_n_off = (nf - t_up)*1e12
    let up_cross_p = (xp - t_up)*1e12
    let up_cross_n = (xn - t_up)*1e12
    let pf = -1
    let pr = -1
    let nr = -1
    let nf = -1
    let xp = -1
    let xn = -1
    meas tran pf when v(gpn$b)=$&vmid fall=1 from=$&t2 to=$&t3
    meas tran pr when v(gpp$b)=$&vmid rise=1 from=$&t2 to=$&t3
    meas tran nr when v(gnp$b)=$&vmid rise=1 from=$&t2 to=$&t3
    meas tran nf when v(gnn$b)=$&vmid fall=1 from=$&t2 to=$&t3
    meas tran xp when v(gpp$b)=v(gpn$b) cross=1 from=$&t2 to=$&t3
    meas tran xn when v(gnn$b)=v(gnp$b) cross=1 from=$&t2 to=$&t3
    let fails = fails + (pf lt 0) + (pr lt 0) + (nr lt 0) + (nf lt 0) + (xp lt 0) + (xn lt 0)
    let dn_cross_p_v = -1
    let dn_cross_n_v = -1
    meas tran dn_cross_p_v find v(gpp$b) at=xp
    meas tran dn_cross_n_v find v(gnn$b) at=xn
    let dn_p_on = (pf - t_dn)*1e12
    let dn_p_off = (pr - t_dn)*1e12
    let dn_n_on = (nr - t_dn)*1e12
    let dn_n_off = (nf - t_dn)*1e12
    let dn_cross_p = (xp - t_dn)*1e12
    let dn_cross_n = (xn - t_dn)*1e12
    let mismatch_p = up_cross_p - dn_cross_p
    let mismatch_n = up_cross_n - dn_cross_n

    * switch nodes: a rise of xp or a drop of xn means both switches of a pair were off
    let xp_0 = 0
    let xp_max = 0
    let xn_0 = 0
    let xn_min = 0
    meas tran xp_0 find v(xp$b) at=$&t1
    meas tran xp_max max v(xp$b) from=$&t1 to=$&t3
    meas tran xn_0 find v(xn$b) at=$&t1
    meas tran xn_min min v(xn$b) from=$&t1 to=$&t3
    let xp_step = xp_max - xp_0
    let xn_step = xn_0 - xn_min

    print up_p_on up_p_off up_n_on up_n_off dn_p_on dn_p_off dn_n_on dn_n_off
    print up_cross_p dn_cross_p mismatch_p up_cross_p_v dn_cross_p_v
    print up_cross_n dn_cross_n mismatch_n up_cross_n_v dn_cross_n_v
    print xp_0 xp_step xn_0 xn_step
    let edges = vector(8)
    let edges[0] = up_p_on
    let edges[1] = up_p_off
    let edges[2] = up_n_on
    let edges[3] = up_n_off
    let edges[4] = dn_p_on
    let edges[5] = dn_p_off
    let edges[6] = dn_n_on
    let edges[7] = dn_n_off
    if vecmax(edges) gt worst
      let worst = vecmax(edges)
    end
  end

  * every gate, reset_dm and ready just before each following edge, from the first gated edge (3)
  * to the last (10); neutral and reset_dm follow the requests with one clock of pipeline
  let hi = 0.9*vsup
  let lo = 0.1*vsup
  let bad = 0
  let k = 3
  while k le 10
    let t_d = k*per
    let t_r = (k-1)*per
    let t_s = (k+1)*per - 10e-12
    let dv = 0
    let rv = 0
    let yv = 0
    meas tran dv find v(d_src) at=$&t_d
    meas tran rv find v(req_src) at=$&t_r
    meas tran yv find v(rdy_src) at=$&t_d
    let p = dv gt vmid
    let n = rv gt vmid
    let y = yv gt vmid
    let s = abs(p - n)
    foreach b 4 2 1
      let g_pp = 0
      let g_pn = 0
      let g_np = 0
      let g_nn = 0
      meas tran g_pp find v(gpp$b) at=$&t_s
      meas tran g_pn find v(gpn$b) at=$&t_s
      meas tran g_np find v(gnp$b) at=$&t_s
      meas tran g_nn find v(gnn$b) at=$&t_s
      let wrong = p*(g_pp gt lo) + (1-p)*(g_pp lt hi)
      let wrong = wrong + (1-p)*(g_pn gt lo) + p*(g_pn lt hi)
      let wrong = wrong + s*(g_np gt lo) + (1-s)*(g_np lt hi)
      let wrong = wrong + (1-s)*(g_nn gt lo) + s*(g_nn lt hi)
      if wrong gt 0
        echo "wrong gate level after edge $&k, bit $b, code bit $&p, select $&s"
        print g_pp g_pn g_np g_nn
      end
      let bad = bad + wrong
    end
    let o_dm = 0
    let o_rdy = 0
    meas tran o_dm find v(reset_dm) at=$&t_s
    meas tran o_rdy find v(ready) at=$&t_s
    let wrong = (1-n)*(o_dm gt lo) + n*(o_dm lt hi)
    let wrong = wrong + (1-y)*(o_rdy gt lo) + y*(o_rdy lt hi)
    if wrong gt 0
      echo "wrong reset_dm or ready after edge $&k, expected $&n and $&y"
      print o_dm o_rdy
    end
    let bad = bad + wrong
    let k = k + 1
  end
  let fails = fails + bad

  * supply over four whole periods with every bit toggling
  let t_a = 6*per
  let t_b = 10*per
  let idd = 0
  meas tran idd avg i(vdd) from=$&t_a to=$&t_b
  let supply_ma = -idd*1e3
  echo "worst clock-to-gate delay in ps, wrong levels, supply current in mA"
  print worst bad supply_ma fails
  set fails_total = "$&fails + $fails_total"
  if worst gt $worst_total
    set worst_total = "$&worst"
  end
end
let fails_total = $fails_total
let worst_total = $worst_total
echo "both ranges"
print worst_total fails_total
.endc
.end
