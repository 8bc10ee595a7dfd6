* switch driver, clock gate, en synchronizer, divide by 4 and gate retiming

.subckt rs_driver_pgate in g vdd vss r=1 wn=2u wp=0.8u
* turn-on (falling) edge strong, turn-off edge weak, so the pair crosses low
xn1 g in vss vss sg13_lv_nmos w={wn*r} l=0.13u ng={2*r} $ turn-on edge, one unit gate (8 um switch and 5 fF of wire) per r
xp1 g in vdd vdd sg13_lv_pmos w={wp*r} l=0.13u ng={r} $ 0.4x the nmos, so the pair crosses near 0.25 V at tt
.ends rs_driver_pgate

.subckt rs_driver_ngate in g vdd vss r=1 wp=2u wn=0.4u
* turn-on (rising) edge strong, turn-off edge weak, so the pair crosses high
xp1 g in vdd vdd sg13_lv_pmos w={wp*r} l=0.13u ng={2*r} $ turn-on edge, one unit gate (4 um switch and 5 fF of wire) per r
xn1 g in vss vss sg13_lv_nmos w={wn*r} l=0.13u ng={r} $ 0.2x the pmos, so the pair crosses near 1.0 V at tt
.ends rs_driver_ngate

.subckt rs_driver vdd vss clk en d2 d1 d0 neutral_req reset_dm_req ready_req tick en_sync reset_dm ready
+ gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1

* glitch-free clock gate
* the latch only opens while clk is low, and en low clears it at once
* minimum cells, they switch only with en and while clk is low
xenb en_b en vdd vss sg13g2_inv_1
xopen open en_b clk vdd vss sg13g2_nor2_1
xhold en_l en open en vdd vss sg13g2_dlhrq_1
xnc1 gclkb clk cg vss sg13_lv_nmos w=8u l=0.13u ng=4 $ clk next to the output for speed
xnc2 cg en_l vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ series pair, 2x the inverter nmos
xpc1 gclkb clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 $ about 50 fF on gclkb in 25 ps
xpc2 gclkb en_l vdd vdd sg13_lv_pmos w=1u l=0.13u $ only holds gclkb high while gated
xnc3 gclk gclkb vss vss sg13_lv_nmos w=10u l=0.13u ng=4 $ 20 clock pins and wire, about 80 fF
xpc3 gclk gclkb vdd vdd sg13_lv_pmos w=15u l=0.13u ng=6 $ 1.5x nmos
xwgclk gclk vss cparasitic c=10f
xwgclkb gclkb vss cparasitic c=10f

* en synchronizer, minimum cells
xsync1 sync1 gclk en en vdd vss sg13g2_dfrbpq_1
xsync2 en_int gclk sync1 en vdd vss sg13g2_dfrbpq_1
xbsync en_sync en_int vdd vss sg13g2_buf_2

* divide by 4
xdiv0 tick_int gclk div1_b en_int vdd vss sg13g2_dfrbpq_1
xdiv1 div1 gclk tick_int en_int vdd vss sg13g2_dfrbpq_1
xdivb div1_b div1 vdd vss sg13g2_inv_1
xbtick tick tick_int vdd vss sg13g2_buf_2

* request pipeline
* neutral and reset_dm are flopped inverted, so the reset by en gives their OFF levels
xineu neutral_req_b neutral_req vdd vss sg13g2_inv_1
xfneu neutral_b gclk neutral_req_b en vdd vss sg13g2_dfrbpq_2 $ drives six select gates
xirdm reset_dm_req_b reset_dm_req vdd vss sg13g2_inv_1
xfrdm1 reset_dm_b1 gclk reset_dm_req_b en vdd vss sg13g2_dfrbpq_1
xfrdm2 reset_dm_b2 gclk reset_dm_b1 en vdd vss sg13g2_dfrbpq_1
xordm reset_dm reset_dm_b2 vdd vss sg13g2_inv_2
xfrdy ready_q gclk ready_req en vdd vss sg13g2_dfrbpq_1
xordy ready ready_q vdd vss sg13g2_buf_2

* selects; the n pair takes d xor neutral
* minimum cells, they have half a period to settle before the flops sample
xt4 d2_t d2 vdd vss sg13g2_buf_1
xc4 d2_c d2 vdd vss sg13g2_inv_1
xsnp4 sel_np4 d2 neutral_b vdd vss sg13g2_xnor2_1
xsnn4 sel_nn4 d2 neutral_b vdd vss sg13g2_xor2_1
xt2 d1_t d1 vdd vss sg13g2_buf_1
xc2 d1_c d1 vdd vss sg13g2_inv_1
xsnp2 sel_np2 d1 neutral_b vdd vss sg13g2_xnor2_1
xsnn2 sel_nn2 d1 neutral_b vdd vss sg13g2_xor2_1
xt1 d0_t d0 vdd vss sg13g2_buf_1
xc1 d0_c d0 vdd vss sg13g2_inv_1
xsnp1 sel_np1 d0 neutral_b vdd vss sg13g2_xnor2_1
xsnn1 sel_nn1 d0 neutral_b vdd vss sg13g2_xor2_1

* bit 4
* the data flops have no reset; in power-down they hold and the current path is off
* x2 flops where q drives more than 15 fF of gate driver
xrpp4 qpp4 gclk d2_t vdd vdd vss sg13g2_dfrbpq_2
xrpn4 qpn4 gclk d2_c vdd vdd vss sg13g2_dfrbpq_2
xrnp4 qnp4 gclk sel_np4 vdd vdd vss sg13g2_dfrbpq_2
xrnn4 qnn4 gclk sel_nn4 vdd vdd vss sg13g2_dfrbpq_2
xgpp4 qpp4 gpp4 vdd vss rs_driver_pgate r=4
xgpn4 qpn4 gpn4 vdd vss rs_driver_pgate r=4
xgnp4 qnp4 gnp4 vdd vss rs_driver_ngate r=4
xgnn4 qnn4 gnn4 vdd vss rs_driver_ngate r=4

* bit 2
xrpp2 qpp2 gclk d1_t vdd vdd vss sg13g2_dfrbpq_2
xrpn2 qpn2 gclk d1_c vdd vdd vss sg13g2_dfrbpq_2
xrnp2 qnp2 gclk sel_np2 vdd vdd vss sg13g2_dfrbpq_1
xrnn2 qnn2 gclk sel_nn2 vdd vdd vss sg13g2_dfrbpq_1
xgpp2 qpp2 gpp2 vdd vss rs_driver_pgate r=2
xgpn2 qpn2 gpn2 vdd vss rs_driver_pgate r=2
xgnp2 qnp2 gnp2 vdd vss rs_driver_ngate r=2
xgnn2 qnn2 gnn2 vdd vss rs_driver_ngate r=2

* bit 1
xrpp1 qpp1 gclk d0_t vdd vdd vss sg13g2_dfrbpq_1
xrpn1 qpn1 gclk d0_c vdd vdd vss sg13g2_dfrbpq_1
xrnp1 qnp1 gclk sel_np1 vdd vdd vss sg13g2_dfrbpq_1
xrnn1 qnn1 gclk sel_nn1 vdd vdd vss sg13g2_dfrbpq_1
xgpp1 qpp1 gpp1 vdd vss rs_driver_pgate r=1
xgpn1 qpn1 gpn1 vdd vss rs_driver_pgate r=1
xgnp1 qnp1 gnp1 vdd vss rs_driver_ngate r=1
xgnn1 qnn1 gnn1 vdd vss rs_driver_ngate r=1

.ends rs_driver
