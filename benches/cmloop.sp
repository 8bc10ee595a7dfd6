Rudder-Slope common-mode loop phase margin by reference injection around crossover
* small tones ride on vcm, the loop's reference; the loop gain follows from the closed-loop
* response of the sense node to the reference as the amplifier sees it, T = H / (1 - H)
.include ../spice/rs_bias.spice
.include ../spice/rs_core.spice
.include ../spice/rs_cmloop.spice
.include harness.spice

.param fast=1
.param tclk={fast > 0.5 ? 0.5n : 2n}
.include $ROOT/build/patterns/cmloop.spice

vsup vdd 0 pwl(0 0 20n {vdd})
vvcm vcm0 0 0.6
xcore vdd pdsrc chsrc rcmsrc rdmsrc
+ gpp4src gpn4src gnp4src gnn4src gpp2src gpn2src gnp2src gnn2src gpp1src gpn1src gnp1src gnn1src
+ vcmsrc outp outn bench_core

.tran 5p {t_stop} 0 {tclk/20}

.control
set wr_singlescale
set wr_vecnames
save v(xcore.vcm) v(xcore.xcm.sense) v(ready)
run
let ref = v(xcore.vcm)
let sense = v(xcore.xcm.sense)
let ready = v(ready)
wrdata wave.txt ref sense ready
.endc
.end
