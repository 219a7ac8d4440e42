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

Figures from CI run 8: `.ci/run` (`signoff run signoff/rannoch.toml`) on a clean clone at commit
525bddd, 2026-12-21, on the 8-core machine (`runs/ci-times.txt`; each bench's wall time and
core-seconds a corner there and in `runs/*-times.txt`). "Schematic": every block's SPICE with
junction areas and estimated wire loads (no layout is drawn on this kit); "model": the C++ loop
model around the Verilated logic, on block parameters measured on transistors in the same run.
Seeds: ten fixed mismatch seeds a corner, the worst printed (duty: the range over the seeds).

| row | limit | tt | ss | ff | from | run | state |
|---|---|---|---|---|---|---|---|
| range_low | ≤ 3.0 GHz | 2.11 | 2.61 | 1.63 | schematic | osc bench | met |
| range_high | ≥ 4.8 GHz | 5.77 | 5.26 | 6.49 | schematic | osc bench | met |
| band_overlap | ≥ 10 % | 63.3 | 47.0 | 64.5 | schematic | osc bench | met |
| pfd_range | ≥ 3313.33 ps | 3313.6 | 3313.6 | 3313.8 | schematic | pfdcp bench | met |
| pfd_dead_zone | ≤ 2 ps | 0 | 0 | 0.45 | schematic | pfdcp bench | met |
| static_phase_error | ≤ 20 ps (seeds) | 6.05 | 5.69 | 9.26 | schematic | spe bench | met |
| reference_spur (stretch) | ≤ −35 dBc | −81.4 | −84.8 | −76.5 | schematic | spe bench | met |
| duty_trimmed | 48–52 % (seeds) | 49.81–50.41 | 49.67–50.99 | 49.39–51.56 | schematic | dcc bench | met |
| duty_untrimmed (printed) | — | 48.6–57.7 | 53.2–62.0 | 41.7–59.0 | schematic | dcc bench | printed |
| bandwidth_low | ≥ 4 MHz | 9.10 | 6.27 | 10.02 | model | model bench | met |
| bandwidth_high | ≤ 16 MHz | 9.56 | 7.54 | 10.78 | model | model bench | met |
| phase_margin | ≥ 50° | 59.9 | 60.0 | 58.1 | model | model bench | met |
| lock_time | ≤ 2 µs | 1.22 | 1.32 | 1.19 | model | model bench | met |
| relock_time | ≤ 1.5 µs | 0.71 | 0.80 | 0.67 | model | model bench | met |
| random_jitter | ≤ 5 ps | — | — | — | — | not built | pending: later work (`.noise` and the impulse sensitivity function) |
| lock_typical | ≤ 20 ps | 2.26 | | | schematic | loop bench, settling run | met |
| lock | ≤ 20 ps | 2.26 | 0.50 | 4.23 | schematic | loop bench, settling run | met |
| power | ≤ 12 mW | 2.98 | | | schematic | loop bench, ten cycles of the whole deck | met |
| model_agreement | ≤ 20 % | 6.5 | 6.4 | 9.1 | model against schematic | loop bench | met |
| logic_bench | 0 | 0 | | | model and logic | logic bench (every case at tt, ss and ff parameters) | met |
| logic_reset | 0 | 0 | | | RTL in Icarus | logic bench | met |
| flow_routed, flow_setup, flow_hold | 0, ≥ 0 ns, ≥ 0 ns | — | | | — | not built | pending |

Faults planted by signoff in a copy, each caught in CI run 8: band search stepping the wrong way
(logic_bench 3 failures), pump mirror of the wrong ratio (bandwidth_low 2.99 / 2.22 / 3.43 MHz at
tt / ss / ff), edge-detector window too wide (pfd_range 0 / 11.99 / 0 ps at tt / ss / ff).

**The corners' repairs** (review T1–T7 in `docs/design-review.md`, each with its runs):
- The PFD's certain action (T1): each half clears both outputs after its own set window when the
  other edge is the older one and has set, so a lagging edge ends in a set (then the reset pulse) or
  in a clear, whatever its own decision node did. The set/kill boundary, bisected to 0.031 ps with
  0.1 ps steps across it at tt, ss and ff, both signs, nominal devices and three seeds, lost no edge
  (`runs/pfd-boundary.txt`, schematic): fb lagging / leading +55.6 / −60.4 ps at tt, +75.9 / −79.5
  at ss, +41.9 / −47.9 at ff (seeds +29.9 … +77.9 and −35.1 … −83.2). The pfdcp bench holds points on
  both sides of each boundary and prints the transfer's largest error outside the dead zone
  (`transfer_err_max_ps` 13.2 / 24.4 (at +3308.8 ps, near T) / 15.7 ps in CI run 8); the loop bench's ten cycles of
  the whole deck start beyond the boundary (+60 / +82 / +50 ps) and walk through it with the right
  count and sign.
- The pump (T2): the servo compares the dump node with park, the follower's copy of vctrl, with the
  sensor capacitor hung between them, so a one-sided stretch winds nothing; over 30 one-sided cycles
  of each sign with vctrl moving the current stays within 1.9 / 4.3 / 1.8 % (code 6) and 3.8 / 7.0 /
  2.1 % (code 15) of its short-pulse value at tt / ss / ff (`runs/cp-onesided.txt`, schematic); at rest
  in pfdcp i_up / i_dn 14.48 / 14.50, 17.95 / 18.15, 13.10 / 13.35 µA (CI run 8). The held reference
  was built and judged: it still wound 82 % (`docs/notes/cp-servo-windup.md`).
- Relock by prediction (T3): the search measures the band bank's law at its corner (d0 from two
  counts) and a ratio change predicts its band from it: no fallback to the search in any of the
  twelve changes at any corner, relock 0.54–0.81 µs (model, `runs/logic-relock.txt`).
- Reference loss (T4): the pump stops 14–19 ns (the 4th or 5th fb edge) after a missing reference
  edge; vctrl is 24–32 mV off at the reference's return (model, `runs/logic-relock.txt`).
- Step control (T6): every deck with the PFD or pump on transistors takes at most 10 ps; each stop
  has a note with its node and cause; the model against the settling run (schematic) from fb 1.6 ns
  behind and 1.2 ns ahead, design-time: 2.2 / 5.8 % (tt), 1.5 / 3.6 % (ss), 3.1 / 9.0 % (ff, at 5 ps: at 10 ps both stopped
  in lockwin) (`runs/loop-large-start.txt`, `make large-starts`).
- CI on two cores (T7): CI run 6, pinned to two cores, took about 106.5 minutes and failed two
  benches early; a whole run would take about 120, over the 100 aimed at (pending `ci-time`).

The main job, at tt: `make lock-tt` prints the model's cold start with the logic (model: lock 1.22 µs,
worst of the ratios and of 16 starting phases, the model bench in CI run 8) and runs the two-run loop
(schematic, the loop bench in CI run 8: settling run from 100 ps of reference offset, 2.26 ps over
its last ten cycles; beside it, ten cycles of the whole transistor deck started in lock from the
preset 60 ps beyond the PFD's boundary: one fb edge a reference edge, a correction of the right sign,
2.98 mW). The lock transient below, settling run (schematic) against the model on the same start,
is from an earlier loop bench run at tt, named in `runs/loop-tt-phase-error.txt`, before the
repairs above (`docs/plots/lock-transient.gp` makes the plot):

![lock transient at tt](docs/plots/lock-transient.png)

The oscillator's tuning curves at tt (osc bench, schematic, byp high; run named in
`docs/plots/tuning-curves-tt.txt`, `docs/plots/tuning-curves.gp` makes the plot):

![tuning curves at tt](docs/plots/tuning-curves.png)

A band picked at one temperature-and-supply extreme does not hold at the other (review C2, bench
`drift`, `make band-drift`, schematic): vctrl leaves the control window in every case at tt, ss
and ff (`docs/notes/vco-band-drift.md`, pending `case-band-drift`).

What was not run: the layout (none is drawn on this kit), the random-jitter estimate, the logic's
flow, doubled wire loads (`make wires`) and the crossings of the ranges (`make crossings`); the whole
transistor loop from preset (`make loop-tt`) was not run since the filter's change; `make params`
was not run again since the repairs (the committed parameter files are from commit c9897ed: pending
`params-files`), so `make long` (model, 10⁶ reference cycles with seeded noise), run with the
logic's repairs at commit 0e27bc4 on those files, passes at tt, ss and ff (`runs/logic-relock.txt`,
part 4) but has not seen the repaired PFD's and pump's parameters; the lock-transient plot was not
redrawn.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`); the
project writes no checks of its own for what it judges. `signoff run signoff/rannoch.toml` ends with one
line: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending` (printed by CI); SIGNOFF FAIL or ERROR fails CI. The specification's limits are in
`signoff/rannoch.limits.toml`, an equal copy of the locked file, never eased.

## Use

Needs g++, make, ngspice 45 with the kit under `$PDK_ROOT` (ASAP7's BSIM-CMG OSDI), OpenVAF, Verilator,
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
    make band-drift  # the band picked at one temperature-and-supply extreme, vctrl at the opposite, at
                     # tt, ss and ff (bench drift, about 19 minutes a corner; runs/band-drift.txt)
    make tuning-tables plots  # docs/plots/: the osc bench's tuning table at tt, then the plots (gnuplot)
    make lib         # librannoch_model.a and its headers in build/include, for a program of one's own

`make` builds the measurement library (`meas/`), the model (`model/`), the Verilated logic, the bench
driver `build/bin/rbench` (`tools/rbench/`), the junction-rule tool `build/bin/jrule` and the unit
tests. A bench runs up to `RANNOCH_JOBS` ngspice processes at once (unless set, half the cores, 1 to 3; one thread each), and
prints its own wall time and core-seconds (`rbench_wall_s`, `rbench_core_s`).
Design-time decks of each block are in `benches/*_dev.sp`, run with `build/bin/rbench dev DECK
CORNER RUNDIR CELL...`; design failures and their fixes are in `docs/notes/`, the review findings and
their state in `docs/design-review.md`.

## Open items

Everything not met or not built is listed, with its reason, in `signoff/pending`.
