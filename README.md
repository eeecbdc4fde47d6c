# Eggwin

Eggwin is an injection-locked clock multiplier for the general clock generator of an ASAP7 system on chip. It multiplies a 200 to 280 MHz reference by 10 or 14 (2.0 to 3.92 GHz) at 0.7 V ±5 % from -40 to 125 °C. A 35-stage inverter ring runs at twice the reference on a regulated supply, and time-windowed phase combiners merge its taps into five or seven edges a ring cycle. On every second ring cycle a two-sided pulse injector pulls ring node n0 to the reference edge, and a frequency-tracking loop (bang-bang detector, integrator, sigma-delta and resistor-ladder DAC) keeps the free-running ring centred so the correction stays small. The design is pre-layout, in hand-written SPICE on the kit's predictive models, with SystemVerilog control logic.

```
ref_in ─ ref_receiver ─┬─ injector ──────────────┬─ up_n, dn1..dn3 (hold, then pull n0)
                       │                         └─ mark ─ bbpd ◄─ tspc_div2 ◄─ level_shift ◄─ a32
                       └─ ref_clk to logic
 bias ─ dac_ladder ─ regulator ─ vreg ─ ring35 (35 ring_stage, tap_buffer a/b on every node)
                                          ├─ a0 a7 a14 a21 a28 ─ combiner_x5 ─ level_shift ─┐
                                          ├─ b0 b5 .. b30 ─ combiner_x7 ─ level_shift ──────┼─ mode_mux ─ out_buffer ─ clk_out (20 fF)
                                          ├─ b0 b5 .. b30 ─ level_shift ─ taps               └─ prescaler ─ mon_clk
                                          └─ a17 ─ level_shift ─ sd_clk
 clkmul_ctrl (SystemVerilog): tracking integrator, sigma-delta on sd_clk, registers
```

## Results

RESULTS

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the project's machines (`signoff help` describes it). CI runs `signoff run signoff/eggwin.toml` whole. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list `signoff/pending`, which CI prints and which gives the reason and the best figure of each.

## Use

On a fresh machine of this kind (ngspice 45, OpenVAF, Verilator 5, the ASAP7 kit under `$PDK_ROOT` and `signoff`), two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | builds the logic model, runs the transistor loop at the typical corner and draws `doc/plots/lock_transient.png` |
| `make test` | runs the Python tests, the logic testbench and `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Python packages of `requirements.txt` and calls `make test`.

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
