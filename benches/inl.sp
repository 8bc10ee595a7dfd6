Rudder-Slope slope linearity: each code held while the outputs cross the window
.include ../spice/rs_bias.spice
.include ../spice/rs_core.spice
.include ../spice/rs_cmloop.spice
.include harness.spice

.param fast=1
.param tclk={fast > 0.5 ? 0.5n : 2n}
.include $ROOT/build/patterns/inl.spice

vsup vdd 0 {vdd}
vvcm vcmsrc 0 0.6
xcore vdd pdsrc chsrc rcmsrc rdmsrc
+ gpp4src gpn4src gnp4src gnn4src gpp2src gpn2src gnp2src gnn2src gpp1src gpn1src gnp1src gnn1src
+ vcmsrc outp outn bench_core

.tran 5p {t_stop} 0 {tclk/4}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ready)
run
wrdata wave.txt v(outp) v(outn) v(ready)
.endc
.end
