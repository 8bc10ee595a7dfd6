* switch driver, clock gate, en synchronizer, divide by 4 and gate retiming

.subckt rs_driver_dff q d ck ckb rstb vdd vss k=1
* control flop on a two-phase clock, reset to 0 while rstb is low
* the reset only holds while the clock is stopped low or d is 0, which every user ensures

* master, open while ck is low
xmn d ckb m vss sg13_lv_nmos w={0.3u*k} l=0.13u ng={k}
xmp d ck m vdd sg13_lv_pmos w={0.3u*k} l=0.13u ng={k}
xmin mb m vss vss sg13_lv_nmos w={0.3u*k} l=0.13u ng={k}
xmip mb m vdd vdd sg13_lv_pmos w={0.45u*k} l=0.13u ng={k}

* slave, open while ck is high
xsn mb ck sl vss sg13_lv_nmos w={0.3u*k} l=0.13u ng={k}
xsp mb ckb sl vdd sg13_lv_pmos w={0.3u*k} l=0.13u ng={k}
xrst sl rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xqn q sl vss vss sg13_lv_nmos w={0.3u*k} l=0.13u ng={k}
xqp q sl vdd vdd sg13_lv_pmos w={0.6u*k} l=0.13u ng={k}
.ends rs_driver_dff

.subckt rs_driver_dff_set q d ck ckb set vdd vss k=1
* the same flop, set to 1 while set is high
* the set only holds while the clock is stopped low or d is 1, which its user ensures
xmn d ckb m vss sg13_lv_nmos w={0.3u*k} l=0.13u ng={k}
xmp d ck m vdd sg13_lv_pmos w={0.3u*k} l=0.13u ng={k}
xmin mb m vss vss sg13_lv_nmos w={0.3u*k} l=0.13u ng={k}
xmip mb m vdd vdd sg13_lv_pmos w={0.45u*k} l=0.13u ng={k}
xsn mb ck sl vss sg13_lv_nmos w={0.3u*k} l=0.13u ng={k}
xsp mb ckb sl vdd sg13_lv_pmos w={0.3u*k} l=0.13u ng={k}
xset sl set vss vss sg13_lv_nmos w=0.3u l=0.13u
xqn q sl vss vss sg13_lv_nmos w={0.3u*k} l=0.13u ng={k}
xqp q sl vdd vdd sg13_lv_pmos w={0.6u*k} l=0.13u ng={k}
.ends rs_driver_dff_set

.subckt rs_driver_bit d valid run nel ck ckb ckm en_lb vdd vss gpp gpn gnp gnn r=1
* one bit: static select gates, master latches open while the clock is low, then slave
* latches open while it is high and gate inverters
* every device is r copies of the unit bit, so the three bits switch at one latency

* p select: the code while valid and run, else the pair's own gpp, so a neutral pair
* alternates every clock; gpp moves while the slave is open and the masters are shut
* valid enters the code branch itself, one gate from the pin: it changes with d, and through nel
* alone it would reach the masters too late at ss with 1.08 V
* the gate line and nel sit at the rails, away from pin_b: a gate device on pin_b couples pin_b
* into the gate line as d moves in code mode, and skews the pair
xpsn1 pin_b d xps1 vss sg13_lv_nmos w=1.8u l=0.13u m={r}
xpsn2 xps1 valid xps4 vss sg13_lv_nmos w=1.8u l=0.13u m={r}
xpsn5 xps4 run vss vss sg13_lv_nmos w=1.8u l=0.13u m={r}
xpsn3 pin_b nel xps2 vss sg13_lv_nmos w=1.8u l=0.13u m={r}
xpsn4 xps2 gpp vss vss sg13_lv_nmos w=1.8u l=0.13u m={r}
xpsp1 pin_b d xps3 vdd sg13_lv_pmos w=1.8u l=0.13u m={r}
xpsp2 pin_b valid xps3 vdd sg13_lv_pmos w=1.8u l=0.13u m={r}
xpsp5 pin_b run xps3 vdd sg13_lv_pmos w=1.8u l=0.13u m={r}
xpsp3 xps3 gpp vdd vdd sg13_lv_pmos w=1.8u l=0.13u m={r}
xpsp4 xps3 nel vdd vdd sg13_lv_pmos w=1.8u l=0.13u m={r}

* p masters, one for each half of the pair, so that a kick of the slave on one half never
* reaches the other
* their nmos opens on ckm, after ck has fallen, so the slave is shut before new data passes
xpqn pq pin_b vss vss sg13_lv_nmos w=0.9u l=0.13u m={r}
xpqp pq pin_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u m={r}
xpman pin_b ckm pma vss sg13_lv_nmos w=0.45u l=0.13u m={r}
xpmap pin_b ck pma vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xpmbn pq ckm pmb vss sg13_lv_nmos w=0.45u l=0.13u m={r}
xpmbp pq ck pmb vdd sg13_lv_pmos w=1.2u l=0.13u m={r}

* p slave, clocked inverters, and the skewed gate inverters
* the rising slave node moves first (ckb leads ck and the pmos side is strong), and its
* inverter pulls down hard, so the gate that falls leads and the pair crosses low
xpap1 xpa pma vdd vdd sg13_lv_pmos w=2.0u l=0.13u m={r}
xpap2 sa ckb xpa vdd sg13_lv_pmos w=2.0u l=0.13u m={r}
xpan2 sa ck xna vss sg13_lv_nmos w=1.0u l=0.13u m={r}
xpan1 xna pma vss vss sg13_lv_nmos w=1.0u l=0.13u m={r}
xpbp1 xpb pmb vdd vdd sg13_lv_pmos w=2.0u l=0.13u m={r}
xpbp2 sb ckb xpb vdd sg13_lv_pmos w=2.0u l=0.13u m={r}
xpbn2 sb ck xnb vss sg13_lv_nmos w=1.0u l=0.13u m={r}
xpbn1 xnb pmb vss vss sg13_lv_nmos w=1.0u l=0.13u m={r}
xsakn sa sb vss vss sg13_lv_nmos w=0.15u l=0.13u m={r} $ keeper
xsakp sa sb vdd vdd sg13_lv_pmos w=0.15u l=0.13u m={r}
xsbkn sb sa vss vss sg13_lv_nmos w=0.15u l=0.13u m={r}
xsbkp sb sa vdd vdd sg13_lv_pmos w=0.15u l=0.13u m={r}
xsar sa en_lb vss vss sg13_lv_nmos w=0.3u l=0.13u m={r} $ neutral state while en is low, over the keeper
xsbr sb vss vss vss sg13_lv_nmos w=0.3u l=0.13u m={r} $ off, matches xsar's drain: the pair's two halves carry equal loads
xppn gpp sa vss vss sg13_lv_nmos w=2.0u l=0.13u m={r} $ one 8 um switch and 5 fF of wire per r
xppp gpp sa vdd vdd sg13_lv_pmos w=2.6u l=0.13u m={r}
xpnn gpn sb vss vss sg13_lv_nmos w=2.0u l=0.13u m={r}
xpnp gpn sb vdd vdd sg13_lv_pmos w=2.6u l=0.13u m={r}

* n select: the code while valid and run, else the p pair's gpn, so a neutral n pair takes
* the other output
xnsn1 nin_b d xns1 vss sg13_lv_nmos w=1.8u l=0.13u m={r}
xnsn2 xns1 valid xns4 vss sg13_lv_nmos w=1.8u l=0.13u m={r}
xnsn5 xns4 run vss vss sg13_lv_nmos w=1.8u l=0.13u m={r}
xnsn3 nin_b nel xns2 vss sg13_lv_nmos w=1.8u l=0.13u m={r}
xnsn4 xns2 gpn vss vss sg13_lv_nmos w=1.8u l=0.13u m={r}
xnsp1 nin_b d xns3 vdd sg13_lv_pmos w=1.8u l=0.13u m={r}
xnsp2 nin_b valid xns3 vdd sg13_lv_pmos w=1.8u l=0.13u m={r}
xnsp5 nin_b run xns3 vdd sg13_lv_pmos w=1.8u l=0.13u m={r}
xnsp3 xns3 gpn vdd vdd sg13_lv_pmos w=1.8u l=0.13u m={r}
xnsp4 xns3 nel vdd vdd sg13_lv_pmos w=1.8u l=0.13u m={r}

* n masters, as on the p side
xnqn nq nin_b vss vss sg13_lv_nmos w=0.9u l=0.13u m={r}
xnqp nq nin_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u m={r}
xnman nin_b ckm nma vss sg13_lv_nmos w=0.45u l=0.13u m={r}
xnmap nin_b ck nma vdd sg13_lv_pmos w=1.2u l=0.13u m={r}
xnmbn nq ckm nmb vss sg13_lv_nmos w=0.45u l=0.13u m={r}
xnmbp nq ck nmb vdd sg13_lv_pmos w=1.2u l=0.13u m={r}

* n slave, clocked inverters with the nmos side strong, so the falling node leads, the gate
* that rises leads and the pair crosses high
xnap1 xpn nmb vdd vdd sg13_lv_pmos w=0.9u l=0.13u m={r}
xnap2 nn ckb xpn vdd sg13_lv_pmos w=0.9u l=0.13u m={r}
xnan2 nn ck xnn vss sg13_lv_nmos w=1.2u l=0.13u m={r}
xnan1 xnn nmb vss vss sg13_lv_nmos w=1.2u l=0.13u m={r}
xnbp1 xpp nma vdd vdd sg13_lv_pmos w=0.9u l=0.13u m={r}
xnbp2 np ckb xpp vdd sg13_lv_pmos w=0.9u l=0.13u m={r}
xnbn2 np ck xnp vss sg13_lv_nmos w=1.2u l=0.13u m={r}
xnbn1 xnp nma vss vss sg13_lv_nmos w=1.2u l=0.13u m={r}
xnakn nn np vss vss sg13_lv_nmos w=0.15u l=0.13u m={r} $ keeper
xnakp nn np vdd vdd sg13_lv_pmos w=0.15u l=0.13u m={r}
xnbkn np nn vss vss sg13_lv_nmos w=0.15u l=0.13u m={r}
xnbkp np nn vdd vdd sg13_lv_pmos w=0.15u l=0.13u m={r}
xgnn gnn nn vss vss sg13_lv_nmos w=1.2u l=0.13u m={r} $ one 4 um switch and 5 fF of wire per r
xgnp gnn nn vdd vdd sg13_lv_pmos w=2u l=0.13u m={r}
xgpn gnp np vss vss sg13_lv_nmos w=1.2u l=0.13u m={r}
xgpp gnp np vdd vdd sg13_lv_pmos w=2u l=0.13u m={r}
.ends rs_driver_bit

.subckt rs_driver vdd vss clk en d2 d1 d0 valid neutral_req tick en_sync reset_dm ready
+ gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1

* glitch-free clock gate
* en_l is set only while clk is low and cleared by en at once, so ck stops low, ckb stops high
* and nothing behind the clk gates moves while en is low
* in every stack clk sits at the rail and the enable at the output, because a clk device next to
* a held output pumps charge into it at every edge while gated
xenbn en_b en vss vss sg13_lv_nmos w=0.6u l=0.13u
xenbp en_b en vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xopp1 xop clk vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
xopp2 open en_b xop vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
xopn1 open en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xopn2 open clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xlp1 en_lb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlp2 xl open vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xlp3 en_lb en_l xl vdd sg13_lv_pmos w=0.45u l=0.13u
xln1 en_lb open xln vss sg13_lv_nmos w=2u l=0.13u ng=2
xln2 en_lb en_l xln vss sg13_lv_nmos w=1u l=0.13u
xln3 xln en vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xlin en_l en_lb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xlip en_l en_lb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 $ 24 um of clock stack, up before edge 3

* gated clock: every latch and flop runs on ck and ckb, the masters' nmos on ckm
* while gated each falling clk edge pulls the stack node below vss; the off device above would
* refill it from the held node, about 1 uA at 2 GHz and ff_hot, so a holder refills it from vss
xckn1 ckb en_l xck vss sg13_lv_nmos w=24u l=0.13u ng=12
xckn2 xck clk vss vss sg13_lv_nmos w=24u l=0.13u ng=12
xckh xck en_lb vss vss sg13_lv_nmos w=0.5u l=0.13u
xckp1 ckb clk vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
xckp2 ckb en_l vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xckin ck ckb vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xckip ck ckb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
xckmn ckm ck vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ master nmos of 28 latch units
xckmp ckm ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xwck ck vss cparasitic c=15f
xwckm ckm vss cparasitic c=10f
xwckb ckb vss cparasitic c=15f

* en synchronizer
* the first stage takes a constant 1, so it needs no master: its slave node, set by en low,
* discharges at the first gated edge
xs1n sl1 ck vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1r sl1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs1qn sync1 sl1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1qp sync1 sl1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsync2 en_sync sync1 ck ckb en vdd vss rs_driver_dff
xesbn en_sync_b en_sync vss vss sg13_lv_nmos w=0.3u l=0.13u
xesbp en_sync_b en_sync vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* divide by 4 for the sequencer's tick: a two-stage johnson counter
* both stages take a 0 at d while held, so their reset never fights the master
xdsp1 xds count2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdsp2 count1_d en_sync_b xds vdd sg13_lv_pmos w=0.6u l=0.13u
xdsn1 count1_d count2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdsn2 count1_d en_sync_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xcount1 tick count1_d ck ckb en_sync vdd vss rs_driver_dff k=2
xcount2 count2 tick ck ckb en_sync vdd vss rs_driver_dff

* neutral request, flopped at the edge after it arrives, set while en is low
* at ss_cold it arrives late in the clock, and run reaches the masters only just in time for
* the next edge; ready is therefore taken from run one edge later, so the code that ready names
* first is honoured with valid alone moving and run long settled
xnrq nreq neutral_req ck ckb en_b vdd vss rs_driver_dff_set k=2
xrunn run nreq vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 14 select gates of 7 units
xrunp run nreq vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* neutral while not running or while the code is not valid
xnlp1 nel run vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ 14 select gates of 7 units
xnlp2 nel valid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xnln1 nel valid xnl vss sg13_lv_nmos w=12u l=0.13u ng=4
xnln2 xnl run vss vss sg13_lv_nmos w=12u l=0.13u ng=4

* reset_dm takes nel at the edge where the masters take it, so it moves with the gates
xrdm reset_dm nel ck ckb en_b vdd vss rs_driver_dff_set k=3 $ 20 fF of line

* ready
xrdy ready run ck ckb en vdd vss rs_driver_dff k=2

* bits
xbit4 d2 valid run nel ck ckb ckm en_lb vdd vss gpp4 gpn4 gnp4 gnn4 rs_driver_bit r=4
xbit2 d1 valid run nel ck ckb ckm en_lb vdd vss gpp2 gpn2 gnp2 gnn2 rs_driver_bit r=2
xbit1 d0 valid run nel ck ckb ckm en_lb vdd vss gpp1 gpn1 gnp1 gnn1 rs_driver_bit r=1
.ends rs_driver
