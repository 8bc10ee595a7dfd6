Design notes
============

Each entry is a design failure met on the way, with its cause and its fix. Figures come from the
schematic, and each names the testbench that showed it.

Current path
------------

Toggle leak with saturated switches (first attempt)
   With the cascode below a saturated 0.15 um switch pair, every toggle moved charge between the
   outputs in proportion to (OUTP - OUTN): 11.4 fC for 7 unit weights at 0.3 V, or 5.4 fF per unit
   weight toggled at tt fast (``core_toggle.sp``). The short switch has little intrinsic gain, so
   its source node follows the output it feeds (0.052 V/V P, 0.079 V/V N) on about 41 fF per
   unit. A model of the 200-clock burst turns this into 5.8% tracking error. The switch node was
   then moved, see the next entry.

Toggle leak with the cascode above the switches (second attempt)
   Triode switches with full-swing gates under one cascode per output per bit removed the
   on-level replicas, but the leak stayed at 5.2 fF per unit at tt fast. The switch node now
   carries the drain of the large unit source, which runs close to the triode edge (about 128 fF
   P and 270 fF N per unit), and it still follows the output by the cascode's feedback. With
   ideal unit sources the same circuit gives 0.38 fF per unit. The third attempt is recorded
   below.

Toggle leak with one regulated gate line per output (third attempt, kept)
   Every cascode into one output now shares a gate line, set by a tenth-unit replica whose own
   cascode drains into that output and whose switch node an amplifier holds at a reference. A
   switch node then sits at the same voltage whichever output its bit feeds. The part of the
   toggle charge that flips with output polarity fell to 0.34 fF per unit at tt fast and at most
   0.85 fF per unit at any corner (``core_toggle.sp``). Two variants failed on the way: one
   amplifier per bit had to re-settle its shared gate at every toggle (5.7 fF per unit), and
   reference replicas that drained into a rail picked up their own drain feedback, which moved
   the up/down match to -3.5% at ff_hot.

Replica drain held by a diode pair
   The node into which the switch-node references drain was first held by an NMOS and a PMOS
   diode in series across the supply, which drew 1.6 uA in power-down. It is now fed from vbp
   into one NMOS diode, which is off in power-down.

Floating line amplifiers in power-down
   With their tails off, the mirror nodes of the four line amplifiers drifted to threshold and
   leaked about 0.5 uA at ff_hot. rs_core now takes pd and clamps the mirrors and lines.

Charge helpers that loaded the lines
   The 3x charge helpers of the bias sat on the gate lines after CHARGE, tripled their
   capacitance and left a step when they were cut. They are now unit replicas on their own nodes,
   tied to the lines through large switches during CHARGE only, and vbn has its own helper
   mirror so that it no longer waits for vbp. vcp, vcn and vbc now settle within 100 ns, but vbp
   and vbn still take 107 to 479 ns (``bias_startup.sp``), because the array's turn-on kicks the
   lines after the cascode gate lines come up.

Slow start-up with on-level decoupling
   The first cut decoupled the switch on-levels with 48 pF and 36 pF, which had to slew 0.7 V at
   every wake, and its charge helpers tripled the gate-line capacitance. No line was within 1%
   after 500 ns (``bias_startup.sp``). Full-swing gates removed the on-levels and their
   decoupling.

Mirror cell with a short upper device
   An upper device of 0.5 um changed the mirrored current by about 13% per volt, which put the
   unit current 1.9% (fast) and 6% (slow) off. The upper device is now 1 um and the lower 2 um.

NMOS-only iref pass switch
   With the reference node near 0.65 V the short NMOS pass device barely conducted, the iref pin
   rose and the testbench mirror was starved (44.7 uA). The pass device is a transmission gate.

Replica drain away from the array's
   The NMOS replica's cascode drain sat at vbn instead of near the switch node, which put the P/N
   match at +3.6% at tt fast. A longer replica cascode and a larger source drop brought it to
   +0.4%.

Cascode lines slewing on the amplifier tail
   With the four line amplifiers charging their 2 pF lines from a 10 uA tail that itself waits for
   vbn, the lines were still moving 280 ns after pd fell and the outputs fell to 0.08 V
   (``wake.sp``, tt slow). Three quarters of each P line's decoupling and half of each N line's
   now hang on a node that pd moves at wake, so each line lands within about 50 mV of its level
   at once, and an NMOS preset ties each line to vcp or vcn during CHARGE.

Line presets dragging vcp and vcn
   Tying four 2.7 pF lines to vcp and vcn held vcp 150 mV high for 40 ns, which starved the
   PMOS copy that feeds the NMOS replica, so vbn lagged (``wake.sp``, tt slow). With the
   capacitive lift the presets trim only tens of millivolts, and the vcp and vcn helpers are 6
   and 12 chain copies.

Helper mirror ratio error
   Two short-device mirror stages put the helpers 8% off, so vbp sat 4.7 to 6.6 mV and vcp
   10 mV low at the end of CHARGE (bias alone, DC). The vbp and vcp helpers now take mirror cells
   on their own gate node, which shares nref only during CHARGE, and the vbn helper comes from a
   single PMOS mirror. Every helper is now within 1% of current.

Helper gate node loading nref
   The first helper cells tripled nref's capacitance, and its tail of about 12 ns kept every
   helper moving until 70 ns. With 36 cells, and a 1 pF capacitor on a delayed charge edge that
   lifts the helper node and nref together, nref settles in about 15 ns.

vbn slew limited by the unit density
   An NMOS unit is 2 pF (slow) to 4.5 pF (fast) of gate, so density-matched helpers slewed vbn at
   7 to 13 mV/ns and it arrived at 75 ns in the fast range. The fast-range helper now feeds
   684 uA into 12 units, and a 4 pF capacitor lifts vbn by about 0.2 V at wake.

One-unit replicas too slow in the fast range
   The single-unit replicas recovered from the array's turn-on kick with 33 ns (P) and 46 ns (N)
   at tt fast, the N replica near the triode edge. Replicas of four units in both ranges give 7
   and 13 ns (fast) and 10 and 20 ns (slow).

Helper leakage in power-down
   The helper cells and the fast-range leg added about 150 nA at ff_hot. Stacked leg switches
   bring the net change to +46 nA.

Line amplifiers leaking under held nodes
   In power-down the fold devices of the P line amplifiers and the mirror outputs of the N line
   amplifiers sit under nodes that are clamped to a rail, and each leaked about 65 nA at ff_hot (a
   copy of ``pd.sp`` with one supply per block). Each of those devices now has its own source
   switch, opened by pd. A shared switch only halved the leak, because the diode beside it leaked
   backwards into the shared node.

Sinks recovering after a reversal in the slow range
   In the slow range the unit NMOS sources ran 0.15 V above vss, because the vcn chain shorted
   part of its resistor there for the bias replica's cascode below vbn at ff_hot. So close to the
   triode edge the source's drain capacitance (about 270 fF per unit) and output conductance are
   large, and its drain follows the output by about 1/20 through the cascode. After each reversal
   the switch node of the sinks jumped about 25 mV and relaxed over several clocks, so the
   falling slopes ran up to 0.09 LSB weak at the top of the window (a copy of ``inl.sp`` that
   saves the internal nodes, tt slow). Runs of ``inl.sp`` in the slow range, INL in LSB and
   up/down in %:

   .. table::

      +-------------------------------+-------------+-------------+-------------+---------------+
      | Source drop in the slow range | tt          | ss_cold     | ff_hot      | up/down at tt |
      +===============================+=============+=============+=============+===============+
      | 0.15 V (as before)            | 0.092       | 0.290       | 0.027       | 1.00          |
      +-------------------------------+-------------+-------------+-------------+---------------+
      | 0.22 V, as in the fast range  | 0.065       | 0.284       | 0.046       | 0.69          |
      +-------------------------------+-------------+-------------+-------------+---------------+
      | 0.26 V                        | 0.052       | 0.265       | 0.054       | 0.40          |
      +-------------------------------+-------------+-------------+-------------+---------------+
      | 0.30 V                        | 0.073       | 0.227       | 0.061       | 0.21          |
      +-------------------------------+-------------+-------------+-------------+---------------+

   The 0.15 V figures are from the sign-off run at commit 7dcf9de, the others from copies of the
   project with the slow-range short removed or the resistor changed. Over 20 mismatch samples at
   tt, slope_inl read 0.099 LSB at 3 sigma with 0.22 V, then 0.110 once two devices had been added
   to the netlist (which draws other samples), and 0.081 with 0.26 V, which was kept for the slow
   range (the fast range moved to 0.19 V, see the next entry). With 0.22 V the vbn loop still held
   at ff_hot in the slow range (``cmrand.sp`` 5.9 mV), and the slow-range ``wake.sp`` reached a 1%
   slope 146 to 156 ns after pd fell at tt, ss_cold and ff_hot. At ss_cold the slow range stays
   at 0.27 LSB: the sinks' slope still falls about 0.25 LSB short at the top of the window after a
   reversal, and the sources' by 0.11 LSB at 0.75 V, where the source stack runs out of headroom
   at 1.08 V. Still open.

Up and down slopes apart at ff_hot in the fast range
   With 0.22 V across the unit NMOS source, the fast range's code-7 and code-0 slopes differed by
   2.14% at ff_hot (``inl.sp``), against the 2% of updown_mismatch. Runs of ``inl.sp`` in the fast
   range with other drops (copies of the project with the vcn chain's resistor changed), INL in
   LSB and up/down in %:

   .. table::

      +-------------------------------+----------------+----------------+----------------+
      | Source drop in the fast range | tt             | ff_hot         | ss_cold        |
      +===============================+================+================+================+
      | 0.17 V                        | 0.069, 0.58    | 0.120, 0.50    | 0.110, 1.01    |
      +-------------------------------+----------------+----------------+----------------+
      | 0.19 V                        | 0.057, 0.17    | 0.118, 1.16    | 0.122, 1.06    |
      +-------------------------------+----------------+----------------+----------------+
      | 0.22 V (as before)            | 0.063, 1.30    | 0.114, 2.14    | 0.138, 0.83    |
      +-------------------------------+----------------+----------------+----------------+
      | 0.26 V                        | 0.070, 2.57    | 0.105, 3.76    | 0.152, 0.47    |
      +-------------------------------+----------------+----------------+----------------+

   In the slow range 0.19 V read 0.080 LSB at tt, against 0.065 at 0.22 V. The fast range now
   takes 0.19 V from a resistor that a switch puts across part of the chain, and the slow range
   keeps its own drop (0.26 V, see the previous entry). Built that way the fast range reads
   0.057, 0.118 and 0.123 LSB and 0.17, 1.16 and 1.06% at tt, ff_hot and ss_cold.

Switch driver
-------------

Clock to gate of 325 ps
   Standard-cell clock buffers (3 to 4 um) drove about 60 fF per phase through four gate stages.
   The flip-flop's clocked output stage now drives the final inverter directly, with clock
   buffers three to six times larger (254 ps at tt, ``driver_tt.sp``).

N pair crossing low
   The clock complement fell one gate ahead of the clock, so the retimed output rose early and
   fell late, and both N switches were off at the crossing (0.09 V). One more inversion in the N
   lines lets their turn-on follow the early edge.

Up/down edge mismatch of 52 ps
   The inverted data of bit 4 came from a minimum inverter into a 35 fF master stage and did not
   settle within half a period. Both lines of a pair are now fed by cells of equal strength
   (0.02 ps).

Neutral one clock late in the fast range
   The sequencer's requests arrive about 400 ps after the tick edge, too late for the N lines'
   select and master stage before the next 2 GHz edge. The requests are pipelined by one common
   flip-flop each.

Clock pumping the gated stacks
   While gated, each falling clock edge pulled the middle nodes of the clock gate and the latch
   pulse stacks below vss, and the off device above refilled them from a node held at vdd, about 1
   uA at 2 GHz and ff_hot (a copy of ``pd.sp`` with one supply per block). Small holders, on while
   the clock is gated, now refill those nodes from vss. Moving the clock device to the output side
   of the stack instead made the gated clock pump charge back into vdd.

Common-mode reset through the vcm pin
   With the outputs and the sense node reset to the vcm pin, the loads pulled the pin 0.13 V off
   through a 20 kohm source, and a follower buffer fed from vbc was too weak to take the array's
   P/N imbalance while the lines charged. The loads are now precharged by a switched mid-supply
   divider (300 ohm) and the sense node is reset to the outputs themselves, so vcm no longer
   charges the loads and the loop corrects the common mode during SETTLE. The pin still takes a
   kick from the reference switch at each release of reset_dm.

Common-mode excursion after CHARGE
   With the original 40 ns CHARGE and 100 ns SETTLE the bias lines were still moving at ready, the
   P/N imbalance exceeded the 11% trim range, and the outputs left the window for 200 ns
   (``inl.sp``, tt fast). CHARGE is now 120 ns and SETTLE 250 ns (fast) or 480 ns (slow), which
   settles the common mode but misses the wake-up limit; see ``signoff/pending``.

Kit flip-flops too slow at ss_cold
   A driver that retimed every gate line with a kit flip-flop (``sg13g2_dfrbpq``) worked at tt and
   ff_hot in both ranges and at ss_cold in the slow range. At ss_cold the flip-flop alone takes 300
   to 330 ps from clock to output, so at 2 GHz the gates never settled within a period. The driver
   now uses hand-written latches.

Clock gate from a two-input NAND
   A ``sg13g2_nand2_2`` and ``sg13g2_inv_8`` clock gate delayed the gated clock by 156 ps,
   because the NAND's series NMOS could not drive the inverter's input. Sized transistors bring
   it to 72 ps at tt.

Sense-amplifier flip-flop with SR latches
   The first hand-written retiming stage did not precharge within the 250 ps low phase at
   ss_cold, and its second latch output came 60 to 90 ps after the first, so the gates were late
   or never switched (``driver.sp``, ss_cold fast). It was replaced by pass-gate latches.

Pass-gate code and toggle multiplexers
   Every code edge coupled into the neutral select lines (0.25 to 0.5 V, one line above the
   supply), so the toggle fought the code. Static and-or-invert gates now choose the code or the
   toggle.

Master-slave gate flip-flops
   An FO4 inverter takes about 70 ps at tt in this kit. The code arrives at the falling edge, and
   at ss_cold it could not pass a master and two inverters within half a period. The gates are
   now retimed by one latch that a short en-gated pulse opens at the rising edge.

Clock pin loaded by the pass gates
   With the pass gates on clk itself, the pin carried about 200 fF and its falling edge took
   about 200 ps through the 200 ohm source. Those loads moved onto buffered pulse lines.

Clock devices next to held outputs
   With en low, a gated NAND or NOR whose clock device sat next to its output dipped 0.33 V on
   every edge. Clock devices now sit at the rail side of each stack. The pumping that remains
   still gives 2.6 uA at ff_hot with the clock running (``driver.sp``), see ``signoff/pending``.

Latch pulse too slow at ss_cold, 2 GHz
   The pulse starts about 157 ps after the clock edge and ends about 110 ps after the falling
   edge, while the next code reaches the latch 150 to 200 ps after the falling edge, so at
   ss_cold and 2 GHz the latch cannot both finish its write and close in time (``driver.sp``).
   The driver worked at 500 MHz at every corner and at 2 GHz at tt and ff_hot. The pulsed latch
   was replaced by master and slave latches, see "Driver missing 2 GHz with ss transistors at
   1.08 V".

Second driver round at ss_cold, 2 GHz
   A retiming latch open while the clock is low, with clocked gate drivers and no pulse, met the
   delay at ss_cold 2 GHz (350 ps) but failed 50 checks there: in neutral the toggle path arrived
   too late, so the P and N pairs sometimes took different toggle values, and the falling P gate
   had a slow tail. It also drew 3.5 mA at tt. It was not adopted. Buffering the latch node,
   shortening the pulse chain and scaling the toggle flop's master gate each fixed one failure on
   the way (``driver.sp``, ss_cold fast).

Longer channels do not cut NMOS leakage
   At ff and 85 C an off sg13_lv_nmos leaks 1.9 nA per um at l = 0.13 um, 8.4 nA at 0.26 um and
   13 nA at 0.5 um, while a PMOS falls from 4.3 to 0.33 nA per um. Long channels help the
   power-down current only on the PMOS side.

Driver missing 2 GHz with ss transistors at 1.08 V
   At ss with 1.08 V, at -20 and at 85 C, the pulsed driver failed 123 and 107 checks of
   ``driver.sp`` in the fast range, and the whole circuit never reached a working burst there.
   Three causes were found on the waveforms. The divide-by-2 flop (a 0.3 um master pass gate into
   a doubled inverter) missed its level every third edge, so the tick ran at 3 ns and ready rose
   222 ns after en. pkb rose through a 6 um PMOS, so the latch pulse ended about 470 ps after the
   rising edge, after the next code had reached the latch. The neutral toggle reached the latches
   through two buffers, the select gate and two inverters, about 700 ps after its edge, inside
   the next pulse, so the P and N pairs took different values. A 24 um pkb pull-up and a divider
   master that scales with the flop fixed the first two. The third is general: a signal launched
   by a clock edge must land between two pulses at every corner, and its arrival moves by about
   2.5 times from ff_hot to ss_cold while the gap at ss_cold holds about two gate delays.
   Pulsed-latch variants with a toggle flop on the pulse, toggle lines shut during the pulse and a
   latch on the requests passed every corner in the end, but left 5 to 6 ps between the up and
   down crossings at ss with 1.08 V and drew 2.9 mA at tt, so they were not taken. The driver now
   retimes with master and slave latches, see the next entries.

Master and slave retiming
   Every select gate feeds master latches that are open while the clock is low, and slave
   latches (clocked inverters) that are open while it is high drive the gate inverters. Whatever
   moves after a rising edge waits at a shut master until the falling edge, so no path races the
   slave. Failures on the way (``driver.sp``, fast range): with one master node feeding both
   halves of a pair, the opening slave kicked px, and the kick reached py through the floating
   master node, 6 to 10 ps between the up and down crossings at tt; each half now has its own
   master. With the N pair's gate lines driven through 2.4 um pass gates, ck and ckb carried so
   much gate that ck lagged clk by about 200 ps at ss_cold and the slave opened after its data
   had gone; the N side now has clocked inverters into small nodes and gate inverters as the P
   side has. With the masters' NMOS on ckb, a master opened while its slave was still shutting and
   ss_cold failed 18 to 79 checks; it now opens on ckm, one inverter after ck. With the gate-line
   input of a select gate next to its output, code edges coupled into the gate lines and the
   pairs crossed 2 ps apart in the two directions at ss; the gate-line and nel devices now sit at
   the rails.

Neutral alternation from each pair's own gate
   While neutral, each select gate now reads its own pair's gate line instead of a common toggle,
   so the pair takes the other output at every clock. The gate line moves only while the masters
   are shut, so the loop cannot race. Reading the latch node through a pass gate instead shared
   its charge with a node held by 0.15 um keepers and left it half way. The latches came up from
   the operating point with both nodes at 0.47 V, so each bit's latch is now set while en is low
   (see the next entry) and every bit starts neutral in the same state.

valid behind the neutral select at ss with 1.08 V
   ``driver.sp`` could not see when valid took effect: its code and the neutral alternation gave
   the same select at every edge, so an edge that took the alternation instead of the code passed.
   With the code on the other parity, valid failed at ss_cold and at ss with 85 C at every edge
   where it moved: valid went through nel and nelb, three gates before the masters, and rising it
   came after them, falling it left the pair on the last code. valid and run now enter the code
   branch of each select gate directly, and the gate that forms nel and the neutral branch of the
   select gates are stronger. A PMOS that set sb while en was low fought the keeper whenever the
   pair was left on the other side, and drew 230 to 470 uA in power-down in the slow range (the
   same testbench); an NMOS on sa now sets the state and overpowers the keeper.

End of neutral against ready at ss_cold
   In the whole-circuit burst at ss_cold (fast range) the first honoured code came one clock after
   the one that ready and valid name (``burst.sp``): the sequencer's requests reach the driver late
   in the clock there, and a NOR of the two requests in front of the neutral flop alone pushed
   it past the edge at which the ready flop took its request. With the neutral request flopped
   beside ready, the first code was taken half way instead (steps of -52 mV where +70 mV were
   due), because the end of neutral and valid then reach the select gates in the same clock, and
   the path from the request flop through nel and nelb is only just in time at ss_cold. ready is
   now taken from the neutral flop one edge later, so the end of neutral has settled a clock
   before the first code that ready names, which moves valid alone. The sequencer's reset_dm and
   ready equal or follow its neutral request and are no longer brought out.

Code honoured on the edge at which ready rises
   In the whole-circuit burst at ss_cold in the fast range ready rose at 174.0 ns, after edge 347,
   where at tt it rose at 173.4 ns, after edge 346 (the CI run of commit a4873b4, waves read with
   ``model/measure.py``): the neutral request is taken one edge later there. ready and the bit
   masters take run on the same edge, so a code presented with valid high on the edge at which
   ready rises is honoured, one clock before the first edge after ready. The burst pattern raises
   valid on edge 347 at every corner, so at ss_cold the output moved 45.6 mV on that clock and
   the burst gives no wake value; at tt that edge is the first after ready and nothing shows.
   Cause: ready is taken from run on the edge at which run first reaches the masters, not one
   edge before it. Fix: not made yet; ready has to rise before that edge at every corner, and
   wake_time stays open at ss_cold fast with this cause.

Slow-range drift from a load on one half of a P pair
   After the master and slave rebuild the slow-range burst tracked its code within 2.92% at tt,
   2.49% at ss_cold and 4.32% at ff_hot (``burst.sp``, commit 7c46795), against 1.75%, 1.63% and
   2.21% with the pulsed driver (the CI run of commit c5b93fa), and its sine drifted -0.079 mV per
   clock at tt. A settled copy of the burst deck (driver, bias, core and loop from a neutral start,
   the burst's codes; not kept) gave the same at tt: -0.080 mV per clock with this driver, -0.042
   with the pulsed one and -0.043 with kit inverters from ideal sources in place of the driver.
   Replaying this driver's recorded gate waveforms through ideal sources gave -0.078, so the cause
   lay in the waveforms and not in the driver's drive; its P gates alone (with kit-inverter N gates)
   gave -0.092, and bit 4's P gates alone -0.071. The two directions of each P pair crossed within
   0.3 ps of each other, but at 0.361 V going up and 0.342 V going down: xsar, which sets the
   pair's state while en is low, loads sa and not sb. On the kit-inverter copy 5 fF more on gpp4
   alone moved the drift to -0.163 mV per clock, and 15 fF on gpn4 alone to +0.252: a difference
   between the two halves of a pair makes a transition's charge differ between its two directions,
   and the sine's transitions then leave a net charge. sb now carries an off device equal to xsar,
   the two directions cross at 0.354 and 0.353 V, and the burst tracks within 1.89% at tt (-0.049
   mV per clock), 1.81% at ss_cold and 2.44% at ff_hot in the slow range (``burst.sp``,
   schematic). Three attempts at the remaining drift, on the settled copy at tt and ff_hot in the
   slow range, were not taken. Other P gate edges (gate inverters with 1.6 or 3.6 um PMOS or 3 um
   NMOS per unit, or slave NMOS of 0.6 um) gave -0.048 to -0.055 mV per clock at tt and 2.45 to
   2.67% at ff_hot. Other N gate edges (gate inverters with 1.0 to 3 um PMOS per unit) gave 2.34 to
   2.58% at ff_hot. Both pairs crossing nearer mid-supply (P gate inverters with 1.0 or 1.4 um NMOS
   and 3.6 or 4.0 um PMOS, the N gate inverters as built or with 1.0 to 1.5 um PMOS) gave 1.84 to
   1.86% at tt and 2.19 to 2.42% at ff_hot; the one under 2.21% there (1.2 um PMOS and 1.6 um NMOS
   in the N gate inverters) moved the P crossing from 0.34 to 0.44 V to 0.52 to 0.67 V over the
   eight corners of ``driver.sp`` and failed 9 and 10 of its checks at ss with 1.08 V in the fast
   range. On the kit-inverter copy, relative timing of the P and N pairs (shifted by up to 50 ps
   either way), the gate overlap, inverters of double or half strength, keep-alive currents of 5%
   and 14% of a unit on every switch node and a longer or alternating neutral lead moved the drift
   by at most 0.012 mV per clock at tt. At ff_hot the kit-inverter copy gives 2.21% and -0.065 mV
   per clock, so most of the drift that remains there belongs to the current cells (see "Tracking
   error in the fast range, third attempt").

Common-mode loop
----------------

Amplifier in triode at ff_hot
   At ff_hot in the slow range the trim line must sit at 0.256 V, where the one-stage amplifier's
   input pair and tail were in triode (DC gain 17 to 19), so the common mode stayed 97 mV below
   vcm. A second stage (PMOS common source on an NMOS sink) now drives the trim line from 0.15 V
   to vdd - 0.15 V with about 49 dB of amplifier gain.

Gate leakage on the sense node
   The sense node has no DC path in RUN, and the thin-oxide input gate leaks 2.7 pA at tt and up
   to 21 pA at ff_hot (``cmloop.sp``), which would walk the common mode by millivolts per
   microsecond. The reference input is now held on a capacitive copy of the sense node, tied to
   vcm until reset_dm falls, so both gates drift together.

Divider error from the precharge offset
   The sense node was released at the precharge level, so the divider's attenuation of 0.93
   times a 60 mV precharge offset left about 4.5 mV. The sense node now stays tied to outp until
   reset_dm falls, and the loop settles the shorted outputs with a divider ratio of one.

Miller compensation without a proportional band
   A 5 kohm series resistor gave a proportional gain of about 0.8 and put the zero above
   crossover, and the phase margin was -1 degree at tt fast. The resistor is now about 15 kohm
   (27 kohm slow) with 5 pF, which puts the zero near 2 MHz.

Second-stage pole too low
   A 10 um driver in strong inversion put the pole of the trim line near 65 MHz, and ff_hot fast
   had 49 degrees. A 30 um, 0.25 um driver at 140 uA (1.46 mS) and longer input devices give 53.5
   degrees there.

Operating point lost with an inductor hold
   A 1 kH inductor between the outputs stalled the operating point at ss_cold fast (outp 0.15 V,
   outn 0.99 V). A 100 ohm resistor carries the code's net current just as well and leaves the
   common mode to the loop.

Preset current into vbn
   With the second stage running during reset, its ratio error flowed through the switch that
   presets vtrim to vbn and moved vbn by 3.6 to 36 mV. The second stage is now cut at both
   sources during reset_cm.

Kick from switching the driver's gate
   Switching the second stage at its gate kicked the first-stage output node by 0.23 V at the
   release, because that node holds only about 0.1 pF at nanosecond scale, and the common mode
   overshot by 30 mV at ss_cold fast. The driver is now switched at its source, and the node is
   held at the mirror level through a transmission gate.

Precharge at mid-supply
   The switched 300 ohm divider held both outputs at vdd/2 during CHARGE, 60 to 75 mV off vcm at
   ss_cold and ff_hot, and only the trim legs could pull the common mode back. At ss_cold it was
   still 90 to 115 mV off 280 ns after pd fell (``wake.sp``), and cmrand read 53 to 62 mV of
   excursion there. A mirror OTA now precharges both outputs to vcm itself, sensing their mean,
   and every corner and range is inside 3 mV of its final value 111 to 189 ns after en; cmrand
   reads at most 9.4 mV.

Two-stage precharge follower
   A follower with switched Miller capacitors left the outputs near 0 V until 95 ns at ss_cold
   slow, because its pull-up gate slewed 0.5 V through 2 pF on a tail that starts only when vbc
   comes up, about 40 ns into CHARGE. The precharge is a single mirror stage whose load is its
   compensation, with a resistor tail.

Integrator lagging its preset
   Through the series resistor the Miller capacitor lags vbn by 75 to 135 ns, and vtrim ended
   CHARGE up to 99 mV below vbn. The resistor chain is now shorted during reset_cm and the second
   stage runs as a diode, so vtrim ends CHARGE within 2 mV of vbn (4 to 10 mV at ss_cold fast,
   where vbn is still rising).

vcm kicked at the precharge turn-off
   The precharge's input gate threw the tail's step into vcm (143 mV) and, through the reference
   switch, into the held reference (14 mV) at ss_cold slow. A switch on that input now opens
   first.

Sense and reference switches sized up
   Eight-fold sense and reference switches injected enough charge at the reset_dm release to
   leave a -17 mV final offset at ff_hot fast, and a two-fold size helped ss_cold slow but hurt
   the fast range. The small switches stay.

First stage leaking through the held reference
   The reference node stays at vcm in power-down, so the input pair stays on and the tail's
   leakage, copied by the load mirror, flowed at ff_hot (about 150 nA). The loads now hang from a
   header that pd opens. A pull-up on the mirror node did not help, because the tail sets the
   leak.

Testbenches
-----------

Two circuit copies in one deck
   The power-down deck held two copies of the whole circuit, one per clock case. ngspice's Icarus
   co-simulation loads its model once per process, and the second instance reported 0 inputs and
   0 outputs. The deck must hold one copy per run.

Whole circuit at 2 GHz
   The whole circuit costs several seconds of CPU per simulated nanosecond at 2 GHz (matrix load
   dominates, about 10 ms per iteration for the PSP devices of the driver and the core), so the
   burst and power decks did not finish within 30 minutes. They stand in their own configuration
   until a cheaper testbench exists, and the slope, common-mode and loop rows use testbenches of
   the current path with the sequencer's timing and kit-inverter gate drive.

.if on a parameter set later
   Range selection by ``.if (fast == 1)`` took the slow branch for ``fast=1.0`` written after it,
   so the pattern files now carry both ranges and select with behavioural sources on
   ``{fast} > 0.5``.

Power-down current read during the settling tail
   With each phase of the pd testbench measured 50 ns after its last event, the current read 23
   to 32 uA at 85 C: gate lines clamped to vdd draw a subthreshold tail of about C nkT/q / t.
   Each phase now settles for 5 us with the clock stopped, and the clock runs only around the
   measured window and the wake, so the long stretches take long time steps (6.7 CPU-min a run).
   The settled figures are 0.53 uA at tt and 3.65 uA at ff_hot.

Reference kick read as excursion
   The cmrand testbench first compared the outputs with the vcm pin. At the reset_dm release the
   reference switch kicks that pin by about 100 mV for 0.3 ns behind its 20 kohm source, and the
   excursion read 96 to 103 mV at tt while the outputs moved 12 mV. The testbench now compares
   the common mode with the reference at the source, which is the system's vcm.

Core testbenches hid the driver
   cm_excursion came from ``cmrand.sp`` on the current path without driver and sequencer, so it
   read 7.0 mV at ss_cold in the fast range while the whole circuit there did not run its code.
   ``cmrand.sp`` now wakes the whole circuit and plays its 200 clocks through the driver: before
   the driver was mended it read 79.0 mV at ss_cold in the fast range.

Burst without turning points gave no figure
   At ss_cold in the fast range the broken driver left the alternation without turning points,
   and the burst printed no figure at all, which read as "no value" rather than as a failure. The
   tracking now falls back to the delay at which the sine fits best, the least error that any
   delay allows, and printed 332.6% there before the driver was mended (``burst.sp``).

Whole circuit at 2 GHz after the driver rebuild
   With 572 MOS the burst deck still costs about 4 CPU-s per simulated ns at tt in the fast range
   and about 7 during the wake, where every gate alternates while the bias lines charge (a 60 ns
   and a 120 ns cut of the deck took 245 and 664 CPU-s). A fast burst takes 31 to 32 CPU-min and
   the power deck 23, so the burst and power benches may run for 75 and 60 minutes, and the
   whole sign-off run at commit 4d570db spent about 222 CPU-min.

Differential drift in the burst
   In the slow-range burst at tt the alternation's up steps (65.7 mV) were larger than its down
   steps (63.6 mV), so the differential output walked about 1 mV per clock, and about 0.4 mV per
   clock during the sine (``burst.sp``). That ramp alone made the tracking error 14.5%, against
   0.8% with it removed, and no clock met the wake's 1% step rule. The drift testbench
   (``benches/blocks/drift.sp``: driver, bias, core and loop, codes 7 and 0 at every clock) showed
   2.07 mV per two clocks at tt in the slow range and 1.45 mV in the fast range. In copies of that
   deck (not kept) with ideal gate edges at the driver's own crossing times the drift vanished,
   and with the driver's recorded P gates replayed it came back, so the cause was in the P pair.
   Its up crossing overlapped 54 ps and its down crossing 35 ps, because py was an inverter of px.
   When the latch opened, the charge shared with its node kicked px, and py passed the kick on to
   the other half of the pair. Each latch input now has its own inverter from the select gate
   (four MOS per bit), and the two overlaps are equal to 0.1 ps. ``drift.sp`` then gives -0.12 mV
   per two clocks in the slow range and 0.29 mV in the fast range at tt, -0.27 and -0.07 mV in the
   slow range at ss_cold and ff_hot, and -0.05 mV in the fast range at ff_hot (schematic). At
   ss_cold in the fast range that driver missed 2 GHz, so that run had no meaning; the master and
   slave latches since meet it there.

Tracking error in the fast range
   With the latch inputs separated, the fast-range burst at tt tracks its code within 10.2%
   (``burst.sp``, commit 7dcf9de), against 2.49% before. Its sine drifts -0.26 mV per clock, while
   the 7/0 alternation drifts 0.29 mV per two clocks (``drift.sp``) and held codes show no
   differential offset (``inl.sp``). The earlier figure was lower only because the latch-input
   skew pushed the other way. Copies of the driver, bias, core and loop deck (not kept) located it
   without the driver: with ideal, equal gate edges in both directions the sine still drifts -0.29
   mV per clock, and a second pass of the sine drifts as much again (-0.36 mV per clock). Holding
   the four cascode lines with ideal sources leaves -0.165 to -0.18 mV per clock, and holding vbp,
   vbn or vtrim changes nothing. The mirrored code sequence drifts +0.29 mV per clock, but it is
   the circuit's exact mirror image, so it says nothing about the cause; an earlier reading of it
   as an error odd in the code is withdrawn.

Tracking error in the fast range, third attempt
   A copy of the same deck with ideal gate edges (tt, fast range, the burst's alternation and
   200-clock sine; not kept) got a zero-volt ammeter in every cascode drain. The charge that the
   three bits deliver per clock follows the differential output within 0.12 mV rms (4.34 pF), so
   the drift is in the delivered charge. A fit of that charge to the code with one gain for rising
   and one for falling slopes, plus a term per bit for each transition, leaves 22 fC of the 353
   fC that the sine drifts: the drift is an up/down mismatch of 1.9% that exists only in the sine.
   Blocks of four clocks of codes 3 and 4, or of two clocks of codes 2 and 5, give 0.0 to 0.7%.
   The sine's codes are not symmetric about 3.5 (66 clocks of code 3 against 55 of code 4, 24 of
   code 2 against 34 of code 5), and every transition leaves a tail longer than a clock: the
   switch node of the side a bit leaves drains through its cascode for a whole clock (8.6 uA of
   56 uA half a nanosecond later), the turn-off of the switch lifts that node above the source
   node, and the cascode lines take several clocks to recover from the kick. The charge of a
   transition then depends on the codes before it, and the two directions see different
   histories. The time-reversed sine drifts the same (-0.30 mV per clock).
   Variants on the same deck, each with its drift per clock, its tracking error, and its tracking
   error once a fitted ramp is taken out:

   .. table::

      +------------------------------------------------+---------------+----------+----------------+
      | Variant                                        | drift, mV/clk | tracking | without ramp   |
      +================================================+===============+==========+================+
      | as built                                       | -0.290        | 11.4%    | 2.25%          |
      +------------------------------------------------+---------------+----------+----------------+
      | cascode line decoupling doubled (4 pF a line)  | -0.211        | 8.4%     | 2.68%          |
      +------------------------------------------------+---------------+----------+----------------+
      | switches of half width                         | -0.285        | 11.6%    | 2.93%          |
      +------------------------------------------------+---------------+----------+----------------+
      | switches of double width                       | -0.347        | 13.5%    | 2.43%          |
      +------------------------------------------------+---------------+----------+----------------+
      | cascodes at 0.25 um with their replicas        | -0.166        | 11.0%    | 8.95%          |
      +------------------------------------------------+---------------+----------+----------------+
      | rhigh keep-alive bleeds of 5 uA a unit on the  | -0.216        | 9.6%     | 3.95%          |
      | switch nodes                                   |               |          |                |
      +------------------------------------------------+---------------+----------+----------------+
      | the same at 12 uA a unit                       | -0.175        | 9.5%     | 5.75%          |
      +------------------------------------------------+---------------+----------+----------------+

   The short cascodes lose output resistance and the bleeds add a voltage-dependent current, so
   both trade the drift for a larger error of their own. No variant was taken: even without its
   ramp each one stays above the 1% of function_typical, so the row needs a current cell whose
   transitions settle within a clock, which is a redesign of the switch and cascode stack. Still
   open.

Common mode unsettled during the sine at ff_hot
   At ff_hot the burst's slope met the 1% rule 151 to 163 ns after en, but the common mode moved
   with the signal during the sine (590 to 618 mV in the fast range) and entered the 3 mV band of
   its final value only 230 ns (fast) and 281 ns (slow) after en (``burst.sp``, commit 7dcf9de).
   The wake figure takes the later of the two, so the row is missed there. No fix yet.

Main job over 15 minutes
   ``make`` ran the whole-circuit burst at tt in the fast range, about 35 minutes at 4 to 7 CPU-s
   per simulated ns. It now runs the linearity benches at tt in both ranges (about 3 minutes), and
   the burst moved to ``make burst``.

Linearity sweeps short of the window in the fast range
   ``inl.sp`` turned each sweep one clock past 0.35 and 0.85 V of ideal swing. In the fast range
   the slope runs about 18% below UNIT_V, and mismatch moves the centre of a segment by up to 62
   mV, so 4 of 20 samples at tt left a code short of the window and gave no value (the sign-off
   run at commit 7dcf9de). Turning at 0.30 and 0.90 V left 2 of 20 samples short once the fast
   range's source drop had changed, both in code 3, the last segment: a one-unit code's slope is
   the small difference of its P and N currents, so mismatch walks it furthest, and one clock
   past the turn carries it only 6 mV beyond. The fast range now turns at 0.30 and 0.90 V and its
   one-unit codes run seven clocks past the turn; every sample gives a value, 0.098 LSB at 3
   sigma, mean 0.067, largest 0.085 (``inl.sp``, 20 samples at tt). The slow range keeps 0.35 and
   0.85 V and one clock, where all 20 samples gave values, because a deeper turn puts the far
   side's sources further into triode: with 0.30 V in both ranges the slow range read 0.146 LSB
   at tt against 0.092.

Matching target stopping at the first range
   ``make matching`` chained ``signoff sim`` and ``model.matching`` with ``&&``. The plan's
   matching budget row of ``blocks.toml`` is missed (0.45% fast against 0.4%), so ``signoff sim``
   exits non-zero even when every run gave its currents, and the target stopped after the fast
   range without printing any figure. ``model.matching`` now runs after each ``signoff sim`` and
   fails unless all 20 sample runs are there (``--samples 20``), and the budget row stands in
   ``signoff/pending``.

Measurements
------------

Tracking sampled at the turning points
   Sampling the differential output exactly where the slope changes counted any rounding of the
   corners as error: a 30 ps first-order lag gave 0.61% and a 60 ps lag 1.22% in the fast range,
   with no error in the integral itself. The output is now sampled half a clock after each
   turning point and compared with the ideal integral at the same instant.

First honoured step judged against the ideal step
   The check that the output first steps on the clock that ready and valid name compared that
   step with the ideal 100 mV of code 7, within half of it. At ss_cold in the fast range the slope
   runs at 0.71 of nominal and the turns are rounded, so a right first step of 47 mV, beside
   alternation steps of 44 mV, read as a wrong clock and the wake had no figure (``burst.sp``).
   The step and the one before it are now judged at the gain that the sine's fit gives.

Wake step rule failing on its own last step
   The last step of the alternation ends on the corner into the sine, which rounds differently
   from the alternation's own corners, so no clock ever met the 1% rule. Only steps whose both
   ends are alternation corners are judged and averaged.
