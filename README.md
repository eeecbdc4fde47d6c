# Eggwin

Eggwin is an injection-locked clock multiplier for the general clock generator of an ASAP7 system on chip. It multiplies a 200 to 280 MHz reference by 10 or 14 (2.0 to 3.92 GHz) at 0.7 V ±5 % from -40 to 125 °C. A 35-stage inverter ring runs at twice the reference on a regulated supply, and time-windowed phase combiners merge its taps into five or seven edges a ring cycle. On every second ring cycle the stage that drives ring node n0 takes about a third of its drive from the reference edge, which moves n0 toward the reference by that share of the error, and a frequency-tracking loop (bang-bang detector, integrator, sigma-delta and resistor-ladder DAC) keeps the free-running ring centred so the correction stays small. The design is pre-layout, in hand-written SPICE on the kit's predictive models, with SystemVerilog control logic.

```
ref_in ─ ref_receiver ─┬─ injector ──────────────┬─ edge, sel0..sel2 (injection branch of the stage driving n0)
                       │                         └─ edge ─ strobe replica ─ bbpd ◄─ tspc_div2 ◄─ level_shift ◄─ a0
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

Every figure below comes from a schematic simulation (ASAP7 predictive models, estimated wire loads, no layout) and names its bench. The figures of the `loop`, `model`, `ring` and `mux` benches are those of one whole `signoff run` on a clean clone (SIGNOFF OPEN, 4,596 s for the whole `.ci/run` on eight cores shared with runs outside CI). The transistor loop locks at the typical corner in the two-run form of the specification: the model settles from the corner's block measurements, and ten reference cycles of the whole transistor core at 280 MHz x14 start from the preset with a phase error and a reference phase step. At ss and ff the loop and model benches stop before their runs, and those rows stay pending. A resized ring with junction geometry on every device and a resized supply chain met every ring row at every corner and both temperatures, but the transistor loop at tt lost lock with it, so this build keeps the ring, supply chain and model of the last lock, and the pending list carries the attempt with its figures.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Ring range at tt, 25 °C (band 11 at code 0, band 00 at code 127) | 275 to 850 MHz | below 400, above 560 | `ring` bench on bias, ladder and regulator |
| Lowest ring frequency at ff | 416.5 MHz (-40 °C), 445.5 MHz (125 °C) | at most 400 | `ring` bench, fails |
| Highest ring frequency at ss, 125 °C | 569 MHz | at least 560 | `ring` bench |
| Least band overlap | 39.5 % (ff, 125 °C) | at least 5 % | `ring` bench, every corner at -40 and 125 °C |
| Shortest mux phase across x5 to x7 and back | 43.8 % (ff, -40 °C) | at least 40 % | `mux` bench, every corner at -40 and 125 °C |
| x7 output at a 566.7 MHz ring, tt | 3.967 GHz, 47.2 % duty | | `combiner` bench |
| Divider and prescaler at 4.5 GHz | divide at tt, ss and ff | | `divider` bench |
| Injection beta at the null, tt, -40 and 125 °C | 0.309 and 0.303 at 280 MHz (strength 0), 0.298 at 200 MHz (strength 1) | 0.29 to 0.33 | `injector` bench |
| Injection beta at 200 and 280 MHz, strength 0, tt | 0.293 and 0.285, null 243.6 and 185.0 ps after the reference, early over late slope 1.00 and 1.34 | 0.268 to 0.357 | `model` bench block measurement, each injection run against its control run |
| Injection bandwidth, tt | 11.1 to 15.1 MHz | 10 to 20 MHz | `model` bench (model fitted at tt) |
| Tracking bandwidth, tt | 0.26 MHz | under 2 MHz | `model` bench (model fitted at tt) |
| Lock from reset, mode check included, tt | 10.2 us at 200 MHz, 7.9 us at 280 MHz, the same in x10 and x14 | at most 20 us | `model` bench: `clkmul_ctrl` in Verilator on the behavioural core set from the tt block runs, injection strength 0 and gain 1 |
| Start-up of bias, ladder and regulator, tt | `vready` 107 ns after a 100 ns supply ramp, `vreg` within 2 mV of 0.511 V from 379 ns | | `model` bench start-up run, transistors |
| Model preset at tt | band 01, code 2142, 0.015 % from 560 MHz | within 0.02 % | `model` bench (model fitted at tt, default step control) |
| vreg over the ladder codes, tt | 0.405 to 0.624 V, 1.71 to 1.81 mV a step | | `supply` bench |
| Ladder filter pole, tt | 3.04 MHz | 2 to 5 MHz | `model` bench block measurement |
| Behavioural loop at 280 MHz x14 with placeholder parameters | locks from -1 % and a 0.2-cycle phase error | | model, placeholder parameters |
| Transistor loop at tt, 280 MHz x14, ten cycles | locked: 14 output edges in every cycle, phase error 35.4 ps falling to 14.2 ps, then after a 20 ps step -6.2 ps settling near -3.0 ps, every renewed decision outside the dead band and every integrator step of the right sign | locked | `loop` bench, transistors |
| Reference spur at tt | -31.9 dBc | at most -30 | `loop` bench, transistors |
| Power in lock at 3.92 GHz, tt | 0.42 mW | at most 8 | `loop` bench, transistors |
| Preset for the transistor loop, tt | band 01, code 2151, 560.026 MHz | within 0.02 % | `loop` bench ring runs at the loop's step control |
| Injection beta and null at 280 MHz, tt | 0.275, null 184.3 ps after the reference, early and late slopes 0.351 and 0.222 | | `loop` bench injection run against its control run |
| Recovery constant after the step, tt | 59.9 ns on transistors against 10.64 ns in the model (463 %), read from a 3 ps excursion | within 20 % | `loop` bench, open |
| Transistor loop CPU at tt | 3.6 minutes for the ten cycles, 8.4 for the whole bench, on a machine shared with other runs | 20 a corner planned | `loop` bench |
| Logic bench, 37 cases on a behavioural core | 0 failed checks, lock from reset in 7.7 to 13.8 us, `lor` 5.5 to 7.0 reference periods after the last edge | 0 failures, `lor` within 8 periods | `logic` bench (Verilator) |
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

`.ci/run` installs the Debian and Python packages that the project uses and calls `make test`. The whole `.ci/run` took 77 minutes on eight cores in the clean-clone run above, over the 30 minutes aimed at, while `make crossings` and a monitor bench attempt shared the machine for its first hour. By their run folders, the benches took: `loop` 56 minutes at tt (46.6 CPU minutes of it the ten transistor cycles), 11 at ss and 2 at ff, where it stops early; `model` 39 at tt, 37 at ss and 1 at ff; `ring` 11 to 14 at each of its six corner and temperature pairs; `mux` 3 to 4 at each; `logic` 2; the logic fault 99 s. The `loop` bench at tt sets the length, and it starts only once the ring runs have freed their places. Since that run both command benches measure the blocks at the loop's own step control (5 ps steps, `chgtol=1e-17`), so the model's tuning and the loop's preset agree with the transistor run. The `model` bench takes three short ring runs a band, one ring run and one injection run at each reference end, and the `loop` bench picks its band from the two middle bands (an end band only where the target lies beyond them) and aims its code at 560 MHz from there. Each injection run converges on the null from both sides in blocks of five and six injections. At tt on a shared host, the `loop` bench took 8.6 CPU minutes against 11.7 for the bench before these changes in the same hour. Its preset ring runs took 0.9 against 1.7 and its injection run 1.1 against 1.8, while the ten transistor cycles, whose deck only gained a `save` of the vectors that are read, took 5.3 against 6.6 as the host's load moved. The `model` bench took 5.6 against 4.2 in a quieter hour, which is about the same work since its unchanged runs took 1.4 times as long. The same decks ran 7 to 18 times slower during the clean-clone run, so at that speed the `loop` bench still needs about 60 and the `model` bench about 75 core-minutes a corner, well over the budget for the CPU of one CI run in the Budgets section of the Eggwin architecture. `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges, outside CI, in about 1.9 CPU hours. The datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst`, and the design failures are noted under `doc/failures/`.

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
