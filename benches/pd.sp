Rudder-Slope power-down current: en low with the clock running, then a wake cut short by a stopped clock and en falling
.include ../spice/rudder_slope.spice
.include harness.spice

.param fast=1
.param tclk={fast > 0.5 ? 0.5n : 2n}
.include $ROOT/build/patterns/pd.spice
.csparam t_first={t_first}
.csparam t_first_start={t_first-50n}
.csparam t_clock_stop={t_clock_stop}
.csparam t_stop={t_stop}
.csparam t_last_start={t_stop-50n}

* the clock runs only from t_clock_on to t_clock_stop, so the settling stretches take long steps
vsup vdd 0 pwl(0 0 20n {vdd})
vclk clksrc 0 pulse(0 {vdd} {t_clock_on+tclk/2} 30p 30p {tclk/2-30p} {tclk} {clock_pulses})
vvcm vcmsrc 0 0.6
xsys vdd clksrc code2 code1 code0 validsrc ensrc vcmsrc ready outp outn bench_system

.tran 5n {t_stop} 0 20n

* each phase over its last 50 ns; the second counts only if the wake had begun when the clock stopped
.control
save i(v.xsys.vidd) i(v.xsys.viref) v(xsys.xdut.pd_int)
run
meas tran pd_at_stop find v(xsys.xdut.pd_int) at=$&t_clock_stop
meas tran first_vdd avg i(v.xsys.vidd) from=$&t_first_start to=$&t_first
meas tran first_iref avg i(v.xsys.viref) from=$&t_first_start to=$&t_first
meas tran last_vdd avg i(v.xsys.vidd) from=$&t_last_start to=$&t_stop
meas tran last_iref avg i(v.xsys.viref) from=$&t_last_start to=$&t_stop
if pd_at_stop < 0.3
  let idd_running_ua = 1e6 * (first_vdd + first_iref)
  let idd_stopped_ua = 1e6 * (last_vdd + last_iref)
  let idd_ua = idd_running_ua
  if idd_stopped_ua > idd_running_ua
    let idd_ua = idd_stopped_ua
  end
  print idd_running_ua idd_stopped_ua idd_ua
else
  echo "pd: the wake had not left power-down when the clock stopped"
end
.endc
.end
