# Rudder-Slope

Rudder-Slope is a 3-bit Riemann pump for IHP SG13G2 at 1.2 V: a burst-mode transmit waveform DAC
whose binary-weighted complementary current sources integrate a noise-shaped slope code straight
into the input capacitance of the next stage. Each clock, code k (offset binary) drives OUTP at
(2k - 7) units and OUTN at the opposite, so the differential output is the running integral of the
code. One unit is 57.1 uA at 2 GHz (fast range) or 14.3 uA at 500 MHz (slow range). Into 4 pF
alone that would be 7.14 mV per clock, but the outputs carry their own capacitance besides the
4 pF, and the linearity testbench measures a unit step of 6.0 mV per clock in the fast range and
6.3 mV in the slow range at tt (schematic, the sign-off run at commit c32b88d), so seven units at
the band edge swing 0.107 V and 0.112 V per side. The DAC is meant to wake from power-down
within 200 ns, so the radio can be duty-cycled, and a code-valid input marks each burst.

```
 en ──┬──────────────────────────────┐
      │ async clear                  v
clk ──┴─> [rs_driver: clock gate, en sync, /4, master-slave retiming latches, P and N gate drivers] ── 12 switch gates ─┐
              │ tick, en_sync        ^ neutral request, ready          ^ d[2:0], valid                            v
              v                      │                                       [rs_core: rs_array 4:2:1 + 3 rs_quad] ─> outp, outn
        [rs_sequencer (RTL)] ─ pd_int, charge ─> [rs_bias] ─ gate and cascode lines ─>   ^ vtrim       │  4 pF
              │ reset_cm                                                                 │             │  per side
              ├──────────────────────────────────────> [rs_cmloop: C divider, two-stage PI amplifier] <─┘
              └─> ready                                                    ^ vcm
fast ─> rs_sequencer        iref ─> rs_bias
```

## Results

Every figure below comes from the schematic (kit devices, estimated wire loads), in the CI run of
the commit that carries this table: one run of `signoff run signoff/rudder_slope.toml` on the
circuits and benches of commit c32b88d (the commits after it change documents and the figures
that the linearity post-processing prints). tt gives the typical corner in each range, and Worst
and Where the worst value over the corners (and samples) that the row names. Every row that is
missed or not built stands in `signoff/pending` with its reason, and CI prints that list.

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

The whole circuit holds 603 MOS (rs_driver 291, rs_bias 103, rs_core 138, rs_cmloop 51, and the
sequencer's output buffers 20).

## Use

`make` runs the main job in about 3 minutes: the slope linearity of the current path at the
typical corner in both ranges, with its figures and a plot of the outputs in `build/inl_tt.png`.
`make burst` runs the whole DAC at the typical corner in the fast range, wake from a supply ramp
and a 200-clock noise-shaped burst, and writes `build/burst_tt.png`. At 4 to 7 CPU-s per
simulated nanosecond that run took about 16 minutes on one core in the sign-off run at commit c32b88d
(see `signoff/pending`). `make check` runs
the tests (pytest for the model and the measurements, and the sequencer's Icarus testbench); it
is the test command that CI calls. `make matching` simulates the unit currents over 20 mismatch
samples in both ranges and gives the SNDR of the measured bit weights. Block testbenches run one
at a time, for example `signoff sim benches/blocks/blocks.toml wake --corner ss_cold --at fast=0`.

Both commands install the Python packages (numpy, pytest, matplotlib) and Icarus Verilog when
they are missing. The project also needs, on the path: ngspice with XSPICE and the Icarus shim
(`ivlng`), the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. `make
signoff` runs `signoff run` on the configuration in `signoff/`. Only a last line of SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with
its reason.

## Documents

- `doc/datasheet.rst`: ports, operation, figures and their runs.
- `doc/design_review.rst`: the review of the plan, with the test that covers each finding.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
