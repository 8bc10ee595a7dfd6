* switch driver, clock gate, en synchronizer, divide by 4 and gate retiming

.subckt rs_driver_dff q d ck ckb rstb vdd vss k=1
* control flop on a two-phase clock, reset to 0 while rstb is low
* the reset only holds while the clock is stopped low or d is 0, which every user ensures

* master, open while ck is low
xmn d ckb m vss sg13_lv_nmos w=0.3u l=0.13u
xmp d ck m vdd sg13_lv_pmos w=0.3u l=0.13u
xmin mb m vss vss sg13_lv_nmos w={0.3u*k} l=0.13u ng={k}
xmip mb m vdd vdd sg13_lv_pmos w={0.45u*k} l=0.13u ng={k}

* slave, open while ck is high
xsn mb ck sl vss sg13_lv_nmos w={0.3u*k} l=0.13u ng={k}
xsp mb ckb sl vdd sg13_lv_pmos w={0.3u*k} l=0.13u ng={k}
xrst sl rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xqn q sl vss vss sg13_lv_nmos w={0.3u*k} l=0.13u ng={k}
xqp q sl vdd vdd sg13_lv_pmos w={0.45u*k} l=0.13u ng={k}
.ends rs_driver_dff

.subckt rs_driver_bit d s s_b nel nelb pk pkb vdd vss gpp gpn gnp gnn r=1
* one bit: static select gates and drivers, then pulsed latches that open for a short
* pulse after the rising clock edge; the code and the select lines hold through that pulse
* every device is r copies of the unit bit, so the three bits switch at one latency

* p select: code, or the toggle while neutral
xpsn1 pin_b d xps1 vss sg13_lv_nmos w=0.8u l=0.13u m={r}
xpsn2 xps1 nelb vss vss sg13_lv_nmos w=0.8u l=0.13u m={r}
xpsn3 pin_b s xps2 vss sg13_lv_nmos w=0.8u l=0.13u m={r}
xpsn4 xps2 nel vss vss sg13_lv_nmos w=0.8u l=0.13u m={r}
xpsp1 xps3 d vdd vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xpsp2 xps3 nelb vdd vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xpsp3 pin_b s xps3 vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xpsp4 pin_b nel xps3 vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xpxn px pin_b vss vss sg13_lv_nmos w=0.6u l=0.13u m={r}
xpxp px pin_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
* py comes from its own copy of px. an opening latch kicks its input, and a kick on px
* passed through to py skewed the pair's gates by 10 to 20 ps, in one direction only, so the
* up and down steps of the output differed by up to 3%
xpqn pq pin_b vss vss sg13_lv_nmos w=0.6u l=0.13u m={r}
xpqp pq pin_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xpyn py pq vss vss sg13_lv_nmos w=0.6u l=0.13u m={r}
xpyp py pq vdd vdd sg13_lv_pmos w=1.2u l=0.13u m={r}

* p latch and the skewed gate inverters
* the rising latch node passes first (pkb leads pk), and its inverter pulls down hard,
* so the gate that falls leads and the pair crosses low
xpan px pk sa vss sg13_lv_nmos w=0.6u l=0.13u m={r}
xpap px pkb sa vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xpbn py pk sb vss sg13_lv_nmos w=0.6u l=0.13u m={r}
xpbp py pkb sb vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xsakn sa sb vss vss sg13_lv_nmos w=0.15u l=0.5u m={r} $ keeper
xsakp sa sb vdd vdd sg13_lv_pmos w=0.15u l=0.5u m={r}
xsbkn sb sa vss vss sg13_lv_nmos w=0.15u l=0.5u m={r}
xsbkp sb sa vdd vdd sg13_lv_pmos w=0.15u l=0.5u m={r}
xppn gpp sa vss vss sg13_lv_nmos w=2u l=0.13u m={r} $ one 8 um switch and 5 fF of wire per r
xppp gpp sa vdd vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xpnn gpn sb vss vss sg13_lv_nmos w=2u l=0.13u m={r}
xpnp gpn sb vdd vdd sg13_lv_pmos w=1.2u l=0.13u m={r}

* n select: code, or the inverted toggle while neutral
xnsn1 nin_b d xns1 vss sg13_lv_nmos w=0.8u l=0.13u m={r}
xnsn2 xns1 nelb vss vss sg13_lv_nmos w=0.8u l=0.13u m={r}
xnsn3 nin_b s_b xns2 vss sg13_lv_nmos w=0.8u l=0.13u m={r}
xnsn4 xns2 nel vss vss sg13_lv_nmos w=0.8u l=0.13u m={r}
xnsp1 xns3 d vdd vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xnsp2 xns3 nelb vdd vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xnsp3 nin_b s_b xns3 vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xnsp4 nin_b nel xns3 vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xnxn nx nin_b vss vss sg13_lv_nmos w=1.2u l=0.13u m={r} $ drives its gate line through the latch
xnxp nx nin_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u m={r}
* ny from its own copy of nx, as on the p side
xnqn nq nin_b vss vss sg13_lv_nmos w=0.6u l=0.13u m={r}
xnqp nq nin_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xnyn ny nq vss vss sg13_lv_nmos w=1.2u l=0.13u m={r}
xnyp ny nq vdd vdd sg13_lv_pmos w=2.4u l=0.13u m={r}

* n latch drives the gates directly, and a cross-coupled pair holds them
* the rising gate passes through the pmos that pkb opens first, so the pair crosses high
xnan nx pk gnn vss sg13_lv_nmos w=0.6u l=0.13u m={r} $ one 4 um switch and 5 fF of wire per r
xnap nx pkb gnn vdd sg13_lv_pmos w=2.4u l=0.13u m={r}
xnbn ny pk gnp vss sg13_lv_nmos w=0.6u l=0.13u m={r}
xnbp ny pkb gnp vdd sg13_lv_pmos w=2.4u l=0.13u m={r}
xgakn gnn gnp vss vss sg13_lv_nmos w=0.3u l=0.13u m={r} $ holds the gates between pulses
xgakp gnn gnp vdd vdd sg13_lv_pmos w=0.5u l=0.13u m={r}
xgbkn gnp gnn vss vss sg13_lv_nmos w=0.3u l=0.13u m={r}
xgbkp gnp gnn vdd vdd sg13_lv_pmos w=0.5u l=0.13u m={r}
.ends rs_driver_bit

.subckt rs_driver vdd vss clk en d2 d1 d0 valid neutral_req reset_dm_req ready_req tick en_sync reset_dm ready
+ gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1

* glitch-free clock gate
* en_l is set only while clk is low and cleared by en at once, so gclk stops low, pkb stops high
* and nothing behind the clk gates moves while en is low
* in every stack clk sits at the rail and the enable at the output, because a clk device next to
* a held output pumps charge into it at every edge while gated
xenbn en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u
xenbp en_b en vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xopp1 xop clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xopp2 open en_b xop vdd sg13_lv_pmos w=1.2u l=0.13u
xopn1 open en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xopn2 open clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xlp1 en_lb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlp2 xl open vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xlp3 en_lb en_l xl vdd sg13_lv_pmos w=0.45u l=0.13u
xln1 en_lb open xln vss sg13_lv_nmos w=1u l=0.13u
xln2 en_lb en_l xln vss sg13_lv_nmos w=1u l=0.13u
xln3 xln en vss vss sg13_lv_nmos w=1u l=0.13u
xlin en_l en_lb vss vss sg13_lv_nmos w=1u l=0.13u
xlip en_l en_lb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xgbn1 gclkb0 en_l xgb vss sg13_lv_nmos w=4u l=0.13u ng=2
xgbn2 xgb clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xgbp1 gclkb0 clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xgbp2 gclkb0 en_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ only holds gclkb0 high while gated
* while gated each falling clk edge pulls the stack nodes below vss, and the off device above
* refilled them from the held node, about 1 uA at 2 GHz and ff_hot. a holder refills them from vss
xgbh xgb en_lb vss vss sg13_lv_nmos w=0.3u l=0.13u
xgn gclk gclkb0 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ six flops, the neutral latch and the pulse end
xgp gclk gclkb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xgbn gclkb gclk vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xgbp gclkb gclk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xwgclk gclk vss cparasitic c=10f
xwgclkb gclkb vss cparasitic c=10f

* latch pulse, from the rising clock edge until clk falls or pend falls four gates later
* en_l gates pend as well, so pend and pkb both rest while en is low
xpd1n pend_b gclkb xpd vss sg13_lv_nmos w=1u l=0.13u
xpd1m xpd en_l vss vss sg13_lv_nmos w=1u l=0.13u
xpd1p pend_b gclkb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpd1q pend_b en_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpd2n pend pend_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xpd2p pend pend_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpkn1 pkb pend xpk vss sg13_lv_nmos w=16u l=0.13u ng=8
xpkn2 xpk clk vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xpkh xpk en_lb vss vss sg13_lv_nmos w=0.5u l=0.13u $ holder as xgbh, for the 16 um stack
xpkp1 pkb clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xpkp2 pkb pend vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xpkin pk pkb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ nmos of 28 latch units
xpkip pk pkb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xwpk pk vss cparasitic c=15f
xwpkb pkb vss cparasitic c=15f

* en synchronizer
xsync1 sync1 vdd gclk gclkb en vdd vss rs_driver_dff
xsync2 sync2 sync1 gclk gclkb en vdd vss rs_driver_dff
xesbn en_sync_b sync2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xesbp en_sync_b sync2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xesn en_sync en_sync_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xesp en_sync en_sync_b vdd vdd sg13_lv_pmos w=0.9u l=0.13u

* divide by 4, the first stage is the neutral toggle
* the toggle moves while the latch pulse is open, but its path through the select gates and
* drivers is longer than the pulse, so it reaches the latches for the next edge only
* both stages take a 0 at d while held, so their reset never fights the master
xdsp1 xds toggle vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdsp2 toggle_d en_sync_b xds vdd sg13_lv_pmos w=0.6u l=0.13u
xdsn1 toggle_d toggle vss vss sg13_lv_nmos w=0.3u l=0.13u
xdsn2 toggle_d en_sync_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xtoggle toggle toggle_d gclk gclkb en_sync vdd vss rs_driver_dff k=2
xtgbn toggle_b toggle vss vss sg13_lv_nmos w=1u l=0.13u $ select gates of 14 units
xtgbp toggle_b toggle vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xtgsn toggle_s toggle_b vss vss sg13_lv_nmos w=1u l=0.13u
xtgsp toggle_s toggle_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xdtp1 xdt tick_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdtp2 tick_d en_sync_b xdt vdd sg13_lv_pmos w=0.6u l=0.13u
xdtn1 tick_d tick_q vss vss sg13_lv_nmos w=0.3u l=0.13u
xdtn2 tick_d en_sync_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xtick tick_q tick_d toggle toggle_b en_sync vdd vss rs_driver_dff
xtkbn tick_b tick_q vss vss sg13_lv_nmos w=0.3u l=0.13u
xtkbp tick_b tick_q vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xtkn tick tick_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xtkp tick tick_b vdd vdd sg13_lv_pmos w=0.9u l=0.13u

* neutral while requested or while the code is not valid
* the request is latched while clk is low, so it holds through the latch pulse
xnqn neutral_req gclkb nq vss sg13_lv_nmos w=0.3u l=0.13u
xnqp neutral_req gclk nq vdd sg13_lv_pmos w=0.3u l=0.13u
xnqbn nq_b nq vss vss sg13_lv_nmos w=0.3u l=0.13u
xnqbp nq_b nq vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xvbn valid_b valid vss vss sg13_lv_nmos w=0.6u l=0.13u
xvbp valid_b valid vdd vdd sg13_lv_pmos w=1u l=0.13u
xnlp1 nel nq_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ 28 select gate units
xnlp2 nel valid vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xnln1 nel valid xnl vss sg13_lv_nmos w=3u l=0.13u ng=2
xnln2 xnl nq_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xnbp1 xnb nq vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xnbp2 nelb valid_b xnb vdd sg13_lv_pmos w=6u l=0.13u ng=3
xnbn1 nelb nq vss vss sg13_lv_nmos w=1.5u l=0.13u
xnbn2 nelb valid_b vss vss sg13_lv_nmos w=1.5u l=0.13u

* reset_dm, aligned with the gates
* flopped inverted, so the reset by en gives its OFF level
xrdp1 xrd reset_dm_req vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrdp2 rdm_d valid_b xrd vdd sg13_lv_pmos w=0.6u l=0.13u
xrdn1 rdm_d reset_dm_req vss vss sg13_lv_nmos w=0.3u l=0.13u
xrdn2 rdm_d valid_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xrdm rdm_q rdm_d gclk gclkb en vdd vss rs_driver_dff
xrdon reset_dm rdm_q vss vss sg13_lv_nmos w=1u l=0.13u
xrdop reset_dm rdm_q vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* ready
xrdy ready_q ready_req gclk gclkb en vdd vss rs_driver_dff
xrybn ready_b ready_q vss vss sg13_lv_nmos w=0.3u l=0.13u
xrybp ready_b ready_q vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xryn ready ready_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xryp ready ready_b vdd vdd sg13_lv_pmos w=0.9u l=0.13u

* bits
xbit4 d2 toggle_s toggle_b nel nelb pk pkb vdd vss gpp4 gpn4 gnp4 gnn4 rs_driver_bit r=4
xbit2 d1 toggle_s toggle_b nel nelb pk pkb vdd vss gpp2 gpn2 gnp2 gnn2 rs_driver_bit r=2
xbit1 d0 toggle_s toggle_b nel nelb pk pkb vdd vss gpp1 gpn1 gnp1 gnn1 rs_driver_bit r=1
.ends rs_driver
