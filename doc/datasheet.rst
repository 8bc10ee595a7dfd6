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
opposite. The unit current would give 7.14 mV per clock into 4 pF alone, but the outputs carry
their own capacitance besides the 4 pF, so the step per clock is smaller. The table gives the
unit step that the linearity testbench (``inl.sp``, schematic) measures at tt, as the gradient of
the best straight line through the slopes of the eight codes, in the run of ``signoff run`` at
commit c32b88d, and the slope of code 7 and the band-edge swing that follow from it.

.. list-table::
   :header-rows: 1

   * - Range
     - fast
     - Clock
     - Unit current
     - Unit step at tt, outp / outn
     - Slope of code 7, per side
     - Band-edge swing, per side
   * - fast
     - 1
     - 2 GHz
     - 57.1 uA
     - 6.02 / 6.04 mV per clock
     - 42.2 mV per clock
     - 0.107 V
   * - slow
     - 0
     - 500 MHz
     - 14.3 uA
     - 6.27 / 6.27 mV per clock
     - 43.9 mV per clock
     - 0.112 V

Full scale is the band-edge amplitude of seven units at f_B = fclk/16, 7 x 16 / (2 pi) = 17.8
unit steps per side, which the table gives in volts. The code is meant to come from a
noise-shaping encoder. The encoder of the model (``model/encoder.py``) is an error-feedback loop
with the output noise transfer function (1 - z^-1)(1 - 0.36 z^-1) and overload protection.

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
     - common-mode reference, source impedance up to 20 kohm; switched load: the pin takes a kick
       from the reference switch at each release of reset_dm, the internal equalization that ends
       on the first honoured edge of each burst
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
ready has risen. Until then every quad is neutral and the outputs are equalized. Both return on
the edge at which valid is sampled low, and the outputs then equalize over several clocks while
valid stays low, so a short gap in valid leaves a residue of the last burst's differential at the
start of the next burst. A code presented with valid low is never honoured. A code presented
with valid high on the edge at which ready rises is honoured too, because ready and the select
gates take the end of neutral on the same edge (see the design notes); this is a fault of the
circuit, seen at ss_cold in the fast range, and not yet mended.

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
sources, schematic, the circuits of commit c5b93fa, whose bias, core and loop are those of
today; the fast-range runs with the slow range's source drop still at 0.22 V, which does not
reach the fast range), every gate line reaches the level that holds the slope within 0.3% 55 to
203 ns after pd falls (vbn is the last, 203 ns at ff_hot in the fast range), and at tt, ss_cold
and ff_hot in both ranges the alternation's slope is within 1% 145 to 152 ns after pd falls.
That testbench does not judge the common mode; the whole-circuit figure, which includes the
driver and the common mode, is in the table below.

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

Every figure below comes from the schematic (kit devices, estimated wire loads), in the CI run of
the commit that carries this datasheet: one run of ``signoff run signoff/rudder_slope.toml`` on
the circuits and benches of commit c32b88d (the commits after it change documents and the figures
that the linearity post-processing prints). tt gives the typical corner in each range, and Worst
and Where the worst value over the corners (and samples) that the row names. Every row that is
missed or not built stands in ``signoff/pending`` with its reason.

::

   | Row | Limit | tt | Worst | Where | Status |
   |---|---|---|---|---|---|
   | slope_inl: slope INL, 20 mismatch samples, 3 sigma | at most 0.1 LSB | 0.098 fast, 0.081 slow | 0.098 | tt fast | met on the schematic; no extracted view yet |
   | slope_inl_corners: slope INL at every corner | at most 0.1 LSB | 0.057 fast, 0.052 slow | 0.265 | ss_cold slow | missed at ss_cold slow, ss_cold fast (0.123) and ff_hot fast (0.118) |
   | updown_mismatch: up/down slope mismatch | at most 2 % | 0.17 fast, 0.40 slow | 1.46 | ss_cold slow | met |
   | cm_excursion: common-mode excursion, whole circuit, 200-clock random pattern | at most 20 mV | 3.7 fast, 2.8 slow | 11.6 | ff_hot fast | met on the schematic; no extracted view yet |
   | wake_time: wake from power-down | at most 200 ns | 151 fast, 165 slow | 237 | ff_hot slow | missed at ff_hot slow; fails at ss_cold fast, where the run gives no value: ready rises a clock late there and the code on its edge is honoured |
   | pd_current: power-down current at 85 C, clock running | at most 1 uA | 0.27 | 1.41 | ff_hot | missed at ff_hot |
   | supply_current: fast range, full activity | at most 4.5 mA | 3.93 | 3.93 | tt | met |
   | function_typical: burst at tt, fast range, tracking error | at most 1 % | 12.81 | 12.81 | tt fast | missed |
   | function: burst after wake, tracking error | at most 2 % | 12.81 fast, 1.89 slow | 16.38 | ff_hot fast | missed at every corner of the fast range (6.65 at ss_cold) and at ff_hot slow (2.44); met at tt slow and ss_cold slow (1.81) |
   | cm_loop_phase_margin: common-mode loop | at least 45 deg | 57.4 fast, 61.7 slow | 52.3 | ff_hot fast | met |
   | function_slow (the project's own row): the function row in the slow range at tt and ss_cold | at most 2 % | 1.89 | 1.89 | tt slow | met |
   | model_sndr, model_sndr_mismatch, model_ideal, model_agreement | | | | | not built |
   | logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | | | | | not built |
   | model_sndr_slow (stretch) | at least 47 dB | | | | not built |

In the burst the slope settles within 1% 150 to 165 ns after en at every corner, and at tt it
sets the wake figure (151 ns fast, 165 ns slow). At ss_cold and ff_hot the common mode sets it:
it enters the 3 mV band of its final value 158 ns (fast) and 169 ns (slow) after en at ss_cold,
and 190 ns (fast) and 237 ns (slow) at ff_hot. During the sine the common mode moves with the
signal, 597 to 601 mV at tt and 590 to 607 mV at ff_hot in the fast range. At ss_cold in the fast
range the burst has turning points and a tracking error (6.65%, missed), but ready rises one
clock later than at tt, after the edge on which the pattern first raises valid, and the code on
that edge is honoured: at the turning delay that the alternation gives, 425 ps after the edge,
the output moves 45.6 mV on the clock before the one that ready names, where it should hold, so
the run gives no wake value and the wake_time row fails there (see the design notes). These
times and levels were read off the waves of the burst runs with ``model/measure.py``.

The block testbenches ran once more at the crossed corners (ss at 1.32 V and ff at 1.08 V, at
-20 and 85 C, with resistors and capacitors at the opposite extreme to the transistors), with
``signoff sim benches/blocks/blocks.toml``, schematic. ``driver.sp`` and ``drift.sp`` ran on the
circuits of commit c32b88d; ``cmloop.sp`` and ``wake.sp``, which hold the bias, the core and the
common-mode loop but not the driver, ran on the circuits of commit c5b93fa, whose bias, core and
loop are those of today (the fast-range runs with the slow range's source drop still at 0.22 V,
which does not reach the fast range). The driver passes every check of ``driver.sp`` at all four
in both ranges, with 187 to 200 ps from the clock to the switch gates and at least 263 ps left
before the next edge at 2 GHz. The common-mode loop keeps 51.6 to 59.2 degrees in the fast range
and 58.6 to 64.9 degrees in the slow range. The drift testbench gives -0.08 to -0.20 mV per two
clocks in the fast range (0.16 to 0.47% of the step). The wake testbench reaches a 1% slope 144
to 169 ns after pd falls in the fast range and 146 to 156 ns in the slow range. ``core_dc.sp``
prints tables and no figure, so those runs were not read, and the power-down testbench was not
run at the crossed corners.

.. figure:: inl_tt_fast.png

   Outputs of the linearity testbench at tt in the fast range (schematic, the run of ``signoff
   run`` at commit c32b88d): the settled start, the alternation, then each code held while the
   outputs cross the window. Written by ``python3 -m model.plot``.

.. figure:: burst_tt_slow.png

   The burst at tt in the slow range (schematic, the run of ``signoff run`` at commit c32b88d):
   wake from a supply ramp, ready, the alternation and the 200-clock sine, which tracks its ideal
   integral within 1.89%. Written by ``python3 -m model.plot``.
