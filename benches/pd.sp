Rudder-Slope power-down current: en falls with the clock running, and with the clock stopped first
.include ../spice/rudder_slope.spice
.include harness.spice

.param fast=1
.param tclk={fast > 0.5 ? 0.5n : 2n}
.param t_en=40n t_off=300n t_stop=450n

vsup vdd 0 pwl(0 0 20n {vdd})
vvcm vcmsrc 0 0.6
vcode code0 0 0
ven1 ensrc1 0 pwl(0 0 {t_en} 0 {t_en+30p} {vdd} {t_off} {vdd} {t_off+30p} 0)
ven2 ensrc2 0 pwl(0 0 {t_en} 0 {t_en+30p} {vdd} {t_off+10n} {vdd} {t_off+10n+30p} 0)

* running clock, and one held low from 5 ns before en falls
vclk1 clksrc1 0 pulse(0 {vdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
vgate clkgate 0 pwl(0 1 {t_off+5n} 1 {t_off+5n+30p} 0)
bclk2 clksrc2 0 v=v(clksrc1)*v(clkgate)

xsys1 vdd clksrc1 code0 code0 code0 ensrc1 vcmsrc ready1 outp1 outn1 bench_system
xsys2 vdd clksrc2 code0 code0 code0 ensrc2 vcmsrc ready2 outp2 outn2 bench_system

.tran 10p {t_stop} 0 {tclk/10}

* leakage over the last 50 ns; ready checks that each copy woke before en fell
.meas tran awake1 find v(ready1) at={t_off-5n}
.meas tran awake2 find v(ready2) at={t_off-5n}
.meas tran idd1_ua avg par('1e6*(i(v.xsys1.vidd)+i(v.xsys1.viref))') from={t_stop-50n} to={t_stop}
.meas tran idd2_ua avg par('1e6*(i(v.xsys2.vidd)+i(v.xsys2.viref))') from={t_stop-50n} to={t_stop}
.meas tran idd_ua param='max(idd1_ua,idd2_ua)'

.control
save i(v.xsys1.vidd) i(v.xsys1.viref) i(v.xsys2.vidd) i(v.xsys2.viref) v(ready1) v(ready2)
run
.endc
.end
