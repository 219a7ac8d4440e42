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

Figures from a CI run of `signoff run signoff/rannoch.toml` on a clean clone at commit e3b3009
("CI run 3", 2026-12-21; CI run 4 at 5c4ea68 gave every figure the same, in 35.7 minutes on the
otherwise idle 8-core machine; both recorded in `runs/ci-times.txt`; each bench's own part times in
`runs/*-times.txt`). "Schematic": every block's SPICE with junction areas and estimated wire loads
(no layout is drawn on this kit); "model": the C++ loop model around the Verilated logic, on block
parameters measured on transistors in the same run. Seeds: ten fixed mismatch seeds a corner, the
worst printed (duty: the range over the seeds).

| row | limit | tt | ss | ff | from | run | state |
|---|---|---|---|---|---|---|---|
| range_low | ≤ 3.0 GHz | 2.11 | 2.61 | 1.63 | schematic | osc bench | met |
| range_high | ≥ 4.8 GHz | 5.77 | 5.26 | 6.49 | schematic | osc bench | met |
| band_overlap | ≥ 10 % | 63.3 | 47.0 | 64.5 | schematic | osc bench | met |
| pfd_range | ≥ 3313.33 ps | 3313.6 | 3313.6 | 11.9 | schematic | pfdcp bench | pending at ff: the judged +12 ps point right after the fb-leading sweep takes −0.09 fC, through the pump's servo during the sweep (`docs/notes/pfd-ff-pump-windup.md`) |
| pfd_dead_zone | ≤ 2 ps | 0 | 0 | 0.86 | schematic | pfdcp bench | met |
| static_phase_error | ≤ 20 ps (seeds) | 7.37 | 5.88 | 7.80 | schematic | spe bench | met |
| reference_spur (stretch) | ≤ −35 dBc | −85.4 | −89.3 | −77.5 | schematic | spe bench | met |
| duty_trimmed | 48–52 % (seeds) | 49.81–50.41 | 49.67–50.99 | 49.39–51.56 | schematic | dcc bench | met |
| duty_untrimmed (printed) | — | 48.6–57.7 | 53.2–62.0 | 41.7–59.0 | schematic | dcc bench | printed |
| bandwidth_low | ≥ 4 MHz | 9.31 | 5.81 | 10.15 | model | model bench | met |
| bandwidth_high | ≤ 16 MHz | 9.42 | 7.74 | 10.90 | model | model bench | met |
| phase_margin | ≥ 50° | 59.9 | 59.5 | 58.2 | model | model bench | met |
| lock_time | ≤ 2 µs | 0.95 | 1.33 | 0.98 | model | model bench | met |
| relock_time | ≤ 1.5 µs | 0.71 | 1.40 | 0.92 | model | model bench | met |
| random_jitter | ≤ 5 ps | — | — | — | — | not built | pending: later work (`.noise` and the impulse sensitivity function) |
| lock_typical | ≤ 20 ps | 1.88 | | | schematic | loop bench, settling run | met |
| lock | ≤ 20 ps | 1.88 | 0.84 | 6.06 | schematic | loop bench, settling run | met |
| power | ≤ 12 mW | 2.97 | | | schematic | loop bench, ten cycles of the whole deck | met |
| model_agreement | ≤ 20 % | 5.9 | 7.2 | 272 | model against schematic | loop bench | pending at ff: the PFD lost fb's edge near +43 ps in the bench's PFD run (`docs/notes/loop-ff-pfd-lost-edge.md`; a latch that mends it stopped the solver at ff: `docs/notes/pfd-ff-lost-edge.md`) |
| logic_bench | 0 | 0 | | | model and logic | logic bench (every case at tt, ss and ff parameters) | met (`docs/logic.md`: the five earlier misses and what each checks now) |
| logic_reset | 0 | 0 | | | RTL in Icarus | logic bench | met |
| flow_routed, flow_setup, flow_hold | 0, ≥ 0 ns, ≥ 0 ns | — | | | — | not built | pending |

Faults planted by signoff in a copy: band search stepping the wrong way (must fail logic_bench), pump
mirror of the wrong ratio (must fail bandwidth_low: 3.0 MHz at tt in a design-time run,
`runs/model-fault-pump-mirror.txt`), edge-detector window too wide (must fail pfd_range: sign range
11.9 ps at tt in a design-time run, `runs/pfdcp-times.txt`). In CI run 3: band-search caught
(logic_bench 15 failures), pump_mirror caught (bandwidth_low 2.10–3.49 MHz over the corners);
pfd_window fails pfd_range at every corner (sign range 12.0 / 0 / 0 ps, 58–59 of 80 judged errors of the wrong sign) but stays open, since pfd_range fails without it at ff. Details in `runs/ci-times.txt`.

The main job, at tt: `make lock-tt` prints the model's cold start with the logic (model: lock 0.95 µs,
worst of the ratios and of 16 starting phases, the model bench in CI run 3) and runs the two-run loop
(schematic, the loop bench in CI run 3: settling run from 100 ps of reference offset, 1.88 ps over its
last ten cycles; beside it, ten cycles of the whole transistor deck started in lock from the preset:
one fb edge a reference edge, a correction of the right sign, 2.97 mW). The lock transient, settling
run (schematic) against the model on the same start, from the loop bench's run at tt named in
`runs/loop-tt-phase-error.txt` (`docs/plots/lock-transient.gp` makes the plot):

![lock transient at tt](docs/plots/lock-transient.png)

What was not run: the layout (none is drawn on this kit), the random-jitter estimate, the logic's
flow, doubled wire loads (`make wires`) and the crossings of the ranges (`make crossings`); the whole
transistor loop from preset (`make loop-tt`) was not run since the filter's change. `make long`
(model, 10⁶ reference cycles with seeded noise) passes at tt, ss and ff on the committed parameter
files: worst error 19.3 / −16.6 / −17.4 ps, each at cycle 0 after lock, 12 s a corner
(`runs/long-*.txt`).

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
                     # (seconds), then the two-run transistor loop (bench loop: about 11-13
                     # minutes, its runs side by side)
    make test        # what CI runs (.ci/run): build, unit tests, signoff run, open items
    make long        # the model for 10^6 reference cycles with seeded noise at each corner (runs/long-*.txt)
    make params      # tests/cases/params-*.txt from the model bench's runs in this tree
    make settle-ss   # the vco's filtered bias after byp falls, 14 us on transistors at ss (about 3 h)
    make loop-tt     # the whole closed loop on transistors from preset at tt (bench loopfull, about 1-1.5 h)
    make large-starts  # the model against the settling run from fb 1.6 ns behind and 1.2 ns ahead at
                     # tt, ss and ff (six runs of about 10 minutes; runs/loop-large-start-runs.txt)
    make lib         # librannoch_model.a and its headers in build/include, for a program of one's own

`make` builds the measurement library (`meas/`), the model (`model/`), the Verilated logic, the bench
driver `build/bin/rbench` (`tools/rbench/`), the junction-rule tool `build/bin/jrule` and the unit
tests. A bench runs up to `RANNOCH_JOBS` ngspice processes at once (3 unless set; one thread each), and
prints its own wall time and core-seconds (`rbench_wall_s`, `rbench_core_s`).
Design-time decks of each block are in `benches/*_dev.sp`, run with `build/bin/rbench dev DECK
CORNER RUNDIR CELL...`; design failures and their fixes are in `docs/notes/`, the review findings and
their state in `docs/design-review.md`.

## Open items

Everything not met or not built is listed, with its reason, in `signoff/pending`.
