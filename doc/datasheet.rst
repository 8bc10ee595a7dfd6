Rudder-Slope datasheet
======================

Rudder-Slope is a 3-bit Riemann pump for IHP SG13G2 at 1.2 V. Each clock, the slope code on
d[2:0] steers binary-weighted complementary currents into the input capacitance of the next
stage, so the differential output is the running integral of the code. The current sources are
cascoded and complementary, and every unit current flows into one of the two outputs at every
instant, so the common-mode current does not depend on the code. A continuous-time common-mode
loop trims the NMOS sinks against the PMOS sources.

Operation
---------

Code k (offset binary, d[2] carries four units) drives OUTP at (2k - 7) units and OUTN at the
opposite. One unit is 7.14 mV per clock into 4 pF in both ranges.

.. list-table::
   :header-rows: 1

   * - Range
     - fast
     - Clock
     - Unit current
     - Slope of code 7, per side
   * - fast
     - 1
     - 2 GHz
     - 57.1 uA
     - 50 mV per clock
   * - slow
     - 0
     - 500 MHz
     - 14.3 uA
     - 50 mV per clock

Full scale is the band-edge amplitude of seven units at f_B = fclk/16, 0.127 V per side. The
code is meant to come from a noise-shaping encoder. The encoder of the model (``model/encoder.py``)
is an error-feedback loop with the output noise transfer function (1 - z^-1)(1 - 0.36 z^-1)
and overload protection.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - single supply
   * - iref
     - in
     - 50 uA sunk
     - reference current from the system bias generator
   * - vcm
     - in
     - 0.600 V
     - common-mode reference, a gate load only, source impedance up to 20 kohm
   * - clk
     - in
     - CMOS
     - 2 GHz (fast range) or 500 MHz (slow range)
   * - d[2:0]
     - in
     - CMOS
     - slope code, sampled on the rising clock edge
   * - valid
     - in
     - CMOS
     - code valid, sampled with d
   * - fast
     - in
     - CMOS
     - range, latched in OFF only
   * - en
     - in
     - CMOS, asynchronous
     - 1 wakes the DAC, 0 powers it down at once
   * - rst_n
     - in
     - CMOS
     - sequencer reset
   * - ready
     - out
     - CMOS
     - slope and common mode settled
   * - outp, outn
     - out
     - 0.45 to 0.75 V
     - integrating outputs, loaded by the next stage

Code timing
-----------

d[2:0] and valid are sampled together on the rising clock edge. They are expected to change at
the falling edge and must hold until the retiming latch has closed, about 220 ps after the rising
edge at tt and 340 ps at ss_cold (``driver.sp``). The switch gates move a fixed latency after the
edge (149 to 203 ps at ff_hot and tt, ``driver.sp``). The two gates of a pair cross within
1 ps of the same latency in both directions, because a skew between them makes the output drift
(see the design notes).

The first honoured code is the one presented with valid high on the first rising edge after
ready has risen. Until then every quad is neutral and the outputs are equalized, and both return
on the edge at which valid is sampled low, so a burst ends with equalized outputs and the next
burst starts from zero differential. A code presented with valid low is never honoured.

Wake-up and power-down
----------------------

en enables the clock through a latch that opens only while the clock is low, so a running clock
reaches three gates while en is low. After en rises, two flops synchronize it and a divide-by-4
starts the sequencer tick (2 ns fast, 8 ns slow). The sequencer latches fast and powers the bias
up with its fast-charge path (CHARGE). The cascode gate lines are lifted capacitively and preset,
so the array turns on inside CHARGE. SETTLE releases the common-mode loop while every quad stays
neutral and alternates its P select each clock, so that every switch path carries current before
ready. ready rises at the end of SETTLE.

.. list-table::
   :header-rows: 1

   * - State
     - Length (fast / slow)
     - What happens
   * - OFF
     - until en is synchronized, plus one tick
     - everything off, range latched
   * - CHARGE
     - 40 / 10 ticks (80 ns)
     - bias and gate lines charge, outputs precharged to vcm, quads neutral
   * - SETTLE
     - 32 / 8 ticks (64 ns)
     - common-mode loop settles onto vcm, outputs equalized, quads neutral and alternating
   * - RUN
     - until en falls
     - ready high, codes honoured while valid is high

The wake budget, from en to the first honoured edge, is counted in whole clocks and ticks. The
synchronizer and the divider's first count take four clocks, and one tick arms the sequencer.

.. list-table::
   :header-rows: 1

   * - Item
     - Fast range
     - Slow range
   * - synchronizer and first tick
     - 2 ns
     - 8 ns
   * - arming tick
     - 2 ns
     - 8 ns
   * - CHARGE
     - 80 ns
     - 80 ns
   * - SETTLE
     - 64 ns
     - 64 ns
   * - en to the first honoured edge
     - 148 ns
     - 160 ns
   * - margin to the 200 ns limit
     - 52 ns
     - 40 ns

Measured in ``wake.sp`` (bias, core and common-mode loop with the sequencer's timing from
sources, schematic), every gate line reaches the level that holds the slope within 0.3% 100 to
199 ns after pd falls, and at tt, ss_cold and ff_hot in both ranges the alternation's slope is
within 1% 145 to 156 ns after en, and the common mode stays within 3 mV of its final value from
111 to 189 ns after en. The whole-circuit figure, which includes the driver, is in the table
below.

Usage rules
-----------

- The clock must run at the rate of the range before en rises. A change of fast while awake
  takes effect at the next wake.
- A clock that stops while en is high is a usage error: the held code integrates into a rail
  until en falls. en low still powers the DAC down without a clock.
- valid must stay low until the user's first code, and d and valid must hold through the
  retiming latch as given under code timing.

Unit matching
-------------

Every source and sink unit was simulated with its switch and cascode at 20 mismatch samples at
tt (``matching.sp``, ``make matching``, schematic). The spread of a unit about its sample's mean,
and the encoder's SNDR under the fixed test with the measured bit weights alone, are given
below. In the fast range the weight errors alone leave the worst sample 4.4 dB above the locked
42 dB, so the array keeps its size. The slow range does not meet the 47 dB stretch on matching alone.

.. list-table::
   :header-rows: 1

   * - Range
     - Source sigma
     - Sink sigma
     - Pair (Ip + In)/2 sigma
     - SNDR median
     - SNDR worst of 20
   * - fast
     - 0.17%
     - 0.23%
     - 0.132%
     - 49.1 dB
     - 46.4 dB
   * - slow
     - 0.27%
     - 0.36%
     - 0.206%
     - 48.3 dB
     - 42.1 dB

Figures
-------

Every figure below comes from the schematic (kit devices, estimated wire loads), in one run of
``signoff run signoff/rudder_slope.toml`` at commit 7dcf9de. tt gives the typical corner in each
range, and Worst and Where the worst value over the corners (and samples) that the row names.
Every row that is missed or not built stands in ``signoff/pending`` with its reason.

::

   | Row | Limit | tt | Worst | Where | Status |
   |---|---|---|---|---|---|
   | slope_inl: slope INL, 20 mismatch samples, 3 sigma | at most 0.1 LSB | 0.105 fast (4 samples give no value), 0.135 slow | 0.135 | tt slow | missed |
   | slope_inl_corners: slope INL at every corner | at most 0.1 LSB | 0.068 fast, 0.092 slow | 0.290; no value at ss_cold fast | ss_cold slow | missed |
   | updown_mismatch: up/down slope mismatch | at most 2 % | 1.81 fast, 1.00 slow | 2.11; no value at ss_cold fast | ff_hot fast | missed |
   | cm_excursion: common-mode excursion, 200-clock random pattern | at most 20 mV | 8.7 fast, 2.8 slow | 8.7 | tt fast | met |
   | wake_time: wake from power-down | at most 200 ns | 178 fast, 163 slow | 281; no value at ss_cold fast | ff_hot slow | missed |
   | pd_current: power-down current at 85 C, clock running | at most 1 uA | 0.27 | 1.50 | ff_hot | missed |
   | supply_current: fast range, full activity | at most 4.5 mA | 3.51 | 3.51 | tt | met |
   | function_typical: burst at tt, fast range, tracking error | at most 1 % | 10.2 | 10.2 | tt fast | missed |
   | function: burst after wake, tracking error | at most 2 % | 10.2 fast, 1.74 slow | 15.1; no value at ss_cold fast | ff_hot fast | missed |
   | cm_loop_phase_margin: common-mode loop | at least 45 deg | 58.3 fast, 60.3 slow | 53.6 | ff_hot fast | met |
   | model_sndr, model_sndr_mismatch, model_ideal, model_agreement | | | | | not built |
   | logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | | | | | not built |
   | model_sndr_slow (stretch) | at least 47 dB | | | | not built |

In the burst the slope settles within 1% 149 to 163 ns after en at every corner that gives a
value, and the common mode enters the 3 mV band of its final value 117 to 178 ns after en at tt
and ss_cold. At ff_hot the common mode moves with the signal during the sine (up to 28 mV in the
fast range), so it stays in that band only from 230 ns (fast) and 281 ns (slow) after en. At
ss_cold in the fast range the driver misses 2 GHz, and the burst has no turning points to
measure.

The block testbenches at the crossed corners (ss at 1.32 V and ff at 1.08 V, at -20 and 85 C,
with resistors and capacitors at the opposite extreme to the transistors) gave the following,
on the circuits of commit b29e855, whose common-mode loop still precharged the outputs to
mid-supply. The driver met 2 GHz at all four (200 to 219 ps clock to gate, at
least 220 ps left), but leaked 2.1 uA at ff, 1.08 V and 85 C. The common-mode loop kept 53.5 to
64.0 degrees in both ranges. The unit currents stayed within 53.9 to 56.3 uA with P and N within
1.4%. The slow-range wake at ff with 1.08 V reached 1% slope only 212 to 218 ns after pd fell
(vbn settles at 159 to 207 ns), which is listed in ``signoff/pending``.

.. figure:: inl_tt_fast.png

   Outputs of the linearity testbench at tt in the fast range (schematic, the sign-off run at
   commit 7dcf9de): the settled start, the alternation, then each code held while the outputs
   cross the window. Written by ``python3 -m model.plot``.

.. figure:: burst_tt_slow.png

   The burst at tt in the slow range (schematic, the sign-off run at commit 7dcf9de): wake from
   a supply ramp, ready, the alternation and the 200-clock sine, which tracks its ideal integral
   within 1.74%. Written by ``python3 -m model.plot``.
