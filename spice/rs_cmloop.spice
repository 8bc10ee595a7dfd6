.subckt rs_cmloop vdd vss vcm vbc vbn outp outn reset_cm reset_dm pd fast vtrim

* control
xinv_rcm rcm_b reset_cm vdd vss sg13g2_inv_1
xinv_rdm rdm_b reset_dm vdd vss sg13g2_inv_1
xnor_pre pre_on rcm_b pd vdd vss sg13g2_nor2_1
xinv_pre pre_off pre_on vdd vss sg13g2_inv_1

* sense divider
xcsp outp sense cap_cmim w=12u l=12u    $ 216 fF per side
xcsn outn sense cap_cmim w=12u l=12u    $ matched to xcsp, so the divider reads (outp + outn)/2
xwsense sense vss cparasitic c=6f

* held reference, a copy of the sense node
* both input gates leak a few pA through the thin oxide and nothing restores a capacitive node in run,
* so the reference is held on the same capacitance as the sense node and both drift together
xcrp vss ref cap_cmim w=12u l=12u    $ bottom plate on the node, as on the sense side
xcrn vss ref cap_cmim w=12u l=12u
xwref ref vss cparasitic c=6f

* first stage, nmos pair because vcm sits too low for a pmos pair at 1.08 V
xmtail tail vbc vss vss sg13_lv_nmos w=8u l=1u ng=4   $ four times the vbc diode, 40 uA
xmin1 a sense tail vss sg13_lv_nmos w=16u l=1u ng=4   $ near weak inversion at 20 uA, gm about 0.35 mS
xmin2 mir ref tail vss sg13_lv_nmos w=16u l=1u ng=4
xmld1 mir mir vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2
xmld2 a mir vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2

* second stage, drives the trim line from rail to rail
xmdrv vtrim a drv vdd sg13_lv_pmos w=30u l=0.25u ng=6   $ xmld1's density, 1.5 mS at 140 uA puts the trim line's pole above 100 MHz
xmdrvsw drv reset_cm vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4   $ 5 mV at 140 uA
xmsink vtrim vbc sink vss sg13_lv_nmos w=28u l=1u ng=14   $ 140 uA, a little under xmdrv's density match, so a sits at the mirror level
xmsinksw sink rcm_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4   $ 5 mV at 140 uA

* miller pi compensation, the resistor sets the proportional gain
* the trim legs' gm is about twice as high in the fast range, so fast shorts part of the resistor
xrz1 vtrim rz1 vss rppd w=1u l=58u   $ about 15 kohm, crossover 9 to 18 MHz fast
xrz2 rz1 rz2 vss rppd w=1u l=46u   $ about 12 kohm more in the slow range
xmfast rz1 fast rz2 vss sg13_lv_nmos w=8u l=0.13u ng=2
xcc a rz2 cap_cmim w=58u l=58u   $ 5 pF, zero near 2 MHz fast, below crossover by a factor of 4 to 9

* integrator preset during reset_cm
* the second stage is cut at both sources and vtrim is tied to vbn, so the preset draws no current
* from vbn, while a rests at the mirror level, where the second stage balances. the miller
* capacitor then holds its run voltage at the release, and no gate is switched, because a
* recharged gate kicks a through the resistor
xmpa a rcm_b mir vdd sg13_lv_pmos w=4u l=0.13u   $ carries the first stage's imbalance, up to 40 uA
xmpan a reset_cm mir vss sg13_lv_nmos w=4u l=0.13u   $ a sits near 0.45 V at ss_cold, below the pmos threshold
xmpt vtrim reset_cm vbn vss sg13_lv_nmos w=2u l=0.13u

* power-down, with reset_cm high as well
xmofft vtrim pd vss vss sg13_lv_nmos w=1u l=0.13u

* output precharge, on only while reset_cm holds the loads in charge
* a stiff mid-supply divider takes the array's P/N imbalance while the gate lines settle, and
* leaves vcm a pure gate load
xmbtop btop pre_off vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4   $ 15 ohm against the 600 ohm leg
xrbtop btop vcmb vss rppd w=2u l=4.5u   $ 600 ohm: Thevenin 300 ohm, 1 mA while charging
xrbbot vcmb bbot vss rppd w=2u l=4.5u   $ matched to xrbtop
xmbbot bbot pre_on vss vss sg13_lv_nmos w=10u l=0.13u ng=2   $ 15 ohm
xmbpark vcmb pre_off vss vss sg13_lv_nmos w=1u l=0.13u   $ parks the divider node low, so both reset switches stay off
xwvcmb vcmb vss cparasitic c=15f

* reset switches
xmrp_n outp reset_cm vcmb vss sg13_lv_nmos w=6u l=0.13u ng=2
xmrp_p outp rcm_b vcmb vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmrn_n outn reset_cm vcmb vss sg13_lv_nmos w=6u l=0.13u ng=2
xmrn_p outn rcm_b vcmb vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmrd_n outp reset_dm outn vss sg13_lv_nmos w=6u l=0.13u ng=2
xmrd_p outp rdm_b outn vdd sg13_lv_pmos w=12u l=0.13u ng=2

* sense node tied to the outputs and reference to vcm until reset_dm falls
* while reset_dm shorts the outputs the loop regulates them directly, so at the release the
* sense node already sits at the reference and the divider's attenuation leaves no error
xmrs_n sense reset_dm outp vss sg13_lv_nmos w=0.5u l=0.13u   $ small, to keep the injected charge low
xmrs_p sense rdm_b outp vdd sg13_lv_pmos w=1u l=0.13u
xmrr_n ref reset_dm vcm vss sg13_lv_nmos w=0.5u l=0.13u   $ matched to xmrs_n, so the injected charges cancel
xmrr_p ref rdm_b vcm vdd sg13_lv_pmos w=1u l=0.13u

.ends rs_cmloop
