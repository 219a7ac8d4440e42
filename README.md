# rannoch-clock

rannoch-clock is a 3.0–4.8 GHz integer-N clock generator (charge-pump PLL) for a system-on-chip,
pre-layout on the ASAP7 predictive FinFET kit, 0.7 V ± 5 %, −40…125 °C. A 300 MHz reference drives an
edge-detector phase-frequency detector that resets only inside its dead zone, so it keeps the full
±2π range with no blind zone (M. Divya and K. Sundaram, "A Novel Blind Zone Free, Low Power Phase
Frequency Detector for Fast Locking of Charge Pump Phase Locked Loops", Section 2). The feedback
divides by N = 10, 12, 14 or 16 for 3.0, 3.6, 4.2 or 4.8 GHz. Every analog block is a hand-written
SPICE subcircuit on the kit's BSIM-CMG models, simulated in ngspice; the logic (`rtl/`, SystemVerilog,
top `rannoch_ctrl`: sequencer, band search, lock and loss of lock, reference watchdog, duty trim,
registers; `docs/logic.md`) runs at the reference rate; an event-driven C++ loop model (`model/`,
`librannoch_model.a`) runs around the Verilated logic on block parameters measured on transistors.

```
 refclk_in ─50Ω─►[refbuf]──ref──►┌────┐ up ►┌────┐       ┌─────┐ vctrl ┌─────────────┐ ckp,ckn ┌────────┐
                     │           │pfd │ dn ►│ cp │──────►│ lpf │───┬──►│ vco 4-stage │────────►│ outbuf │─► clk_out
                     │           └────┘     └────┘ icp  └─────┘   │   │ + band bank │         │ +trim  │   20 fF
                     │  fb ▲       │up,dn     ▲ [3:0]      ▲ preset [vwin]└──────┬──────┘         └───┬────┘
                     │     │    [lockwin]     │            │ vmid   │ lo,hi     │ band[3:0]     [dutydet]◄┘
                     │  [fbdiv ÷5..8]◄─[div2 ÷2]◄───────────────────────────────┘                  │ dec
                     │     │ sel[1:0]    │ wide             │                                     │
                     └──►[ rannoch_ctrl (SystemVerilog, rtl/)         ]◄───────────────────────────┘
          [bias] ─► ibias to cp and vco (one branch), dutydet;  vmid (buffered), vlo, vhi
```

Blocks, one subcircuit a file in `spice/` (ports and conventions in `spice/README.md`): `refbuf`,
`pfd`, `cp`, `lpf`, `vco`, `div2`, `fbdiv`, `bias`, `outbuf`, `dutydet`, `lockwin`, `vwin`; `spice/pll.sp`
is the top level.

## Results

Figures from the loop bench (`tools/rbench/bench_loop.cpp`, `benches/loop.sp`) in a CI run of
`signoff run signoff/rannoch.toml` on a clean clone (recorded in `runs/loop-ci.txt`). All come from
the **schematic** (every block's SPICE with estimated wire loads; no layout is drawn on this kit);
nothing here comes from the model, which is not built yet.

| row | figure | limit | corner | from | run | state |
|---|---|---|---|---|---|---|
| lock_typical | 8.97 ps (largest phase error, last 10 of 35 reference cycles) | ≤ 20 ps | tt | schematic | loop bench, CI run | met |
| power | 2.20 mW (analog blocks; the logic is not built) | ≤ 12 mW | tt | schematic | loop bench, CI run | met |
| lock | tt 8.97 ps; ss 75.0 ps (not settled in 35 cycles); ff no figure (the start probe's operating point failed) | ≤ 20 ps | every corner | schematic | loop bench, CI run | pending |
| model_agreement | — | ≤ 20 % | every corner | — | model not built | pending |
| range_low, range_high, band_overlap | — | ≤ 3.0 GHz, ≥ 4.8 GHz, ≥ 10 % | every corner | — | osc bench not built | pending |
| pfd_range, pfd_dead_zone | — | ≥ 3313.33 ps, ≤ 2 ps | every corner | — | pfdcp bench not built | pending |
| static_phase_error | — (tt, no seeds: −8.5 ps in the loop run) | ≤ 20 ps | every corner, seeds | — | spe bench not built | pending |
| duty_trimmed | — | 48–52 % | every corner, seeds | — | dcc bench not built | pending |
| bandwidth_low/high, phase_margin, lock_time, relock_time, random_jitter | — | 4–16 MHz, ≥ 50°, ≤ 2 µs, ≤ 1.5 µs, ≤ 5 ps | every corner | — | model not built | pending |
| logic_bench, logic_reset, flow_routed, flow_setup, flow_hold | — | 0, 0, 0, ≥ 0 ns, ≥ 0 ns | tt | — | logic not built | pending |

The loop at tt (the same CI run): started 100 ps off (fb lagging) with band 6 and the control voltage
the probes found for 4.8 GHz (0.3785 V, 0.05 % off in frequency), it was within 20 ps after 23 ns and
settled to a static error of −8.5 ps, at 4.7999 GHz; Kvco measured 2.68 GHz/V. Wall time at tt:
328 s of open-loop probes and 1699 s for the 117 ns closed run, **34 minutes, over the 30 minutes a
corner** that the specification allows the whole transistor loop: the two-run form (behavioural
oscillator and dividers for the settling, `benches/loop_behav.sp`, and ten cycles on transistors) is
to take its place once the model stands. The lock transient is `docs/plots/lock-transient.png`
(generator `docs/plots/lock-transient.gp`, data `runs/loop-tt-phase-error.txt`).

![lock transient at tt](docs/plots/lock-transient.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`); the
project writes no checks of its own for what it judges. `signoff run signoff/rannoch.toml` ends with one
line: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending` (printed by CI); SIGNOFF FAIL or ERROR fails CI. The specification's limits are in
`signoff/rannoch.limits.toml`, an equal copy of the locked file, never eased.

## Use

Needs g++, make, ngspice 45 with the kit under `$PDK_ROOT` (ASAP7's BSIM-CMG OSDI), Verilator,
Icarus Verilog and `signoff`.

    make lock-tt     # the main job at tt: the loop from cold start in the model with the logic
                     # (seconds), then the two-run transistor loop (bench loop: about 15-25 minutes)
    make test        # what CI runs (.ci/run): build, unit tests, signoff run, open items
    make long        # the model for 10^6 reference cycles with seeded noise at each corner (runs/long-*.txt)
    make params      # tests/cases/params-*.txt from the model bench's runs in this tree
    make settle-ss   # the vco's filtered bias after byp falls, 14 us on transistors at ss (about 3 h)
    make loop-tt     # the whole closed loop on transistors from preset at tt (bench loopfull, about 1-1.5 h)
    make lib         # librannoch_model.a and its headers in build/include, for a program of one's own

`make` builds the measurement library (`meas/`), the model (`model/`), the Verilated logic, the bench
driver `build/bin/rbench` (`tools/rbench/`), the junction-rule tool `build/bin/jrule` and the unit
tests. Design-time decks of each block are in `benches/*_dev.sp`, run with `build/bin/rbench dev DECK
CORNER RUNDIR CELL...`; design failures and their fixes are in `docs/notes/`, the review findings and
their state in `docs/design-review.md`.

## Open items

Everything not met or not built is listed, with its reason, in `signoff/pending`.
