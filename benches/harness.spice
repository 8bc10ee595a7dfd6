.subckt bench_iref vsrc iref
* system-side reference: a kit pmos mirror copying 50 uA into the iref pin
iin ndiode 0 50u
xmd ndiode ndiode vsrc vsrc sg13_lv_pmos w=10u l=2u ng=2
xmo iref ndiode vsrc vsrc sg13_lv_pmos w=10u l=2u ng=2
.ends bench_iref

.subckt bench_load out
* next stage input, 4 pF typical
xc out 0 cap_cmim w=51.64u l=51.64u
.ends bench_load

.subckt bench_system vdd clksrc code2 code1 code0 validsrc ensrc vcmsrc ready outp outn
* ammeters on the supply and reference pins
vidd vdd vddpin 0
viref irefm irefpin 0
xiref vdd irefm bench_iref

* every input through its source resistance, vcm through the largest it may have
rvcm vcmsrc vcm 20k
rclk clksrc clk 200
rd2 code2 d2 200
rd1 code1 d1 200
rd0 code0 d0 200
rvalid validsrc valid 200
ren ensrc en 200
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fastpin 200
rrst vddpin rst_n 200

xdut vddpin 0 irefpin vcm clk d2 d1 d0 valid fastpin en rst_n ready outp outn rudder_slope
xloadp outp bench_load
xloadn outn bench_load
.ends bench_system

.subckt bench_core vdd pdsrc chsrc rcmsrc rdmsrc
+ gpp4src gpn4src gnp4src gnn4src gpp2src gpn2src gnp2src gnn2src gpp1src gpn1src gnp1src gnn1src
+ vcmsrc outp outn
* the current path and the common-mode loop without driver and sequencer: the state lines come
* from the bench with the sequencer's timing, and kit inverters drive the switch gates
vidd vdd vddpin 0
viref irefm irefpin 0
xiref vdd irefm bench_iref
rvcm vcmsrc vcm 20k
vfast fastsrc 0 {fast*vdd}

xbpd pd_int pdsrc vddpin 0 sg13g2_buf_2
xbch charge chsrc vddpin 0 sg13g2_buf_2
xbcm reset_cm rcmsrc vddpin 0 sg13g2_buf_2
xbdm reset_dm rdmsrc vddpin 0 sg13g2_buf_2
xbfast fast_q fastsrc vddpin 0 sg13g2_buf_2

xgpp4 gpp4 gpp4src vddpin 0 sg13g2_inv_4
xgpn4 gpn4 gpn4src vddpin 0 sg13g2_inv_4
xgnp4 gnp4 gnp4src vddpin 0 sg13g2_inv_2
xgnn4 gnn4 gnn4src vddpin 0 sg13g2_inv_2
xgpp2 gpp2 gpp2src vddpin 0 sg13g2_inv_2
xgpn2 gpn2 gpn2src vddpin 0 sg13g2_inv_2
xgnp2 gnp2 gnp2src vddpin 0 sg13g2_inv_1
xgnn2 gnn2 gnn2src vddpin 0 sg13g2_inv_1
xgpp1 gpp1 gpp1src vddpin 0 sg13g2_inv_1
xgpn1 gpn1 gpn1src vddpin 0 sg13g2_inv_1
xgnp1 gnp1 gnp1src vddpin 0 sg13g2_inv_1
xgnn1 gnn1 gnn1src vddpin 0 sg13g2_inv_1

xbias vddpin 0 irefpin pd_int charge fast_q vbp vcp vbn vcn vbc rs_bias
xcore vddpin 0 vbp vcp vbn vcn vtrim pd_int charge fast_q
+ gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1 outp outn rs_core
xcm vddpin 0 vcm vbc vbn outp outn reset_cm reset_dm pd_int fast_q vtrim rs_cmloop
xwtrim vtrim 0 cparasitic c=30f
xloadp outp bench_load
xloadn outn bench_load
.ends bench_core
