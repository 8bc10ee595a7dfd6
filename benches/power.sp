Rudder-Slope supply current: fast range, every bit toggling each clock
.include ../spice/rudder_slope.spice
.include harness.spice

.param fast=1
.param tclk={fast > 0.5 ? 0.5n : 2n}
.include $ROOT/build/patterns/power.spice

vsup vdd 0 pwl(0 0 20n {vdd})
vclk clksrc 0 pulse(0 {vdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
vvcm vcmsrc 0 0.6
xsys vdd clksrc code2 code1 code0 ensrc vcmsrc ready outp outn bench_system

.tran 5p {t_stop} 0 {tclk/20}

* vdd and iref pins over the 64 alternating clocks
.meas tran idd_ma avg par('1000*(i(v.xsys.vidd)+i(v.xsys.viref))') from={t_run} to={t_run+64*tclk}
.meas tran ready_at_run find v(ready) at={t_run}

.control
save i(v.xsys.vidd) i(v.xsys.viref) v(ready)
run
.endc
.end
