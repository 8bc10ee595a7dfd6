Rudder-Slope common-mode excursion: 200 clocks of the encoder's code for a band-limited random target
.include ../spice/rs_bias.spice
.include ../spice/rs_core.spice
.include ../spice/rs_cmloop.spice
.include harness.spice

.param fast=1
.param tclk={fast > 0.5 ? 0.5n : 2n}
.include $ROOT/build/patterns/cmrand.spice

vsup vdd 0 {vdd}
vvcm vcmsrc 0 0.6
xcore vdd pdsrc chsrc rcmsrc rdmsrc
+ gpp4src gpn4src gnp4src gnn4src gpp2src gpn2src gnp2src gnn2src gpp1src gpn1src gnp1src gnn1src
+ vcmsrc outp outn bench_core

.tran 5p {t_stop} 0 {tclk/4}

.control
set wr_singlescale
set wr_vecnames
* vcm is the system's reference at the source; the pin behind 20 kohm carries the kick of the
* reference switch at the reset_dm release, which is no excursion of the outputs
save v(outp) v(outn) v(vcmsrc) v(ready)
run
let vcm = v(vcmsrc)
wrdata wave.txt v(outp) v(outn) vcm v(ready)
.endc
.end
