.subckt rs_cmloop vdd vss vcm vbc vbn outp outn reset_cm reset_dm pd fast vtrim

* control
xinv_rcm rcm_b reset_cm vdd vss sg13g2_inv_1
xinv_rdm rdm_b reset_dm vdd vss sg13g2_inv_1
xnor_pre pre_on rcm_b pd vdd vss sg13g2_nor2_1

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
xmld1 mir mir ld vdd sg13_lv_pmos w=4u l=0.25u ng=2
xmld2 a mir ld vdd sg13_lv_pmos w=4u l=0.25u ng=2
* ref stays at vcm in power-down, so without this switch the tail leaks through xmin2
xmldsw ld pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2   $ 4 mV at 40 uA

* second stage, drives the trim line from rail to rail
* the sink is switched off only in power-down, because an unstacked sink leaks there at ff_hot
xmdrv drvout a drv vdd sg13_lv_pmos w=30u l=0.25u ng=6   $ xmld1's density, 1.5 mS at 140 uA puts the trim line's pole above 100 MHz
xmdrvsw drv pd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4   $ 5 mV at 140 uA
xmsink drvout vbc sink vss sg13_lv_nmos w=28u l=1u ng=14   $ 140 uA, a little under xmdrv's density match, so a sits at the mirror level
xmsinksw sink rcm_b vss vss sg13_lv_nmos w=20u l=0.13u ng=4   $ 5 mV at 140 uA
xmsinkch sink pre_on vss vss sg13_lv_nmos w=20u l=0.13u ng=4   $ matched to xmsinksw, so a presets at its run level
xmdo drvout rcm_b vtrim vss sg13_lv_nmos w=8u l=0.13u ng=2

* miller pi compensation, the resistor sets the proportional gain
* the trim legs' gm is about twice as high in the fast range, so fast shorts part of the resistor
xrz1 vtrim rz1 vss rppd w=1u l=58u   $ about 15 kohm, crossover 9 to 18 MHz fast
xrz2 rz1 rz2 vss rppd w=1u l=46u   $ about 12 kohm more in the slow range
xmfast rz1 fast rz2 vss sg13_lv_nmos w=8u l=0.13u ng=2
xcc a rz2 cap_cmim w=58u l=58u   $ 5 pF, zero near 2 MHz fast, below crossover by a factor of 4 to 9

* integrator preset during reset_cm
* vtrim and the capacitor's lower plate are tied to vbn, which the bias's charge helper holds,
* and the second stage is cut from vtrim and tied as a diode, so a sits where the stage balances
* in run. the capacitor then leaves charge at its run voltage, and the first stage finds the
* trim line at vbn with a balanced second stage
xmpa a rcm_b drvout vdd sg13_lv_pmos w=4u l=0.13u
xmpan a reset_cm drvout vss sg13_lv_nmos w=4u l=0.13u
xmpt vtrim reset_cm vbn vss sg13_lv_nmos w=16u l=0.13u ng=4   $ the capacitor follows vbn's rise within 5 mV
xmpz vtrim reset_cm rz2 vss sg13_lv_nmos w=8u l=0.13u ng=2

* power-down, with reset_cm high as well
xmofft vtrim pd vss vss sg13_lv_nmos w=1u l=0.13u

* output precharge to vcm, on only while reset_cm holds the loads in charge
* a mirror ota drives both outputs directly and senses their mean, so the array's P/N
* imbalance while the gate lines settle is taken at vcm and not across a switch. its tail is
* a resistor, because vbc comes up late in the slow range at ss_cold
xmben bsrc pre_on vss vss sg13_lv_nmos w=4u l=0.13u
xrbt btail bsrc vss rppd w=1u l=19u   $ 5 kohm, 40 uA at tt
xmbin bgate bvcm btail vss sg13_lv_nmos w=16u l=1u ng=4
xmbfp bmir outp btail vss sg13_lv_nmos w=8u l=1u ng=2   $ half of the sensing side
xmbfn bmir outn btail vss sg13_lv_nmos w=8u l=1u ng=2
xmbldg bgate bgate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmbldm bmir bmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmbcopy bnd bmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmbnd bnd bnd vss vss sg13_lv_nmos w=2u l=0.5u

* precharge output stage
xmbupp outp bgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10   $ five times xmbldg, 100 uA at balance, 200 uA at most
xmbupn outn bgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10
xmbdnp outp bnd vss vss sg13_lv_nmos w=10u l=0.5u ng=5   $ five times xmbnd
xmbdnn outn bnd vss vss sg13_lv_nmos w=10u l=0.5u ng=5

* vcm input through a switch
* the input gate would throw its source's step at the turn-off into vcm, and through the
* reference switch into ref, so the switch opens first, while the tail still runs
xmbvcmn bvcm pre_on vcm vss sg13_lv_nmos w=1u l=0.13u
xmbvcmp bvcm rcm_b vcm vdd sg13_lv_pmos w=2u l=0.13u   $ opens on the first edge

* precharge off in run and power-down
* both output gates are parked within a gate delay of the release, because either side
* left on alone for a nanosecond moves the common mode by several mV
xmbgcut bgate reset_cm vdd vdd sg13_lv_pmos w=4u l=0.13u
xmbnoff bnd rcm_b vss vss sg13_lv_nmos w=4u l=0.13u
xmbgoff bgate pre_on vdd vdd sg13_lv_pmos w=1u l=0.13u   $ holds the gate in power-down
xmbmoff bmir pre_on vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpd outp pd vss vss sg13_lv_nmos w=1u l=0.13u   $ outn follows through the reset switch

* reset switch across the outputs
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
