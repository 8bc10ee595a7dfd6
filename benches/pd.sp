Rudder-Slope power-down current: en low with the clock running, and en falling after the clock stopped
.include ../spice/rudder_slope.spice
.include harness.spice

.param fast=1
.param tclk={fast > 0.5 ? 0.5n : 2n}
.param t_en=40n t_off=100n t_stop=200n

vsup vdd 0 pwl(0 0 20n {vdd})
vvcm vcmsrc 0 0.6
vcode code0 0 0

* first copy: en low throughout, clock running
ven1 ensrc1 0 0
vclk1 clksrc1 0 pulse(0 {vdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
xsys1 vdd clksrc1 code0 code0 code0 ensrc1 vcmsrc ready1 outp1 outn1 bench_system

* second copy: awake from t_en, clock held low 5 ns before en falls
ven2 ensrc2 0 pwl(0 0 {t_en} 0 {t_en+30p} {vdd} {t_off} {vdd} {t_off+30p} 0)
vgate clkgate 0 pwl(0 1 {t_off-5n} 1 {t_off-5n+30p} 0)
bclk2 clksrc2 0 v=v(clksrc1)*v(clkgate)
xsys2 vdd clksrc2 code0 code0 code0 ensrc2 vcmsrc ready2 outp2 outn2 bench_system

.tran 10p {t_stop} 0 {tclk/5}

* the second copy must have left OFF before its clock stopped
.meas tran pd_int_awake find v(xsys2.xdut.pd_int) at={t_off-6n}
.meas tran idd1_ua avg par('1e6*(i(v.xsys1.vidd)+i(v.xsys1.viref))') from={t_stop-50n} to={t_stop}
.meas tran idd2_ua avg par('1e6*(i(v.xsys2.vidd)+i(v.xsys2.viref))') from={t_stop-50n} to={t_stop}
.meas tran idd_ua param='max(idd1_ua,idd2_ua)'

.control
save i(v.xsys1.vidd) i(v.xsys1.viref) i(v.xsys2.vidd) i(v.xsys2.viref) v(xsys2.xdut.pd_int)
run
.endc
.end
