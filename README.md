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

Every figure below comes from the schematic (kit devices, estimated wire loads), in one run of
`signoff run signoff/rudder_slope.toml` at commit b77a60f; the table is signoff's own
`spec/table.md` of that run. Where lists the corner, range and mismatch sample of the worst value.
Rows that are missed or not measured stand in `signoff/pending` with their reasons; the model,
agreement, logic and flow rows are not built yet. In that run the configuration still held the
whole-circuit benches (burst, power, pd); burst and power did not finish within 30 minutes of
ngspice, and pd could not load the sequencer model twice, so they now stand in `benches/whole.toml`.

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

## Use

`make` runs the main job: the whole DAC at the typical corner in the fast range, wake from a supply
ramp and a 200-clock noise-shaped burst, from `benches/whole.toml`. It prints the figures and
writes `build/burst_tt.png`. At 2 GHz the whole circuit costs several seconds of CPU per simulated
nanosecond, so this run takes more than 30 minutes; `make whole` runs every whole-circuit bench.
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
