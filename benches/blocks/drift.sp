Rudder-Slope differential drift of the alternation: driver, bias, core and common-mode loop, codes 7 and 0 at every clock
.include ../../spice/rs_bias.spice
.include ../../spice/rs_core.spice
.include ../../spice/rs_driver.spice
.include ../../spice/rs_cmloop.spice
.include ../harness.spice

.param fast=1
.param tclk={fast > 0.5 ? 0.5n : 2n}
* the common-mode loop settles from its release at 2 ns before the first code
.param nfirst={fast > 0.5 ? 100 : 20}
.param nalt={fast > 0.5 ? 48 : 24}
.param tstop={(nfirst + nalt + 1)*tclk}
.csparam tclk={tclk}
.csparam nfirst={nfirst}
.csparam nalt={nalt}
.csparam tstop={tstop}

* bias, core and loop awake from the operating point, the driver woken by en
vsup vdd 0 {vdd}
xiref vdd iref bench_iref
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 20k
vpd pd 0 0
vcharge charge 0 0
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast_q 200
vrcm reset_cm 0 pwl(0 {vdd} 2n {vdd} 2.03n 0)
vtied tied 0 0

* stimulus through 200 ohm with 30 ps edges, the code moving at falling clock edges
vclk clksrc 0 pulse(0 {vdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
rclk clksrc clk 200
ven ensrc 0 pwl(0 0 1n 0 1.03n {vdd})
ren ensrc en 200
vvalid validsrc 0 pwl(0 0 {nfirst*tclk} 0 {nfirst*tclk+30p} {vdd})
rvalid validsrc valid 200
vcode codesrc 0 pulse(0 {vdd} {nfirst*tclk} 30p 30p {tclk-30p} {2*tclk})
rd2 codesrc d2 200
rd1 codesrc d1 200
rd0 codesrc d0 200

xdrv vdd 0 clk en d2 d1 d0 valid tied tick en_sync reset_dm ready
+ gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1 rs_driver
xbias vdd 0 iref pd charge fast_q vbp vcp vbn vcn vbc rs_bias
xcore vdd 0 vbp vcp vbn vcn vtrim pd charge fast_q
+ gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1 outp outn rs_core
xcm vdd 0 vcm vbc vbn outp outn reset_cm reset_dm pd fast_q vtrim rs_cmloop
xwtrim vtrim 0 cparasitic c=30f
xwrdm reset_dm 0 cparasitic c=15f
xloadp outp bench_load
xloadn outn bench_load

* the differential output a whole clock after each edge of the last 16 alternation clocks;
* drift is the mean change over two clocks, in % of the step that the last two clocks make
.control
save v(outp) v(outn)
let tmax = tclk/10
tran 5p $&tstop 0 $&tmax
let first = nfirst + nalt - 17
let found = 0
let sum_drift = 0
let k = first
while k le nfirst + nalt - 1
  let t_s = (k + 1.5)*tclk
  let outp_at = -1
  let outn_at = -1
  meas tran outp_at find v(outp) at=$&t_s
  meas tran outn_at find v(outn) at=$&t_s
  let found = found + (outp_at ne -1)*(outn_at ne -1)
  let s = outp_at - outn_at
  if k gt first + 1
    let sum_drift = sum_drift + (s - sprevprev)
  end
  if k gt first
    let sprevprev = sprev
  end
  let sprev = s
  let k = k + 1
end
let t_a = (nfirst + nalt - 1.5)*tclk
let t_b = (nfirst + nalt + 0.5)*tclk
let swing_p = -1
let swing_n = -1
meas tran swing_p pp v(outp) from=$&t_a to=$&t_b
meas tran swing_n pp v(outn) from=$&t_a to=$&t_b
if (found eq 17) & (swing_p gt 0) & (swing_n gt 0)
  let step_mv = 1e3*(swing_p + swing_n)
  let drift_mv = 1e3*sum_drift/15
  let drift_pct = 100*drift_mv/step_mv
  print step_mv drift_mv drift_pct
else
  echo "drift: $&found of 17 samples found, or no swing at the end"
end
.endc
.end
