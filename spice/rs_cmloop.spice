.subckt rs_cmloop vdd vss vcm vbc vbn outp outn reset_cm reset_dm pd vtrim

* control
xinv_rcm rcm_b reset_cm vdd vss sg13g2_inv_1
xinv_rdm rdm_b reset_dm vdd vss sg13g2_inv_1
xnor_pre pre_on rcm_b pd vdd vss sg13g2_nor2_1
xinv_pre pre_off pre_on vdd vss sg13g2_inv_1

* sense divider
xcsp outp sense cap_cmim w=12u l=12u    $ 216 fF, large against the sense node's 30 fF so the divider reads 0.93 of the common mode
xcsn outn sense cap_cmim w=12u l=12u    $ matched to xcsp, so the divider reads (outp + outn)/2
xwsense sense vss cparasitic c=6f

* pi amplifier, nmos pair because vcm sits too low for a pmos pair at 1.08 V
xmtail tail vbc vss vss sg13_lv_nmos w=20u l=1u ng=4   $ 10x the 10 uA vbc diode: 100 uA
xmin1 mir sense tail vss sg13_lv_nmos w=20u l=0.5u ng=4   $ non-inverting side, gm about 0.8 mS at 50 uA
xmin2 vtrim vcm tail vss sg13_lv_nmos w=20u l=0.5u ng=4   $ matched to xmin1
xmld1 mir mir vdd vdd sg13_lv_pmos w=8u l=1u ng=2   $ mirror load, long for output resistance
xmld2 vtrim mir vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrz vtrim zint vss rppd w=1u l=12u   $ about 3 kohm: proportional gain, and its pole with the 1.2 pF trim line stays near 45 MHz
xci zint vss cap_cmim w=90u l=90u   $ 12 pF integrator, zero near 4 MHz, below the 6 to 17 MHz crossover
xwtrim vtrim vss cparasitic c=10f

* integrator preset to the nominal trim level during reset_cm
xmpre1 vtrim reset_cm vbn vss sg13_lv_nmos w=2u l=0.13u
xmpre2 zint reset_cm vbn vss sg13_lv_nmos w=4u l=0.13u   $ presets the 12 pF integrator well within CHARGE

* output precharge, on only while reset_cm holds the loads in charge
* a stiff mid-supply divider takes the array's P/N imbalance while the gate lines settle, and
* leaves vcm a pure gate load; the loop moves the common mode onto vcm during SETTLE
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
* the sense node starts from the outputs' own level, so the loop corrects whatever the precharge left
xmrs_n sense reset_cm outp vss sg13_lv_nmos w=0.5u l=0.13u   $ small, to keep the injected charge on the sense node low
xmrs_p sense rcm_b outp vdd sg13_lv_pmos w=1u l=0.13u
xmrd_n outp reset_dm outn vss sg13_lv_nmos w=6u l=0.13u ng=2
xmrd_p outp rdm_b outn vdd sg13_lv_pmos w=12u l=0.13u ng=2

.ends rs_cmloop
