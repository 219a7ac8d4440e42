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

Figures from CI run 12: `.ci/run` (`signoff run signoff/rannoch.toml`) on a clean clone at commit
7e18a21, 2026-12-22, on the 8-core machine, unpinned (`runs/ci-times.txt`, each bench's wall time and
core-seconds a corner there). "Schematic": every block's SPICE with junction areas and estimated wire
loads (no layout is drawn on this kit); "model": the C++ loop model around the Verilated logic, on
block parameters measured on transistors in the same run. Seeds: ten fixed mismatch seeds a corner,
the worst printed (duty: the range over the seeds). The datasheet's first page (`docs/datasheet.md`)
gives the same figures with each row's wording.

| row | limit | tt | ss | ff | from | run | state |
|---|---|---|---|---|---|---|---|
| range_low | ≤ 3.0 GHz | 2.12 | 2.62 | 1.64 | schematic | osc bench | met |
| range_high | ≥ 4.8 GHz | 5.77 | 5.26 | 6.49 | schematic | osc bench | met |
| band_overlap | ≥ 10 % | 64.6 | 47.7 | 66.3 | schematic | osc bench | met |
| pfd_range | ≥ 3313.33 ps | 3313.6 | 3313.6 | 3313.8 | schematic | pfdcp bench | met |
| pfd_dead_zone | ≤ 2 ps | 0 | 0 | 0.45 | schematic | pfdcp bench | met |
| static_phase_error | ≤ 20 ps (seeds) | 6.06 | 5.65 | 9.43 | schematic | spe bench | met |
| reference_spur (stretch) | ≤ −35 dBc | −81.8 | −86.0 | −78.4 | schematic | spe bench | met |
| duty_trimmed | 48–52 % (seeds) | 49.77–50.55 | 49.62–50.95 | — | schematic | dcc bench | pending: at ff seed 8's deck stops in the solver (signoff: not measured, the bench failed at ff) |
| duty_untrimmed (printed) | — | 48.6–57.7 | 53.2–61.7 | — | schematic | dcc bench | printed |
| bandwidth_low | ≥ 4 MHz | 9.08 | 6.67 | 9.17 | model | model bench | met |
| bandwidth_high | ≤ 16 MHz | 9.43 | 7.70 | 10.29 | model | model bench | met |
| phase_margin | ≥ 50° | 59.9 | 60.4 | 57.5 | model | model bench | met |
| lock_time | ≤ 2 µs | 1.22 | 1.32 | 1.20 | model | model bench | met |
| relock_time | ≤ 1.5 µs | 0.71 | 0.81 | 0.66 | model | model bench | met |
| random_jitter | ≤ 5 ps | 2.63 | 2.03 | 3.04 | model (estimate) | model bench | met |
| lock_typical | ≤ 20 ps | 2.13 | | | schematic | loop bench, settling run | met |
| lock | ≤ 20 ps | 2.13 | 0.39 | 4.21 | schematic | loop bench, settling run | met |
| power | ≤ 12 mW | 3.01 | | | schematic | loop bench, ten cycles of the whole deck | met |
| model_agreement | ≤ 20 % | 6.2 | 6.2 | 9.1 | model against schematic | loop bench | met |
| logic_bench | 0 | 0 | | | model and logic | logic bench (every case at tt, ss and ff parameters) | met |
| logic_reset | 0 | 0 | | | RTL in Icarus | logic bench | met |
| flow_routed, flow_setup, flow_hold | 0, ≥ 0 ns, ≥ 0 ns | — | | | — | not built | pending |

Faults planted by signoff in a copy, each caught in CI run 12: band search stepping the wrong way
(logic_bench 3 failures), pump mirror of the wrong ratio (bandwidth_low 2.99 / 2.32 / 3.23 MHz at
tt / ss / ff), edge-detector window too wide (pfd_range 0 / 11.99 / 0 ps at tt / ss / ff). CI run 12
took 51.9 minutes on eight cores (exit 0, SIGNOFF OPEN); pinned to two cores it was not measured to
its end at this commit (below, T7).

**The corners' repairs** (review T1–T7 in `docs/design-review.md`, each with its runs):
- The PFD's certain action (T1): each half clears both outputs after its own set window when the
  other edge is the older one and has set, so a lagging edge ends in a set (then the reset pulse) or
  in a clear, whatever its own decision node did. The set/kill boundary, bisected to 0.031 ps with
  0.1 ps steps across it at tt, ss and ff, both signs, nominal devices and three seeds, lost no edge
  (`runs/pfd-boundary.txt`, schematic): fb lagging / leading +55.6 / −60.4 ps at tt, +75.9 / −79.5
  at ss, +41.9 / −47.9 at ff (seeds +29.9 … +77.9 and −35.1 … −83.2). The pfdcp bench holds points on
  both sides of each boundary and prints the transfer's largest error outside the dead zone
  (`transfer_err_max_ps` 13.2 / 24.4 (at +3308.8 ps, near T) / 15.7 ps in CI run 12); the loop bench's ten cycles of
  the whole deck start beyond the boundary (+60 / +82 / +50 ps) and walk through it with the right
  count and sign.
- The pump (T2): the servo compares the dump node with park, the follower's copy of vctrl, with the
  sensor capacitor hung between them, so a one-sided stretch winds nothing; over 30 one-sided cycles
  of each sign with vctrl moving the current stays within 1.9 / 4.3 / 1.8 % (code 6) and 3.8 / 7.0 /
  2.1 % (code 15) of its short-pulse value at tt / ss / ff (`runs/cp-onesided.txt`, schematic); at rest
  in pfdcp i_up / i_dn 14.48 / 14.50, 17.95 / 18.15, 13.10 / 13.35 µA (CI run 12). The held reference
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
- CI on two cores (T7): one ngspice process a bench on a two-core machine (RANNOCH_JOBS unset =
  half the cores, 1 to 3) and the spe decks' solver stops removed (a 2 ps step window at the PFD
  chains' falling-edge run: no retry at any corner). The two-core time is not measured at this
  commit: pinned to two cores, CI run 9 ran beside six design-time runs and the spe bench at ff ran
  out of its 12 minutes; CI run 10, on the quiet machine, was stopped after 20 minutes, the benches
  taking about 1.6 times the core-seconds they took before the machine's restart (its memory, by a
  fixed test program), which would have made the run about 150 minutes (`runs/ci-times.txt`,
  `docs/notes/ci-two-cores.md`, pending `ci-time`).

The main job, at tt: `make lock-tt` prints the model's cold start with the logic (model: lock 1.22 µs,
worst of the ratios and of 16 starting phases, the model bench in CI run 12) and runs the two-run loop
(schematic, the loop bench in CI run 12: settling run from 100 ps of reference offset, 2.13 ps over
its last ten cycles; beside it, ten cycles of the whole transistor deck started in lock from the
preset 60 ps beyond the PFD's boundary: one fb edge a reference edge, a correction of the right sign,
3.01 mW). The lock transient below, settling run (schematic) against the model on the same start,
is from an earlier loop bench run at tt, named in `runs/loop-tt-phase-error.txt`, before the
repairs above (`docs/plots/lock-transient.gp` makes the plot):

![lock transient at tt](docs/plots/lock-transient.png)

The oscillator's tuning curves at tt (osc bench, schematic, byp high; run named in
`docs/plots/tuning-curves-tt.txt`, `docs/plots/tuning-curves.gp` makes the plot):

![tuning curves at tt](docs/plots/tuning-curves.png)

A band picked at one temperature-and-supply extreme does not hold at the other (review C2, bench
`drift`, `make band-drift`, schematic): vctrl leaves the control window in every case at tt, ss
and ff (`docs/notes/vco-band-drift.md`, pending `case-band-drift`).

**The jitter estimate, the wire loads, the crossings and the drift** (review T5, second review C2):
- Random jitter (row `random_jitter`, model, an estimate): the oscillator's impulse sensitivity
  function from 24 charge kicks in one transient and `.noise` at 32 points of its cycle, the
  filtered bias header's and the V-I mirror's noise currents into the ring supply from `.noise`
  times the ring's measured df/dI, and the pump, loop-filter resistor, reference buffer and
  dividers from `.noise` at their operating points, each through the loop's noise transfer
  (`model/jitter.cpp`), integrated from 10 kHz to 150 MHz at 4.8 GHz. By source at tt / ss / ff (model bench, CI run 12)
  (ps): header 2.05 / 1.50 / 2.53, V-I mirror 1.20 / 0.88 / 1.25, filter resistor 0.89 / 0.68 /
  0.93, ring 0.61 / 0.69 / 0.53, dividers 0.21 / 0.31 / 0.12, pump 0.29 / 0.26 / 0.27, refbuf
  0.04 / 0.05 / 0.03; total 2.63 / 2.03 / 3.04 ps (limit 5). The V-I mirror went from 40:1 to 10:1
  for it (T5, `docs/notes/vco-vi-mirror-noise.md`); the header is still twice its budget (R10's
  thermal noise through C10; a 3× C10 measured on a trial tree, not taken yet: pending
  `vco-header-noise`). The phase noise by source at tt (model; run named in
  `runs/phase-noise-tt.txt`; `docs/plots/phase-noise.gp`):

![phase noise by source at tt](docs/plots/phase-noise.png)

- Doubled wire loads (`make wires`) and the crossings of the ranges (`make crossings`) are built
  (`build/bin/wirestab` tabulates them from signoff's own values.csv); the whole studies did not run
  at this commit (pending `wires`, `crossings`). The osc bench alone ran at the four crossings
  (`runs/crossings-osc.md`, `runs/osc-crossings.txt`): band_overlap at ff, 125 °C, 0.665 V was 9.35 %
  and is 13.4 % since band unit 1 has 19 fins; range_high at ss, −40 °C (4.07 GHz) and range_low
  at ss with R and C low (3.08 GHz) miss (pending `vco-crossing-range-high`, `-low`), the same cause
  as the drift: the ring's current follows the bias unit's T / R law. With doubled loads at tt the
  osc bench's margins moved by under 0.5 % of their limits (`runs/wires-osc-tt.md`). The spe and dcc benches ran
  at the four crossings too (`runs/crossings-spe-dcc.md`): met wherever they gave a figure; at ss,
  −40 °C neither did (no band reaches 4.8 GHz there), nor dcc at ff with R and C high.

What was not run: the layout (none is drawn on this kit); the logic's flow; doubled wire loads and
the crossings for every bench (`make wires`, `make crossings`: built, run for the osc bench only);
CI pinned to two cores to its end at this commit; the whole transistor loop from preset (`make
loop-tt`) since the filter's change; `make long` (model, 10⁶ reference cycles with seeded noise) on
the parameter files that `make params` wrote from the merged tree's model runs (`tests/cases/
params-*.txt`; its last run, at commit 0e27bc4, passed at tt, ss and ff on the earlier files); the
lock-transient plot was not redrawn.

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
