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
     - 50 / 13 ticks (100 / 104 ns)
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

RESULTS_TABLE
