.include rs_bias.spice
.include rs_core.spice
.include rs_driver.spice
.include rs_cmloop.spice
.include rs_sequencer.spice

.subckt rudder_slope vdd vss iref vcm clk d2 d1 d0 valid fast en rst_n ready outp outn

xseq vdd vss tick en_sync rst_n fast pd_int charge reset_cm neutral_req fast_q rs_sequencer

xdrv vdd vss clk en d2 d1 d0 valid neutral_req tick en_sync reset_dm ready
+ gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1 rs_driver

xbias vdd vss iref pd_int charge fast_q vbp vcp vbn vcn vbc rs_bias

xcore vdd vss vbp vcp vbn vcn vtrim pd_int charge fast_q
+ gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1 outp outn rs_core

xcm vdd vss vcm vbc vbn outp outn reset_cm reset_dm pd_int fast_q vtrim rs_cmloop

* wire loads between the blocks
xwpd pd_int vss cparasitic c=20f
xwch charge vss cparasitic c=20f
xwrcm reset_cm vss cparasitic c=15f
xwrdm reset_dm vss cparasitic c=15f
xwtrim vtrim vss cparasitic c=30f
xwvbc vbc vss cparasitic c=20f

.ends rudder_slope
