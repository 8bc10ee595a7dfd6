# Rudder-Slope

Rudder-Slope is a 3-bit Riemann pump for IHP SG13G2 at 1.2 V: a burst-mode transmit waveform DAC
whose binary-weighted complementary current sources integrate a noise-shaped slope code straight
into the input capacitance of the next stage. Each clock, code k (offset binary) drives OUTP at
(2k - 7) units and OUTN at the opposite, so the differential output is the running integral of the
code. One unit is 57.1 uA at 2 GHz (fast range) or 14.3 uA at 500 MHz (slow range), which is
7.14 mV per clock into 4 pF in both ranges. The DAC wakes from power-down within 200 ns, so the
radio can be duty-cycled.

```
 en ──┬──────────────────────────────┐
      │ async clear                  v
clk ──┴─> [rs_driver: clock gate, en sync, /4, retiming, P and N gate drivers] ── 12 switch gates ─┐
              │ tick, en_sync              ^ neutral, reset_dm requests                          v
              v                            │                     [rs_core: rs_array 4:2:1 + 3 rs_quad] ─> outp, outn
        [rs_sequencer (RTL)] ─ pd_int, charge ─> [rs_bias] ─ gate and cascode lines ─>   ^ vtrim       │  4 pF
              │ reset_cm                                                                 │             │  per side
              ├──────────────────────────────────────> [rs_cmloop: C divider, PI amplifier, vcm buffer] <─┘
              └─> ready                                                    ^ vcm
d[2:0] ─> rs_driver        fast ─> rs_sequencer        iref ─> rs_bias
```

## Results

RESULTS_TABLE

## Use

`make` runs the main job: the whole DAC at the typical corner in the fast range, wake from a supply
ramp and a 200-clock noise-shaped burst. It prints the figures and writes `build/burst_tt.png`.
`make check` runs the tests (pytest for the model and the measurements, and the sequencer's Icarus
testbench). It is the test command that CI calls.

The project needs these tools on the path: ngspice with XSPICE and the Icarus shim (`ivlng`),
Icarus Verilog, Python 3.11 with numpy, pytest and matplotlib, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command. `make signoff` runs `signoff run` on the
configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, with its reason.

## Documents

- `doc/datasheet.rst`: ports, operation, figures and their runs.
- `doc/design_review.rst`: the review of the plan, with the test that covers each finding.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
