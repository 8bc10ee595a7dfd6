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
decks of unit devices, the output stacks, the trim leg and the kit latch.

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
     - The phase margin is measured in transient after wake, by injection on the loop's
       reference around crossover.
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
     - Not fixed yet. A code-valid input retimed with d, which holds neutral and reset_dm until
       the first valid code and returns to neutral when valid falls, is planned. Until then the
       datasheet requires the first code at the first clock after ready.
     - open (signoff/pending, code_valid_input)
   * - 14
     - Unit matching is budgeted at the median. With a sigma of 0.4% the median sample already
       spends the whole circuit budget, and the worst of 20 samples has about 7 dB more weight
       error, so model_sndr_mismatch would miss 42 dB.
     - serious
     - Not fixed yet. About 0.18% per unit is needed, about five times the source area, with
       larger gate lines and a longer wake.
     - open (signoff/pending, unit_matching_budget); model_sndr_mismatch when the model exists
   * - 15
     - vcm is a high-impedance input, but the reset switches used it to charge the 4 pF loads
       and to absorb the array's P/N imbalance, which a 20 kohm source cannot do.
     - serious
     - vcm is now a gate load only. While reset_cm holds, a mid-supply divider inside rs_cmloop
       precharges the loads and takes the imbalance, and the sense node starts from the outputs'
       own level, so the loop moves the common mode onto vcm during SETTLE.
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
@@ROWS@@
