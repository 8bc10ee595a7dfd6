Rudder-Slope common-mode loop gain by double injection at a settled operating point
.include ../spice/rs_bias.spice
.include ../spice/rs_core.spice
.include ../spice/rs_cmloop.spice
.include harness.spice

.param fast=1

* supply, reference and common-mode input
vsup vdd 0 {vdd}
xiref vdd iref bench_iref
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 20k

* run state, code 3 held
vpd pd 0 0
vchg charge 0 0
vrcm reset_cm 0 0
vrdm reset_dm 0 0
vfast fast 0 {fast*vdd}
vgpp4 gpp4 0 {vdd}
vgpn4 gpn4 0 0
vgnp4 gnp4 0 {vdd}
vgnn4 gnn4 0 0
vgpp2 gpp2 0 0
vgpn2 gpn2 0 {vdd}
vgnp2 gnp2 0 0
vgnn2 gnn2 0 {vdd}
vgpp1 gpp1 0 0
vgpn1 gpn1 0 {vdd}
vgnp1 gnp1 0 0
vgnn1 gnn1 0 {vdd}

xbias vdd 0 iref pd charge fast vbp vcp vbn vcn vbc rs_bias
xcore vdd 0 vbp vcp vbn vcn trim_line pd charge fast
+ gpp4 gpn4 gnp4 gnn4 gpp2 gpn2 gnp2 gnn2 gpp1 gpn1 gnp1 gnn1 outp outn rs_core
xcm vdd 0 vcm vbc vbn outp outn reset_cm reset_dm pd fast trim_amp rs_cmloop
xwtrim trim_line 0 cparasitic c=30f
xloadp outp bench_load
xloadn outn bench_load

* differential dc path, which the pump's outputs lack. a resistor between the outputs carries
* the code's net current and no common-mode current, so the loop is left whole. a 1 kH inductor
* there gives the same loop gain at tt but stalls the operating point at ss_cold
rhold outp outn 100

* injection where the amplifier drives the trim line
vinj trim_line trim_amp dc 0 ac 1
iinj 0 trim_line dc 0 ac 0

* the sense and reference nodes have no dc path in run. their levels are the charges that the
* reset_dm release left, the common mode and vcm, so the bench holds them there through 1 Mohm,
* which passes their gate current and leaves the divider alone above 1 MHz
bcm cmref 0 v=(v(outp) + v(outn))/2
rsense xcm.sense cmref 1meg
rref xcm.ref vcm 1meg

.control
save outp outn vcm trim_line trim_amp cmref xcm.sense xcm.ref vinj#branch
op
let cm = (v(outp) + v(outn))/2
let cm_err_mv = 1000*(cm - v(vcm))
let vtrim_v = v(trim_line)
let i_sense_pa = 1e12*(v(cmref) - v(xcm.sense))/1e6
let i_ref_pa = 1e12*(v(vcm) - v(xcm.ref))/1e6
print cm_err_mv vtrim_v i_sense_pa i_ref_pa

* voltage injection, then current injection
ac dec 40 1 1e9
alter iinj acmag=1
alter vinj acmag=0
ac dec 40 1 1e9

* middlebrook: tv from the voltages across the source, ti from the injected current's split
let tv = -ac1.v(trim_amp)/ac1.v(trim_line)
let iy = ac2.i(vinj)
let ti = iy/(1 - iy)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let freq = real(frequency)
let amp = ac1.v(trim_amp)/ac1.v(xcm.sense)
* loop and amplifier gain at 1 Hz
let dc_loop_gain_db = tdb[0]
let amp_dc_gain_db = db(amp[0])
print dc_loop_gain_db amp_dc_gain_db

* first fall through 0 dB, interpolated in log frequency
let n = length(tdb)
let k = 0
let found = 0
while k < n - 1
  if found = 0
    if tdb[k] > 0
      if tdb[k+1] <= 0
        let x = tdb[k]/(tdb[k] - tdb[k+1])
        let ugf_mhz = 1e-6*exp(ln(freq[k]) + x*(ln(freq[k+1]) - ln(freq[k])))
        let pm_deg = 180 + tph[k] + x*(tph[k+1] - tph[k])
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 1
  print pm_deg ugf_mhz
else
  echo no crossover found
end
.endc
.end
