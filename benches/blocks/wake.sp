Rudder-Slope wake of bias, core and common-mode loop from power-down, gate-line settling and slope after release
.include ../../spice/rs_bias.spice
.include ../../spice/rs_core.spice
.include ../../spice/rs_cmloop.spice
.include ../harness.spice

.param fast=1
.param tclk={fast > 0.5 ? 0.5n : 2n}
.param edge=30p

* sequencer timing in ticks of four clocks
.param ncharge={fast > 0.5 ? 40 : 10}
.param nsettle={fast > 0.5 ? 32 : 8}
.param t0={4n + tclk/2}
.param tpd={t0 + 6*tclk + 0.2n}
.param tcharge={tpd + 4*ncharge*tclk}
.param krun={6 + 4*(ncharge + nsettle)}
.param trun={t0 + krun*tclk}
.param tstop={tpd + 280n}

* settling bands in mV, each worth 0.3% of the unit current at tt, capped at 10 mV
* (vcp and vcn take the cascode lines' bands, although the replicas follow them)
.param band_vbp={fast > 0.5 ? 0.33 : 0.17}
.param band_vbn={fast > 0.5 ? 0.5 : 0.25}
.param band_vcp={fast > 0.5 ? 3.7 : 10}
.param band_vcn={fast > 0.5 ? 4.6 : 10}
.param band_gcp={fast > 0.5 ? 3.7 : 10}
.param band_gcn={fast > 0.5 ? 4.6 : 10}
.csparam tclk={tclk}
.csparam tpd={tpd}
.csparam trun={trun}
.csparam tstop={tstop}
.csparam band_vbp={band_vbp}
.csparam band_vbn={band_vbn}
.csparam band_vcp={band_vcp}
.csparam band_vcn={band_vcn}
.csparam band_gcp={band_gcp}
.csparam band_gcn={band_gcn}

vsup vdd 0 {vdd}
vvcm vcmsrc 0 0.6

* state lines
vpd pdsrc 0 pwl(0 {vdd} {tpd} {vdd} {tpd + edge} 0)
vch chsrc 0 pwl(0 0 {tpd} 0 {tpd + edge} {vdd} {tcharge} {vdd} {tcharge + edge} 0)
vrcm rcmsrc 0 pwl(0 {vdd} {tcharge} {vdd} {tcharge + edge} 0)
vrdm rdmsrc 0 pwl(0 {vdd} {trun + 0.2n} {vdd} {trun + 0.2n + edge} 0)

* the pmos select toggles every clock from the first edge. the nmos select follows it in
* neutral and takes the opposite phase from the run edge on, which gives codes 7 and 0
vp p 0 pulse(0 {vdd} {t0 - edge/2} {edge} {edge} {tclk - edge} {2*tclk})
vpb pb 0 pulse({vdd} 0 {t0 - edge/2} {edge} {edge} {tclk - edge} {2*tclk})
vn1 nm 0 pulse(0 {vdd} {t0 - edge/2} {edge} {edge} {tclk - edge} {2*tclk} {krun/2})
vn2 n nm pulse(0 {vdd} {trun + tclk - edge/2} {edge} {edge} {tclk - edge} {2*tclk})
vnb1 nbm 0 pulse({vdd} 0 {t0 - edge/2} {edge} {edge} {tclk - edge} {2*tclk} {krun/2})
vnb2 nb nbm pulse(0 {-vdd} {trun + tclk - edge/2} {edge} {edge} {tclk - edge} {2*tclk})

xb vdd pdsrc chsrc rcmsrc rdmsrc
+ p pb nb n p pb nb n p pb nb n
+ vcmsrc outp outn bench_core

* the outputs float in power-down, and rshunt keeps the operating point solvable
.options rshunt=1e12

.control
set noaskquit
save v(xb.vbp) v(xb.vcp) v(xb.vbn) v(xb.vcn) v(xb.xcore.gcpp) v(xb.xcore.gcpn)
+ v(xb.xcore.gcnp) v(xb.xcore.gcnn) v(outp) v(outn) v(xb.vtrim)
let tstep = tclk/20
let tmax = tclk/10
tran $&tstep $&tstop 0 $&tmax

linearize v(xb.vbp) v(xb.vcp) v(xb.vbn) v(xb.vcn) v(xb.xcore.gcpp) v(xb.xcore.gcpn) v(xb.xcore.gcnp) v(xb.xcore.gcnn) v(outp) v(outn) v(xb.vtrim)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(xb.vbp) v(xb.vcp) v(xb.vbn) v(xb.vcn) v(xb.xcore.gcpp) v(xb.xcore.gcpn) v(xb.xcore.gcnp) v(xb.xcore.gcnn) v(outp) v(outn) v(xb.vtrim)
let ts = tclk/20
let npts = length(time)
let ipd = floor(tpd/ts) + 1
let itail = npts - 1 - floor(40n/ts)

* settling of each line, sampled mid-clock every second clock so the select ripple repeats
let w_vbp = v(xb.vbp)
let w_vcp = v(xb.vcp)
let w_vbn = v(xb.vbn)
let w_vcn = v(xb.vcn)
let w_gcpp = v(xb.xcore.gcpp)
let w_gcpn = v(xb.xcore.gcpn)
let w_gcnp = v(xb.xcore.gcnp)
let w_gcnn = v(xb.xcore.gcnn)
let b_vbp = band_vbp*1e-3
let b_vcp = band_vcp*1e-3
let b_vbn = band_vbn*1e-3
let b_vcn = band_vcn*1e-3
let b_gcpp = band_gcp*1e-3
let b_gcpn = band_gcp*1e-3
let b_gcnp = band_gcn*1e-3
let b_gcnn = band_gcn*1e-3
let iend = npts - 3
let x = time[iend]/tclk
while abs(x/2 - floor(x/2 + 0.5)) > 0.01
  let iend = iend - 1
  let x = time[iend]/tclk
end
foreach line vbp vcp vbn vcn gcpp gcpn gcnp gcnn
  let w = w_$line
  let band = b_$line
  let final = w[iend]
  let drift = 0
  let i = iend
  while i > itail
    if abs(w[i] - final) > drift
      let drift = abs(w[i] - final)
    end
    let i = i - 40
  end
  let i = iend
  let tset = -1
  while i > ipd
    if abs(w[i] - final) > band
      let tset = time[i] - tpd
      break
    end
    let i = i - 40
  end
  let final_mv = final*1e3
  let drift_mv = drift*1e3
  echo "line $line final $&final_mv mV, drift over the last 40 ns $&drift_mv mV"
  if drift < band/2
    if tset > 0
      let settle_ns_$line = tset*1e9 + 2*tclk*1e9
      print settle_ns_$line
    end
  else
    echo "line $line still moving at the end, no settling time"
  end
end

* alternation slope, one step per clock between the turning points, so the rounding of the
* corners and the switching delay cancel. the first step starts where reset_dm lets go
* rather than at a turning point, so it is printed apart and left out of the 1% time
let vdiff = v(outp) - v(outn)
let nclk = floor((tstop - trun)/tclk) - 2
let ext = vector(nclk + 1)
let k = 0
while k <= nclk
  let ik = floor((trun + k*tclk)/ts + 0.5)
  let seg = vdiff[ik - 5, ik + 15]
  if k - 2*floor(k/2) < 0.5
    let ext[k] = vecmin(seg)
  else
    let ext[k] = vecmax(seg)
  end
  let k = k + 1
end
let sl = vector(nclk)
let k = 0
while k < nclk
  let sl[k] = (ext[k + 1] - ext[k])/tclk
  let k = k + 1
end
let sref_up = 0
let sref_dn = 0
let k = nclk - 8
while k < nclk
  if sl[k] > 0
    let sref_up = sref_up + sl[k]/4
  else
    let sref_dn = sref_dn + sl[k]/4
  end
  let k = k + 1
end
let err = vector(nclk)
let k = 0
while k < nclk
  if sl[k] > 0
    let err[k] = 100*(sl[k]/sref_up - 1)
  else
    let err[k] = 100*(sl[k]/sref_dn - 1)
  end
  let k = k + 1
end
let slope_up_mv_ns = sref_up*1e-6
let slope_dn_mv_ns = sref_dn*1e-6
let slope_release_err_pct = err[0]
let slope_updown_pct = 100*(sref_up/abs(sref_dn) - 1)
let k = nclk - 1
let tone = -1
while k >= 1
  if abs(err[k]) > 1
    let tone = trun + (k + 1)*tclk - tpd
    break
  end
  let k = k - 1
end
print slope_up_mv_ns slope_dn_mv_ns slope_updown_pct slope_release_err_pct
if tone > 0
  let slope_1pct_ns = tone*1e9
else
  let slope_1pct_ns = (trun + tclk - tpd)*1e9
end
print slope_1pct_ns
echo "slope error per clock after the run edge, %"
print err[0] err[1] err[2] err[3] err[4] err[5] err[6] err[7]
.endc
.end
