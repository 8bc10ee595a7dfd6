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

d[2:0] and valid are sampled together on the rising clock edge. Master latches take them while
the clock is low, and slave latches pass them to the switch gates while it is high. The code is
meant to change at the falling edge, inside the window below, at the pins.

.. list-table::
   :header-rows: 1

   * - Range
     - d and valid may change from
     - and must be stable before the next rising edge by
   * - fast (2 GHz)
     - 150 ps after the rising edge
     - 225 ps
   * - slow (500 MHz)
     - 250 ps after the rising edge
     - 300 ps

Inside the window every switch gate reaches its level, and the gate latency and the skew between
the up and down crossings of a pair stay within 2 ps of those of a code that changes at the
falling edge. The window comes from ``driver.sp`` (schematic) with the code and valid edges moved
from the falling edge in steps of 25 to 100 ps, driven through 200 ohm with 30 ps edges: at tt,
ss_cold, ss with 1.08 V and 85 C, and ff_hot in the fast range, and at the two ss corners in the
slow range. The two ss corners set both ends. In that testbench the code at every edge differs
from the value that the neutral alternation would give, so an edge at which valid changes late
shows as a wrong level. The switch gates move 140 ps (ff_hot) to 306 ps (ss_cold) after the
rising edge. The two gates of a pair cross at the same latency in both directions within 0.94 ps
in the fast range and 0.71 ps in the slow range at the eight corners run, and the two halves of
each pair carry equal loads, because a skew between the directions or a load on one half makes
the output drift (see the design notes).

The first honoured code is the one presented with valid high on the first rising edge after
ready has risen. Until then every quad is neutral and the outputs are equalized, and both return
on the edge at which valid is sampled low, so a burst ends with equalized outputs and the next
burst starts from zero differential. A code presented with valid low is never honoured.

Wake-up and power-down
----------------------

en enables the clock through a latch that opens only while the clock is low, so a running clock
reaches two gates while en is low. After en rises, two stages synchronize it and a divide-by-4
starts the sequencer tick (2 ns fast, 8 ns slow). The sequencer latches fast and powers the bias
up with its fast-charge path (CHARGE). The cascode gate lines are lifted capacitively and preset,
so the array turns on inside CHARGE. SETTLE releases the common-mode loop while every quad stays
neutral and alternates its P select each clock, so that every switch path carries current before
ready. ready rises one clock after the end of SETTLE, when the driver has taken the end of
neutral.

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
synchronizer and the divider's first count take four clocks, one tick arms the sequencer, and the
driver takes the end of neutral one clock before it raises ready.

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
   * - neutral request and ready in the driver
     - 0.5 ns
     - 2 ns
   * - en to the first honoured edge
     - 148.5 ns
     - 162 ns
   * - margin to the 200 ns limit
     - 51.5 ns
     - 38 ns

Measured in ``wake.sp`` (bias, core and common-mode loop with the sequencer's timing from
sources, schematic, the circuits of commit c5b93fa; the fast-range runs with the slow range's
source drop still at 0.22 V, which does not reach the fast range), every gate line reaches the
level that holds the slope within 0.3% 55 to 203 ns after pd falls (vbn is the last, 203 ns at
ff_hot in the fast range), and at tt, ss_cold and ff_hot in both ranges the alternation's slope
is within 1% 145 to 152 ns after pd falls. That testbench does not judge the common mode; the
whole-circuit figure, which includes the driver and the common mode, is in the table below.

Usage rules
-----------

- The clock must run at the rate of the range before en rises. A change of fast while awake
  takes effect at the next wake.
- A clock that stops while en is high is a usage error: the held code integrates into a rail
  until en falls. en low still powers the DAC down without a clock.
- valid must stay low until the user's first code, and d and valid may change only inside the
  window given under code timing.

Unit matching
-------------

Every source and sink unit was simulated with its switch and cascode at 20 mismatch samples at
tt (``matching.sp``, ``make matching``, schematic, on the circuits of commit c5b93fa). The spread
of a unit about its sample's mean, and the encoder's SNDR under the fixed test with the measured
bit weights alone, are given below. In the fast range the weight errors alone leave the worst
sample 0.6 dB above the locked 42 dB (46.4 dB on the circuits of commit 7dcf9de, whose netlist
drew other samples and ran the fast range's sinks 0.22 V above vss), so the array keeps its
size until the model bench, with every other error, decides. The plan's budget for the spread of
(Ip + In)/2 across samples, 0.4%, reads 0.45% (fast) and 0.57% (slow), because it also holds the
bias replicas' mismatch, which moves every unit of a sample together and only scales the gain;
it stands in ``signoff/pending``. The slow range does not meet the 47 dB stretch on matching
alone.

.. list-table::
   :header-rows: 1

   * - Range
     - Source sigma
     - Sink sigma
     - Pair (Ip + In)/2 sigma
     - SNDR median
     - SNDR worst of 20
   * - fast
     - 0.20%
     - 0.25%
     - 0.171%
     - 48.0 dB
     - 42.6 dB
   * - slow
     - 0.33%
     - 0.31%
     - 0.239%
     - 47.0 dB
     - 40.4 dB

Figures
-------

Every figure below comes from the schematic (kit devices, estimated wire loads), in one run of
``signoff run signoff/rudder_slope.toml`` at commit c5b93fa (the CI run of that commit). tt gives
the typical corner in each range, and Worst and Where the worst value over the corners (and
samples) that the row names. Every row that is missed or not built stands in ``signoff/pending`` with its reason.

::

   | Row | Limit | tt | Worst | Where | Status |
   |---|---|---|---|---|---|
   | slope_inl: slope INL, 20 mismatch samples, 3 sigma | at most 0.1 LSB | 0.098 fast, 0.081 slow | 0.098 | tt fast | met |
   | slope_inl_corners: slope INL at every corner | at most 0.1 LSB | 0.057 fast, 0.052 slow | 0.265 | ss_cold slow | missed |
   | updown_mismatch: up/down slope mismatch | at most 2 % | 0.17 fast, 0.40 slow | 1.46 | ss_cold slow | met |
   | cm_excursion: common-mode excursion, 200-clock random pattern | at most 20 mV | 5.9 fast, 3.4 slow | 7.0 | ss_cold fast | met |
   | wake_time: wake from power-down | at most 200 ns | 198 fast, 191 slow | 315; no value at ss_cold fast | ff_hot slow | missed |
   | pd_current: power-down current at 85 C, clock running | at most 1 uA | 0.27 | 1.48 | ff_hot | missed |
   | supply_current: fast range, full activity | at most 4.5 mA | 3.52 | 3.52 | tt | met |
   | function_typical: burst at tt, fast range, tracking error | at most 1 % | 10.96 | 10.96 | tt fast | missed |
   | function: burst after wake, tracking error | at most 2 % | 10.96 fast, 1.75 slow | 15.2; no value at ss_cold fast | ff_hot fast | missed |
   | cm_loop_phase_margin: common-mode loop | at least 45 deg | 57.4 fast, 61.7 slow | 52.3 | ff_hot fast | met |
   | model_sndr, model_sndr_mismatch, model_ideal, model_agreement | | | | | not built |
   | logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | | | | | not built |
   | model_sndr_slow (stretch) | at least 47 dB | | | | not built |

In the burst the slope settles within 1% 149 to 163 ns after en at every corner that gives a
value, and the common mode sets the wake figure: it enters the 3 mV band of its final value 169
to 198 ns after en at tt and ss_cold. During the sine the common mode moves with the signal (594
to 603 mV at tt and 587 to 609 mV at ff_hot in the fast range), so at ff_hot it stays in that
band only from 237 ns (fast) and 315 ns (slow) after en. At ss_cold in the fast range the driver
misses 2 GHz, and the burst has no turning points to measure.

The block testbenches ran once more at the crossed corners (ss at 1.32 V and ff at 1.08 V, at
-20 and 85 C, with resistors and capacitors at the opposite extreme to the transistors), with
``signoff sim benches/blocks/blocks.toml`` on the circuits of commit c5b93fa (schematic; the
fast-range runs of ``drift.sp``, ``cmloop.sp`` and ``wake.sp`` on the same circuits with the
slow range's source drop still at 0.22 V, which does not reach the fast range, and ``driver.sp``
on the driver as it stands since commit 7dcf9de). The driver meets 2 GHz at all four (190 to 210
ps clock to gate, at least 230 ps left). The common-mode loop keeps 51.6 to 59.2 degrees in the
fast range and 58.6 to 64.9 degrees in the slow range. The drift testbench gives 0.09 to 0.39
mV per two clocks in the fast range (0.17 to 0.76% of the step). The wake testbench reaches a 1%
slope 144 to 169 ns after pd falls in the fast range and 146 to 156 ns in the slow range. The
slow-range wake at ff with 1.08 V took 212 to 218 ns before the slow range's source drop moved
up from 0.15 V (the circuits of commit b29e855), and it is mended now. ``core_dc.sp`` prints
tables and no figure, so those runs were not read, and the power-down testbench was not run at
the crossed corners.

.. figure:: inl_tt_fast.png

   Outputs of the linearity testbench at tt in the fast range (schematic, the CI run of commit
   c5b93fa): the settled start, the alternation, then each code held while the outputs
   cross the window. Written by ``python3 -m model.plot``.

.. figure:: burst_tt_slow.png

   The burst at tt in the slow range (schematic, the CI run of commit c5b93fa): wake from
   a supply ramp, ready, the alternation and the 200-clock sine, which tracks its ideal integral
   within 1.75%. Written by ``python3 -m model.plot``.
