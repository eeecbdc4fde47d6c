# Eggwin

Eggwin is an injection-locked clock multiplier for the general clock generator of an ASAP7 system on chip. It multiplies a 200 to 280 MHz reference by 10 or 14 (2.0 to 3.92 GHz) at 0.7 V ±5 % from -40 to 125 °C. A 35-stage inverter ring runs at twice the reference on a regulated supply, and time-windowed phase combiners merge its taps into five or seven edges a ring cycle. On every second ring cycle the stage that drives ring node n0 takes about a third of its drive from the reference edge, which moves n0 toward the reference by that share of the error, and a frequency-tracking loop (bang-bang detector, integrator, sigma-delta and resistor-ladder DAC) keeps the free-running ring centred so the correction stays small. The design is pre-layout, in hand-written SPICE on the kit's predictive models, with SystemVerilog control logic.

```
ref_in ─ ref_receiver ─┬─ injector ──────────────┬─ edge, branch0..2 (injection branch of the stage driving n0)
                       │                         └─ marker ─ copy of n0's path ─ bbpd ◄─ tspc_div2 ◄─ level_shift ◄─ a0
                       └─ ref_clk to logic
 bias ─ dac_ladder ─ regulator ─ vreg ─ ring35 (35 ring_stage, tap_buffer a/b on every node)
                                          ├─ a0 a7 a14 a21 a28 ─ combiner_x5 ─ level_shift ─┐
                                          ├─ b0 b5 .. b30 ─ combiner_x7 ─ level_shift ──────┼─ mode_mux ─ out_buffer ─ clk_out (20 fF)
                                          ├─ b0 b5 .. b30 ─ level_shift ─ taps               └─ prescaler ─ mon_clk
                                          └─ a17 ─ level_shift ─ sd_clk
 clkmul_ctrl (SystemVerilog): sequencer, mode check, band and code search, lock detector, tracking integrator,
                              sigma-delta on sd_clk, watchdog, monitor, APB registers
```

## Results

Every figure below comes from a schematic simulation (ASAP7 predictive models, estimated wire loads, no junction geometry, no layout) and names its bench. Unless a row says otherwise, the figures are those of one whole `signoff run` on a clean clone (SIGNOFF OPEN). The transistor loop locks at the typical corner in the two-run form of the specification: the model settles from the corner's block measurements, and ten reference cycles of the whole transistor core at 280 MHz x14 start from the preset with a phase error and a reference phase step. The detector is strobed by a marker copied from the stage that drives n0. At ss the ten cycles keep every decision right and settle near 2 ps, but miss the lock test by 1.4 ps in the first cycle of its window, because the reference was placed for a null 18 ps early. At ff the loop does not lock. The model bench gives its figures at every corner.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lowest ring frequency (band 11, code 0) | 167.1 MHz (ss, 125 °C) to 354.5 MHz (ff, -40 °C) | at most 400 | `ring` bench on bias, ladder and regulator, every corner at -40 and 125 °C |
| Highest ring frequency (band 00, code 127) | 574.2 MHz (ss, 125 °C) to 1251 MHz (ff, -40 °C) | at least 560 | `ring` bench |
| Least band overlap | 80.1 % (ff and ss, 125 °C) | at least 5 % | `ring` bench |
| Shortest mux phase across x5 to x7 and back | 43.8 % (ff, -40 °C) | at least 40 % | `mux` bench on an ideal `vreg`, every corner at -40 and 125 °C |
| vreg against vctl, 0.1 to 0.4 mA of load | within 2.88 mV (ff, 125 °C) | within 5 mV | `supply` bench, every corner at -40 and 125 °C |
| Regulator dropout at ss | 39.2 mV | under 45 mV | `supply` bench |
| Bias settling after power-up | 0.229 us at most | within 1 us | `supply` bench |
| Injection beta at the null, 280 MHz (strength 0) | 0.264 to 0.300 | 0.29 to 0.33 | `injector` bench, single injections against a control run, every corner at -40 and 125 °C (no figure at ss, -40 °C) |
| Injection beta at the null, 200 MHz (strength 1) | 0.283 to 0.369 | 0.29 to 0.33 | `injector` bench (no figure at ss, -40 °C and ff, 125 °C) |
| Detector zero less the injector's null | -2.93 to 2.11 ps wherever the injector has a null (tt and ff in both settings, ss in band 00); 72.5 to 116.7 ps at ss in the band 11 setting, where the ring runs at 157 to 166 MHz and the injector has no null | within 3 ps | `detector_path` bench, real injector and supply chain, both divider states |
| Detector sign errors, 20 ps either side | 0 at every corner and both temperatures | 0 | `detector` bench |
| Injection bandwidth | 10.9 to 14.6 MHz (tt), 9.36 to 14.96 MHz (ss), 10.3 to 15.3 MHz (ff) | 10 to 20 MHz | `model` bench, model fitted at each corner from that corner's block runs |
| Tracking bandwidth | 0.26 MHz (tt), 0.16 MHz (ss), 0.35 MHz (ff) | under 2 MHz | `model` bench |
| Lock from reset, mode check included | 12.3 us (tt), 11.1 us (ss), 10.7 us (ff) at most | at most 20 us | `model` bench: `clkmul_ctrl` in Verilator on the behavioural core set from the corner's block runs, held detector decisions, strength 0 and gain 1 |
| Transistor loop at tt, 280 MHz x14, ten cycles | locked, 14 output edges in every cycle, phase error settling near -2.8 ps after the step | locked | `loop` bench, transistors |
| Transistor loop at ss | 14 output edges in every cycle, every decision right, error settling near 2 ps, but 26.4 ps in the first cycle of the lock window against 25 | locked | `loop` bench, transistors |
| Transistor loop at ff | 14 output edges in every cycle, error walking late from 20 to 81 ps (ring below its preset) | locked | `loop` bench, transistors |
| Reference spur | -31.9 dBc at tt, -31.4 dBc at ss, -20.5 dBc at ff (not locked) | at most -30 | `loop` bench, transistors |
| Power in lock at 3.92 GHz, tt | 0.43 mW | at most 8 | `loop` bench, transistors |
| Recovery constant after the step | 41.7 ns on transistors against 11.1 ns in the model at tt (275 %, read from a 3 ps excursion), 11.04 against 10.36 ns at ss (6.6 %), 13.8 against 10.3 ns at ff (34.5 %, not locked) | within 20 % | `loop` bench |
| Logic bench, 80 cases on a behavioural core | 0 of 675 checks failed, `lor` at most 7.0 reference periods after the last edge once the first mode check has passed (25 to 30 before it, from `pclk`), `locked` never high before the release or between a reference gap and a fresh lock | 0 failures, `lor` within 8 periods | `logic` bench (Verilator) |
| Outputs unknown after reset | 0 | 0 | `logic` bench, Icarus reset test |
| Largest sigma-delta tone below 25 MHz, fraction near 1/32, 400 MHz `sd_clk` | 52.4 dB under one ladder step | | sigma-delta tone test (behavioural) |

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the project's machines (`signoff help` describes it). CI runs `signoff run signoff/eggwin.toml` whole. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list `signoff/pending`, which CI prints and which gives the reason and the best figure of each.

## Use

On a fresh machine of this kind (ngspice 45, OpenVAF, Verilator 5, the ASAP7 kit under `$PDK_ROOT` and `signoff`), two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | runs the `model` bench at the typical corner (block runs on transistors, then lock from reset of `clkmul_ctrl` in Verilator) in a few minutes, and draws the slowest lock from reset in `doc/plots/lock_transient.png` and the tuning points in `doc/plots/ring_tuning.png` |
| `make loop` | runs the `loop` bench at the typical corner, ten reference cycles of the whole transistor core, and draws them in `doc/plots/loop_transient.png` |
| `make test` | runs the Python tests, the logic testbench and `signoff run` on every configuration in `signoff/` |
| `make logic-bench` | runs the self-checking logic bench and the Icarus reset test, which `signoff` runs as bench `logic` |

Three longer runs repeat the transistor part of a typical `loop` bench run from the preset that it left, outside CI, about an hour of CPU each: `make loop-states` from both divider start states, `make loop-offset` with the preset 0.1 % fast, and `make loop-tight` at `chgtol=1e-18`, which fails if any cycle's phase error moves by more than 0.5 ps.

`.ci/run` installs the Debian and Python packages that the project uses and calls `make test`. The clean-clone run behind the results above (empty HOME, `CI=true`, eight cores) ran on a host about seven times slower than the one before it: the `mux` and `detector_path` benches, which did not change, took 7.0 and 7.1 times their CPU of that earlier run, where the whole `.ci/run` had taken 25.7 minutes and 144 core-minutes. This run ended SIGNOFF OPEN after 109 minutes and 695 core-minutes of user time. The `injector` bench started only after 63 minutes, behind every bench whose rows came before its own, and its command limit of 45 minutes stopped it at five of its six pairs. Its rows now come first in the configuration. The benches' CPU, from their logs in the sign-off run's folders, with the earlier run's figure in brackets:

| Bench | CPU minutes | Note |
|---|---|---|
| `injector` | 29.8 at tt, -40 °C, where the 280 MHz end stopped with too few points on one side of the null; the other five pairs were stopped at the bench's 45-minute limit, tt, 125 °C and ss, 125 °C after their 280 MHz ends [10.3 to 14.6 a pair] | 13 single injections against a control run at each reference end; chgtol 1e-16 at tt only; over the 4 a pair planned |
| `loop` | 52.6 (tt), 43.5 (ss), 65.8 (ff) [7.5, 6.7, 8.5] | ten transistor cycles 26.1, 20.1 and 32.8 of them |
| `model` | 50.8 (tt), 40.6 (ss), 64.1 (ff) [7.7, 1.2, 5.5] | now runs to its end at ss and ff |
| `ring` | 50.2 for six corner and temperature pairs [16.9] | each point stops at its fourth fall of n0, about 0.42 of the earlier bench at the same host speed |
| `detector_path` | 103.5 for six pairs [14.6] | |
| `supply` | 36.7 for seven runs [9.3] | |
| `detector` | 29.6 for six pairs [5.7] | |
| `mux` | 9.1 for six pairs [1.3] | ideal `vreg` |
| `logic` and its fault | about 2 | |

The `injector` bench sets the length, since each pair is one command that runs its control and injection runs of 50 to 70 ns at a 3 ps largest step. `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges, outside CI, in about 1.9 CPU hours; it was last run before the phase-interpolating injector and the new supply chain. The datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst`, and the design failures are noted under `doc/failures/`.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one block a file, leaf blocks and the levels `ring35`, `combiner_x5`, `combiner_x7`, `prescaler`, `tap_sampler` and `clkmul_core` |
| `benches/` | ngspice benches of the blocks, and the logic wrapper for co-simulation |
| `rtl/` | control logic, one module a file |
| `model/` | the behavioural loop model, the block measurements that fit it, and the waveform measurements |
| `signoff/` | the sign-off configuration, the locked specification limits and the pending list |
| `doc/` | datasheet, design review, design failure notes and plots |
| `tests/` | Python tests, the logic testbench, and test inputs written here (`tests/cases/`) |
