Rudder-Slope common-mode excursion: wake, then 200 clocks of the encoder's code for a band-limited random target
.include ../spice/rudder_slope.spice
.include harness.spice

.param fast=1
.param tclk={fast > 0.5 ? 0.5n : 2n}
.include $ROOT/build/patterns/cmrand.spice

vsup vdd 0 pwl(0 0 20n {vdd})
vclk clksrc 0 pulse(0 {vdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
vvcm vcmsrc 0 0.6
xsys vdd clksrc code2 code1 code0 validsrc ensrc vcmsrc ready outp outn bench_system

.tran 5p {t_stop} 0 {tclk/10}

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
