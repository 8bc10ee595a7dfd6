Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and with small behavioural scripts, and no circuit was
simulated in the review. Every finding below changed the plan, and no requirement was eased.
A second reading of the fixed plan against the specification added findings 13 to 18; those
were also found by reading, and the table says for each what the circuit now does.

Findings 19 to 28 come from runs of the first landing's schematic (the sign-off configuration and
the block testbenches of that time), and findings 29 to 42 from a review of the changed
architecture (the regulated cascode lines as built, the lean driver, the wake sequence and the
two-stage common-mode amplifier) by a reviewer who was given only the specification and a short
description of the changed design. That reviewer worked cases by hand and with small ngspice
decks of unit devices, the output stacks, the trim leg and the kit latch. Finding 43 comes from
runs of the whole circuit and of the driver testbench at ss with 1.08 V.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Power-down gated the clock that samples en. With the buffer gated by power-down, en is
       never sampled and wake never ends. With the clock left running instead, the divider and
       flip-flops draw 50 to 100 uA against the 1 uA limit at ff_hot.
     - fatal
     - en enables the clock buffer through a latch-based clock gate and clears the
       synchronizer and the sequencer asynchronously. Only the release is synchronized.
     - pd (clock running, en low), burst (wake from en), the sequencer's Icarus testbench with
       en pulses shorter than a tick
   * - 2
     - The jitter budget used the sampled-DAC formula. In an integrating pump every late edge
       leaves a charge (s(n-1) - s(n)) dt that random-walks into the band. At 2 ps rms per edge
       the in-band error is -38 dBFS (first-order code) or -32 dBFS (second-order code).
     - fatal
     - Edge jitter is budgeted at 0.2 ps rms per edge, and the model applies jitter as charge at
       every edge.
     - model bench, not built yet (listed in signoff/pending)
   * - 3
     - With triode switches the node between cascode and switch pair follows the output that it
       feeds, so every toggle moves C_x (OUTP - OUTN) between the sides. That leak depends on
       the code and costs about 4.5% of full scale over 200 clocks.
     - fatal
     - The switches work in triode with full-swing gates, under one cascode per output per bit.
       Every cascode into one output shares a gate line that a replica loop sets so that the
       switch node sits at one reference level whichever output it feeds. The first cut, with
       saturated switches on replica on-levels, still leaked 5.4 fF per unit toggled, because a
       short switch has little intrinsic gain (see the design notes).
     - function_typical and function (burst), ``core_toggle.sp``
   * - 4
     - No standard encoder lands within 1 dB of 52.1 dB under the fixed SNDR test. The
       first-order code gives 48.3 to 48.9 dB and the second-order code 55 to 59.5 dB.
     - fatal for model_ideal
     - See finding 17, which replaces this conclusion.
     - test_sndr (the first-order code against equation (2.17) of the reference thesis);
       model_ideal when the model bench exists
   * - 5
     - Weight mismatch is integrated. At 1.5% per unit the median of 40 dies is 37 dB and the
       worst 24 to 30 dB, while every die passes slope_inl.
     - serious
     - Unit matching is set by SNDR, not by INL. The model runs on mismatch samples.
     - model_sndr_mismatch, not built yet (listed)
   * - 6
     - Uniform random codes make the integrator walk out of the window by about clock 20, so
       cm_excursion would measure rail clipping.
     - serious
     - cmrand plays the encoder's code for a fixed-seed random target band-limited to f_B, at
       most 0 dBFS.
     - cm_excursion (cmrand fails when the ideal integral leaves full scale)
   * - 7
     - The common-mode loop was held open until ready and was proportional only. Wake at the
       slow range and ss_cold ends at 205 to 268 ns, and a 4% P/N imbalance leaves 20 mV of
       static error.
     - serious
     - reset_cm is released at the start of SETTLE, and the amplifier drives a series RC, which
       gives integral action. The synchronizer is counted in the wake budget.
     - wake_time, cm_excursion, cm_loop_phase_margin, at every corner and in both ranges
   * - 8
     - During reset the equalizing switch carried the held code's current, which left
       I R_eq of differential offset at release (26.7 mV for code 000).
     - serious
     - Every quad is neutral during reset, and reset_dm and neutral drop on one clock edge,
       retimed in rs_driver.
     - function_typical and function (the burst starts from that release)
   * - 9
     - An AC loop-gain bench has no DC operating point, because every code has a net slope and
       the divider is open at DC.
     - serious
     - First measured in transient; finding 23 replaced that with an AC loop gain whose bench
       gives the outputs a differential DC path (a resistor between them) and leaves the common
       mode to the loop.
     - cm_loop_phase_margin (cmloop)
   * - 10
     - A clock that stops while awake leaves en unsampled. The DAC cannot power down, draws
       about 0.8 mA and keeps ready high.
     - serious
     - en low acts asynchronously (finding 1). A clock stopped while awake is a usage error in
       the datasheet.
     - pd, second run with the clock stopped before en falls
   * - 11
     - The window budget ignored the encoder's overshoot and the spread of cap_cmim. At ff_hot
       the code reaches 0.433 to 0.767 V before the common-mode allowance.
     - minor
     - Slopes are tabled from 0.40 to 0.80 V.
     - inl sweeps each code across 0.40 to 0.80 V
   * - 12
     - CI time was undercounted (about 26 transients, some 650 ns long, and 60 mismatch runs).
     - minor
     - Decks save only what they measure, and CI prints its wall time.
     - CI log
   * - 13
     - The DAC integrates from ready, before the user can deliver the first code. A user encoder
       that holds code 0 and starts on ready is three clocks late, so OUTP falls 150 mV before
       the first real code, and codes 3 and 4 drift by a unit each clock. The same happens
       between the last code and en falling.
     - serious
     - The code-valid input valid is resolved with d at every edge. Neutral and reset_dm hold
       until the first code presented with valid high after ready, and return when valid falls.
     - ``driver.sp`` (valid checks); burst (honoured clock against ready and valid)
   * - 14
     - Unit matching is budgeted at the median. With a sigma of 0.4% the median sample already
       spends the whole circuit budget, and the worst of 20 samples has about 7 dB more weight
       error, so model_sndr_mismatch would miss 42 dB.
     - serious
     - Measured: over 20 mismatch samples at tt the pair (Ip + In)/2 spreads by 0.171% per unit
       about its sample's mean in the fast range, and the encoder's SNDR with those weights alone
       is at worst 42.6 dB (median 48.0 dB); on the circuits of commit 7dcf9de, with other samples
       drawn, it was 0.132% and 46.4 dB. The array keeps its size until the model bench, with every
       other error, decides. The slow range spreads by 0.239% and gives 40.4 dB at worst, short of
       the 47 dB stretch.
     - ``matching.sp`` with ``model/matching.py`` (``make matching``); model_sndr_mismatch when
       the model exists
   * - 15
     - vcm is a high-impedance input, but the reset switches used it to charge the 4 pF loads
       and to absorb the array's P/N imbalance, which a 20 kohm source cannot do.
     - serious
     - vcm no longer charges the loads. While reset_cm holds, a mid-supply divider inside rs_cmloop
       precharges the loads and takes the imbalance, and the sense node starts from the outputs'
       own level, so the loop moves the common mode onto vcm during SETTLE. The pin is still a
       switched load: it reaches the loop's reference node and the precharge input through
       switches, and takes a kick from the reference switch at each release of reset_dm.
     - every testbench drives vcm through 20 kohm (cm_excursion, wake_time, function)
   * - 16
     - The SNDR model omits the noise of the current sources. In the fast range it is about
       -48 dBFS, above the jitter budget, so a circuit that the model puts at 42.3 dB gives about
       41.3 dB.
     - serious
     - Not built yet. The model bench will take source, sink and bias noise from .noise at each
       corner and range and give it a line in the SNDR budget.
     - model bench (signoff/pending, model_source_noise)
   * - 17
     - The plan expected model_ideal to stay open, but the output noise transfer function
       (1 - z^-1)(1 - 0.36 z^-1) lands inside the window under the fixed test.
     - fatal for model_ideal
     - The encoder uses (1 - z^-1)(1 - 0.36 z^-1) for every row. With ideal slopes it gives
       51.98 dB under the fixed test, against 48.33 dB for the first-order code and 58.98 dB for
       (1 - z^-1)^2.
     - test_sndr (product encoder inside 51.1 to 53.1 dB); model_ideal when the model bench exists
   * - 18
     - A change of fast before the clock is reprogrammed made the sequencer count slow-range
       ticks at the fast clock, so ready rose after about 36 ns instead of 140 ns.
     - serious
     - fast is latched only in OFF, on the tick after the release. A change while awake waits
       for the next wake, and the clock must run at the matching rate before en rises.
     - tb_rs_sequencer (fast change ignored while awake, range change through OFF)
   * - 19
     - The whole circuit held 1111 MOS, 794 of them in rs_driver (kit flip-flops with reset and xor cells).
       60 ns of the burst deck at tt fast took 343 CPU-s, 25,835 Newton iterations at 11 ms each, so
       burst, power and pd could not run at the corners within 30 minutes.
     - fatal
     - rs_driver is hand-written without kit cells: en-gated latches retime the twelve switch gates
       (master and slave latches since finding 43), and two-phase flops make the synchronizer,
       divider and request pipeline. The whole circuit holds 603 MOS (rs_driver 291). The burst
       still costs about 4 CPU-s per simulated ns, and 7 during the wake, so the 15 CPU-min budget
       of the burst is not met (signoff/pending).
     - MOS count in the closing note; CPU of burst, power and pd in the sign-off run
   * - 20
     - The kit flip-flops take 300 to 330 ps from clock to output at ss_cold, so the driver failed 2 GHz
       there.
     - fatal
     - Fixed by the master and slave latches of finding 43. The pulsed-latch driver before them
       worked at tt and ff_hot at 2 GHz and at every corner at 500 MHz, but at ss_cold 2 GHz its
       latch pulse could not both finish the write and close before the next code arrived.
     - ``driver.sp`` at ss_cold, fast range; function at ss_cold (signoff/pending)
   * - 21
     - The four regulated cascode lines slewed at 2.9 mV/ns and arrived 220 to 330 ns after pd fell, after
       the helpers had let go. The array's turn-on then kicked vbp and vbn, and the unit replica
       diodes recovered with 49 to 76 ns in the slow range.
     - fatal
     - Most of each line's decoupling hangs on a node that pd lifts at wake, and each line is preset to vcp
       or vcn during CHARGE, so the array turns on and kicks vbp and vbn while the helpers still
       hold them. The replicas are four units in both ranges (10 to 20 ns), the helpers come from
       their own gate node within 1% of current, and CHARGE and SETTLE are 80 and 64 ns.
     - ``wake.sp`` at every corner and range (lines within 0.3% of current 100 to 199 ns after pd falls);
       wake_time
   * - 22
     - At ff_hot slow the trim line needs 0.256 V, where the one-stage amplifier was in triode (DC gain 17
       to 19), and the common mode sat 97 mV below vcm. The AC loop gain gave 37 degrees at ff_hot
       fast, and the slow range crossed over at or below its zero.
     - fatal
     - A two-stage amplifier drives the trim line from 0.15 V to vdd - 0.15 V with about 49 dB of gain and
       86 to 109 dB of DC loop gain. A Miller capacitor in series with a range-switched resistor (15
       and 27 kohm) gives the PI zero near 2 MHz, below a crossover of 9 to 18 MHz in both ranges.
     - cm_loop_phase_margin (cmloop, 53.5 to 60.6 degrees at every corner and range)
   * - 23
     - The transient cmloop bench read -30.1 degrees at ff_hot slow because its operating point drifted:
       the tone amplitudes fell as 1/f.
     - serious
     - cmloop is an AC loop gain at a settled operating point, with Middlebrook double injection at the
       trim line and a 100 ohm resistor between the outputs, which carries the code's net current
       and no common-mode current.
     - cm_loop_phase_margin (cmloop)
   * - 24
     - Neutral parked every current on outn for about 400 ns, so the first up-ramp on outp ran 3% slow
       while its cascode line recovered, and the inl lead-in was one clock short, so code 7 started
       inside the turnaround.
     - serious
     - While neutral, the P select of every quad alternates each clock and the N pair draws from the output
       that the P pair feeds, so every switch path carries current before ready. The inl pattern
       plays 16 honoured alternation clocks before its lead-in, which runs one clock past the low
       turning level. In the fast range, where the slope runs about 16% low at tt and mismatch moves a
       segment's centre by up to 0.1 V, the sweeps turn at 0.30 and 0.90 V and the one-unit codes
       run seven clocks past the turn, so every one of 20 samples covers the window.
     - slope_inl, slope_inl_corners, updown_mismatch (inl); test_patterns (test_inl_segments)
   * - 25
     - ``make check`` failed on a fresh machine (no pytest), and the main job ran longer than 30 minutes.
     - serious
     - The Makefile installs its Python packages and Icarus itself, with no use of HOME. The main job runs
       the linearity benches at tt in both ranges, in about 3 minutes. The whole-circuit burst,
       about 16 minutes on one core, is ``make burst``.
     - .ci/run on a clean clone with an empty HOME
   * - 26
     - CI took 1925 s on 8 cores with only three benches, and every inl run simulated a 400 ns wake first.
     - serious
     - The inl and cmrand benches start from the operating point of the reset state with the bias up,
       release the common-mode loop at once and run the sequencer's SETTLE time before ready (about
       50 CPU-s per inl run). .ci/run prints the CPU of its children.
     - CI log (CPU sum and longest run in the closing note)
   * - 27
     - The driver benches were three 285-line copies that differed only in their corner lines, and so were
       other block decks.
     - minor
     - One deck per block bench (driver, wake, matching, toggle, core_dc), cornered by ``signoff sim
       benches/blocks/blocks.toml BENCH --corner``.
     - the block decks themselves
   * - 28
     - The side configuration's burst found ready 0.3 ns after the edge that the pattern expected and
       stopped. The circuit honoured its first code one clock off the pattern, so the burst ran 0.1
       V off centre. The power deck ran its transient twice and read a dropped vector.
     - fatal
     - The code-valid input defines the first honoured code at the pins: the code presented with valid high
       on the first rising edge after ready. The burst measure finds that clock from ready and valid
       and checks that the output first steps there. Every deck runs its analysis once from its
       control block and prints only what its measures found.
     - test_measure (test_honoured_clock_follows_ready_and_valid,
       test_output_moving_before_its_clock_fails); burst; power
   * - 29
     - The precharge divider was taken to stay on in OFF, which would draw about 275 uA.
     - fatal as reported
     - No change: the divider is switched by reset_cm and not pd, so it is off in OFF. The precharge draws
       1 mA during CHARGE only.
     - pd_current (pd)
   * - 30
     - A kit latch whose gate is buffered inside burns 27 uA at ff_hot with the clock running and en low.
     - serious
     - The driver uses no kit latch, and with en low the clock reaches three gates only. Charge pumping
       through those clock inputs still gives 2.6 uA at ff_hot, and the whole DAC reads 3.65 uA
       with the clock running (1.80 uA stopped).
     - ``driver.sp`` (leak_ua); pd_current (signoff/pending)
   * - 31
     - With valid retimed by the same edge as d, the first code presented with valid is lost and the code
       after valid falls is honoured.
     - serious
     - valid is resolved with d before the retiming latches, and reset_dm is one flop on the same neutral
       select that the latches take, so it changes on the same edge as the gates.
     - ``driver.sp`` (valid checks at every edge); burst (honoured clock against ready and valid)
   * - 32
     - During reset_cm the sense node sits at vdd/2 against vcm, so an amplifier with integral action winds
       its output to a rail before SETTLE.
     - serious
     - The second stage is cut at both sources during reset_cm, vtrim is held at vbn, and the first-stage
       output is held at the mirror level, so the Miller capacitor keeps its RUN voltage. The
       precharge still starts 60 to 75 mV off vcm at ss_cold and ff_hot, which the loop corrects
       only on its integral tail.
     - cm_excursion, wake_time (signoff/pending)
   * - 33
     - A driver of kit flip-flops cannot meet 250 MOS, and the whole circuit would pass 600.
     - serious
     - Hand-written flops and latches: rs_driver 291, whole circuit 603.
     - MOS count in the closing note
   * - 34
     - At 600 MOS the fast burst costs about 18 CPU-min and the slow burst is not costed, so the six burst
       runs alone spend most of the 180 CPU-min of the whole sign-off.
     - serious
     - Not met. Measured: about 4 CPU-s per simulated ns at tt fast and 7 during the wake; the CPU sum of
       the sign-off run is in the closing note.
     - CI log; signoff/pending (whole_circuit_cpu_time)
   * - 35
     - The trim legs sit in moderate inversion in the fast range, so their gm changes 2.4 times between the
       ranges, not 4.
     - minor
     - The compensation resistor is switched by 1.8 (15 and 27 kohm), from the measured gm.
     - cm_loop_phase_margin in both ranges
   * - 36
     - The output stacks have little headroom at ss_cold fast: the source side gets at most 0.24 V at an
       output of 0.75 V.
     - minor
     - No change: the regulated cascode lines set the switch nodes, and the slope is measured across the
       window at every corner.
     - slope_inl_corners and updown_mismatch at ss_cold (inl)
   * - 37
     - valid falling returns reset_dm, so a gap in valid restarts the waveform from zero differential while
       a user's encoder keeps its state.
     - minor
     - No change: valid marks a burst. The outputs equalize over several clocks while valid stays
       low, so a short gap leaves a residue of the last burst. The datasheet says so.
     - ``driver.sp`` (valid checks)
   * - 38
     - A neutral state taken as d xor neutral on the N pair does not follow a P select that alternates.
     - minor
     - Both selects come from one source, the code or while neutral the P pair's own gate line, with the
       N pair on the output that the P pair feeds.
     - ``driver.sp`` (neutral alternation checks)
   * - 39
     - A change of fast while in RUN would switch the bias currents fourfold with ready high.
     - minor
     - fast is latched in OFF only (finding 18).
     - tb_rs_sequencer
   * - 40
     - A wake reference taken over the whole alternation can hide a slope that is still settling, and the
       slow-range margin is about 20 ns, not 30.
     - minor
     - The reference step is the mean of the alternation's last eight clocks. The wake budget in the
       datasheet is recomputed with whole ticks.
     - burst (wake_ns)
   * - 41
     - The clock gate samples en asynchronously, so an en edge at a rising clock edge can give a runt
       pulse.
     - minor
     - The gate latches en only while the clock is low, and every flop and latch is cleared while en is
       low. A bench with en edges placed on clock edges is not written yet.
     - ``driver.sp`` (en raised 225 ps before a rising edge)
   * - 42
     - The line loops cannot slew their lines within CHARGE, and their boosted tails would come from lines
       that are still charging.
     - minor
     - The lines are lifted capacitively and preset during CHARGE instead of slewed by the loops (finding
       21).
     - ``wake.sp``
   * - 43
     - At ss with 1.08 V the driver missed 2 GHz, hidden by core-only benches.
     - serious
     - Master and slave latches, Johnson divider, neutral read off each pair; cmrand runs the whole
       circuit.
     - ``driver.sp`` at eight corners; cmrand, burst
   * - 44
     - After the driver rebuild the slow-range burst missed 2% at tt and ss_cold: an extra device on one
       slave node of each P pair made the pair's two directions differ.
     - serious
     - A matching off device on the other node; the row function_slow gates CI.
     - ``burst.sp``
