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
     - codes are honoured from the next clock
   * - outp, outn
     - out
     - 0.45 to 0.75 V
     - integrating outputs, loaded by the next stage

Wake-up and power-down
----------------------

en enables the clock buffer through a latch-based clock gate, so a running clock draws no current
while en is low. After en rises, two clocks synchronize it and a divide-by-4 starts the sequencer
tick. The sequencer latches fast, powers the bias up with its fast-charge path (CHARGE), releases
the common-mode loop while every quad stays neutral (SETTLE), and then raises ready. reset_dm and
neutral drop on one clock edge, together with the first honoured code.

.. list-table::
   :header-rows: 1

   * - State
     - Length (fast / slow)
     - What happens
   * - OFF
     - until en is synchronized, plus one tick
     - everything off, range latched
   * - CHARGE
     - 60 / 15 ticks (120 ns)
     - bias and gate lines charge, outputs held at mid-supply, quads neutral
   * - SETTLE
     - 125 / 60 ticks (250 / 480 ns)
     - common-mode loop settles onto vcm, outputs equalized, quads neutral
   * - RUN
     - until en falls
     - codes honoured, ready high

The first honoured code is that of clock N0 = n_en + 4 + 4 (1 + CHARGE + SETTLE), counted in
clocks from the clock in whose low phase en rises.

Usage rules
-----------

- The clock must run at the rate of the range before en rises. A change of fast while awake
  takes effect at the next wake.
- A clock that stops while en is high is a usage error: the held code integrates into a rail
  until en falls. en low still powers the DAC down without a clock.
- The first code must be presented for the first clock after ready. The DAC has no code-valid
  input yet, so a late first code integrates whatever d holds (see the design review, finding 13).

Figures
-------

Every figure below comes from the schematic (kit devices, estimated wire loads), in one run of
``signoff run signoff/rudder_slope.toml`` at commit b77a60f; the table is signoff's own
``spec/table.md`` of that run. Where lists the corner, range and mismatch sample of the worst value.
Rows that are missed or not measured stand in ``signoff/pending`` with their reasons; the model,
agreement, logic and flow rows are not built yet. The whole-circuit benches (burst, power, pd) did
not give figures in that run and now stand in ``benches/whole.toml``.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Slope INL across the output window, with mismatch, both ranges | at most 0.1 |  | LSB |  |  |  | not measured |
   | Slope INL across the output window, every corner, both ranges | at most 0.1 |  | LSB |  |  |  | not measured |
   | Up/down slope mismatch, both ranges | at most 2 |  | % |  |  |  | not measured |
   | Output common-mode excursion over a 200-clock random pattern | at most 20 | 357.25 | mV | ss_cold fast=0 | 13.243 | 357.25 | missed on the schematic |
   | Wake-up from power-down to 1% slope and settled common mode (start-up from zero) | at most 200 |  | ns |  |  |  | not measured |
   | Power-down current at 85 C, clock running | at most 1 |  | uA |  |  |  | not measured |
   | Supply current, fast range, full activity | at most 4.5 |  | mA |  |  |  | not measured |
   | Whole circuit, fast range, 200-clock noise-shaped burst: error against the ideal integral of its code | at most 1 |  | % |  |  |  | not measured |
   | Whole circuit, 200-clock noise-shaped burst after wake-up: error against the ideal integral of its code, both ranges | at most 2 |  | % |  |  |  | not measured |
   | Common-mode loop phase margin, both ranges | at least 45 | -30.088 | deg | ff_hot fast=0 | -30.088 | 47.356 | missed on the schematic |
   | Model SNDR, 8x oversampling, fast range | at least 42 |  | dB |  |  |  | not measured |
   | Model SNDR, 8x oversampling, fast range, untrimmed, with mismatch | at least 42 |  | dB |  |  |  | not measured |
   | Model SNDR, 8x oversampling, slow range | at least 47 |  | dB |  |  |  | not measured (stretch) |
   | Model SNDR with ideal slopes, within 1 dB of 6.02N + 15.05r - 11.1 dB | at least 51.1, at most 53.1 |  | dB |  |  |  | not measured |
   | Model against transistors on a 200-clock waveform, fast range | at most 2 |  | % |  |  |  | not measured |
   | Sequencer self-checking bench against its reference model: failures | at most 0 |  |  |  |  |  | not measured |
   | Sequencer outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
   | Sequencer through the stock OpenROAD flow: routing and DRC violations | at most 0 |  |  |  |  |  | not measured |
   | Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
   | Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |

.. figure:: inl_tt_fast.png

   Outputs of the linearity bench at tt in the fast range (schematic, the sign-off run named
   above): precharge during CHARGE, common-mode settling during SETTLE, then each code held
   while the outputs cross the window. Written by ``python3 -m model.plot``.
