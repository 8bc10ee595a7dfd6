Rudder-Slope supply current: fast range, every bit toggling each clock
.include ../spice/rudder_slope.spice
.include harness.spice

.param fast=1
.param tclk={fast > 0.5 ? 0.5n : 2n}
.include $ROOT/build/patterns/power.spice
.csparam t_run={t_run}
.csparam t_end={t_run+64*tclk}

vsup vdd 0 pwl(0 0 20n {vdd})
vclk clksrc 0 pulse(0 {vdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
vvcm vcmsrc 0 0.6
xsys vdd clksrc code2 code1 code0 validsrc ensrc vcmsrc ready outp outn bench_system

.tran 5p {t_stop} 0 {tclk/10}

* vdd and iref pins over the 64 alternating clocks, which start only once ready is up
.control
save i(v.xsys.vidd) i(v.xsys.viref) v(ready)
run
meas tran ready_at_run find v(ready) at=$&t_run
meas tran idd_vdd avg i(v.xsys.vidd) from=$&t_run to=$&t_end
meas tran idd_iref avg i(v.xsys.viref) from=$&t_run to=$&t_end
if ready_at_run > 0.5
  let idd_ma = 1000 * (idd_vdd + idd_iref)
  print idd_ma
else
  echo "power: ready is low when the alternation starts"
end
.endc
.end
