# Design review: findings and their answers

Two reviews were held on the plan before the circuits existed: the first (R1–R9) from three sides
(ordinary operation; limits, errors and mode changes; budgets), the second (C1–C4) on start-up, drift
and acquisition; a third (L1–L6) read the first closed loop after it locked at tt; a fourth (T1–T7)
reviewed the three corners once every row but the jitter and the flow had its bench at tt, ss and ff. Each row names
the test or run that answers it, or says plainly that it is open and why. "Schematic" means the
blocks' SPICE with estimated wire loads and junction areas; no layout is drawn. "Model" means the
C++ loop model on block parameters measured on transistors in the same run. Runs named
`benches/*_dev.sp` are design-time decks run with `build/bin/rbench dev`, outside signoff; their
figures are in the notes named. The sign-off benches' figures at each corner are in the README's
results table, with the run that made them.

| # | finding | answer in the design | test or run | state |
|---|---|---|---|---|
| R1 | the lagging PFD output sets after the leader is cleared, giving the wrong sign below T/2 | `spice/pfd.sp`: each half freezes its decision on a node precharged while its clock is low (one evaluation per edge); the set path needs that node high, the kill of the other output needs it low; a PMOS gated by the half's own set window keeps an edge 20 ps after the other's from being killed; its reset loop resized for the pump's switch gates (`docs/notes/pfd-reset-pulse-load.md`) | the `pfdcp` bench at tt, ss, ff: refbuf into pfd, pfd loaded by cp and lockwin, one phase error a reference cycle up to ±(T − 19.5 ps), the lagging output's widest pulse outside the dead zone | the PFD answered on the schematic: no lagging pulse outside the dead zone at any corner (`lag_pulse_max_ps` 0), dead zone 0 / 0 / 0.86 ps; row pfd_range met at tt and ss from CI run 3 and at ff since the repairs T1 (the PFD's clear) and T2 (the pump's servo), the lost edge near ±42 ps and the wrong sign at +12 ps after the fb-leading sweep both gone (design-time pfdcp at ff on the merged tree: 3313.8 ps, no wrong sign; CI figures in the README) |
| R2 | band search too coarse for the control window; relock can't fit its checks | `spice/vco.sp` (redesigned): binary PMOS band bank, 16 bands with 46–62 % overlap at every corner; `spice/vwin.sp`: window comparators; the logic's search (coarse count, band from the count, check, ±1), ratio changes predicted and, when the check misses, searched again; `cal_fail` only beyond a band's measured reach (`docs/logic.md`, `docs/notes/logic-relock-fallback.md`, `logic-cal-win-reach.md`) | the osc bench at tt, ss, ff; the logic bench's band_edges, wrong_band and ratio_changes cases at each corner's parameters; the model's relock over the twelve ratio changes | answered on the schematic (osc) and the model: every ratio's frequency lies in a band with vctrl 44–112 mV inside vwin's window; relock at most 0.72 / 0.81 / 0.74 µs at tt / ss / ff with the prediction of T3 (model, tests/cases/params-*.txt; 0.71 / 1.40 / 0.92 before it); a stored band is checked by a count before it is trusted, with the search as its fallback (`docs/notes/logic-stored-band-check.md`): wrong_band passes at tt, ss and ff (logic bench at commit eded5ea, `runs/logic-bench.txt`); a target beyond the oscillator's reach ends in `cal_fail`, since ACQUIRE's time runs on through short locks (`docs/notes/logic-acquire-time-short-locks.md`; freq_step at ss) |
| R3 | the lock count is read while fb's counter changes | read on ref's falling edge, ±1 matches, loss needs ±2 or `wide` (`docs/logic.md`) | the logic bench's fb_jitter case at tt, ss, ff | answered on the model: the case passes at each corner's parameters |
| R4 | `wide` cleared before the logic reads it | `spice/lockwin.sp`: the sticky stage is captured by a flip-flop on ref's rising edge (ref delayed past the PFD's pulse, four stages later since the pump's load) and only then cleared | the `pfdcp` bench at tt, ss, ff checks lockwin on every cycle | answered on the schematic: `lockwin_errors` 0 at every corner; `wide` set at ±150 ps, clear at ±50 ps and on every dead-zone pulse; threshold with fb lagging 112 / 137 / 62 ps (`runs/pfdcp-times.txt`) |
| R5 | reference loss freezes the ref-clocked sequencer | sticky `ref_lost` from an fb-domain watchdog (`docs/logic.md`) | logic-bench case: ref stopped 1 µs, at each corner's parameters | answered on the model: lock, oe and cp_en fall within 64 ns, relock after ref returns; since T4 the pump stops within 14–19 ns (the 4th or 5th fb edge) of the missing edge |
| R6 | phase margin and bandwidth have less room than claimed | pump code 6, 11 kΩ, 8.2 pF, 0.45 pF (L1); `spice/bias.sp`: `ibias_cp` and `ibias_vco` from one branch | the model bench prints the loop gain's room (lo_x … hi_x) at every corner and ratio | answered on the model: at tt the loop gain may fall to 0.39× or rise to 1.66× before a bandwidth limit; ss 0.49–0.65 … 1.98–2.65, ff 0.45–0.48 … 1.44–1.55 (`docs/notes/loop-design-filter.md`) |
| R7 | the bias block's noise reaches the VCO unfiltered | `spice/vco.sp`: the fixed header's gate through R10 = 400 kΩ × C10 = 5.3 pF from a 64× replica node, bypassed by `byp` | the oscillator's noise by source (`measure_vco_noise`, tools/rbench/vco_noise.cpp: the header's noise current into the ring supply from `.noise`, the filter included, times the ring's measured df/dI); the model's jitter by source (model bench) | answered on the model, in part: the header's share of the random-jitter estimate is 2.05 / 1.50 / 2.53 ps at tt / ss / ff (design-time model benches, `runs/jitter.txt`), over its 1.0 ps budget; R10's thermal noise through C10 is 78 % of it at 1 MHz; C10 = 15.9 pF lowers its L(1 MHz) by 9 dB on a trial tree, not taken yet (`docs/notes/vco-header-noise.md`, pending `vco-header-noise`) |
| R8 | chopped decisions can't trim below the comparator's offset; trim range short | `spice/dutydet.sp`: crossing detector sized for matching (gates at 0.70 of the swing, 32-fin threshold devices, 8-fin latch pairs); `spice/outbuf.sp`: input compares ckp with ckn, 6-bit trim with wider skew; the logic's trim search in both chop phases (`rtl/rannoch_trim.sv`) | the `dcc` bench: ten seeds a corner, the Verilated search deciding on the transistor detector | answered on the schematic at tt and ss (trimmed 49.8–50.4 % and 49.7–51.0 %, detector offsets within ±5 %, `runs/dcc-times.txt`); see the README for ff; the architecture's trim budget (range ±8 %, step 0.25 %) is missed at ff and in step at every corner (`docs/notes/outbuf-trim-range-for-offsets.md`) |
| R9 | the closed-loop bench and CI time; vmid's preset settling | the two-run loop bench (settling run with the logic through d_cosim, ten cycles of the whole deck); the model bench measures the bias block's start and the preset settling on transistors | loop and model bench wall times per corner (`runs/loop-times.txt`, `runs/model-times.txt`); CI time (`runs/ci-times.txt`) | the benches run their independent ngspice runs side by side (the driver's run_parallel, RANNOCH_JOBS, when unset half the cores, 1 to 3), each printing what its serial run printed: the loop's settling run beside the ten cycles of the whole deck, which start in lock from the preset (12.0 / 10.7 / 12.8 min at tt / ss / ff at commit 7a09e91, RANNOCH_JOBS=2, load 3.5–7, against 22.9 / 25.3 / 22.6 min in CI run 2); pfdcp's grid in three segments (419 / 294 / 319 s against 573 / 672 / 699 s); the model's block parts (221 / 210 / 248 s against 438 / 500 / 633 s), dcc's seeds and spe's closed runs (`runs/*-times.txt`); CI's whole time in `runs/ci-times.txt` (pending `ci-time` while over 30 minutes) |
| C1 | the VCO's bias filter had no bypass control, and the lock-time row can't see it settle | `vco` has a `byp` port (a transmission gate across R10); the logic holds `byp` high through BIAS and SEARCH (`docs/logic.md`) | the model bench measures the bias block's start and the preset's settling from `en` rising on transistors and the filtered bias's step after `byp` falls (two operating points), and the model's lock time includes both; `make settle-ss` records f(t) for 14 µs at ss | answered on the model and the schematic: bias start 63 / 79 ns, preset 28 / 37 ns at tt / ss (model bench at c9897ed); bias step −0.15 / −0.41 % at tt / ss; lock 0.95 / 1.33 / 0.98 µs (model) |
| C2 | a band chosen at one temperature or supply need not hold lock at another | none yet: the logic steps the band only in ACQUIRE | the `drift` bench (`make band-drift`): the band picked at one temperature-and-supply extreme, vctrl for the same band at the other, at 3.0–4.8 GHz | open, failing on the schematic: vctrl leaves the control window in every case at tt, ss and ff (beyond the sweep, at most −80 mV), temperature moving the free-running frequency by +47 to +54 % against a band's reach of about 10 %; mend proposed in `docs/notes/vco-band-drift.md` (pending `case-band-drift`) |
| C3 | a large starting phase error makes ACQUIRE step away from a correct band | `lo`/`hi` ignored for 64 cycles after preset release and after each band step (`docs/logic.md`) | the model's lock runs over 16 starting phases a ratio at each corner; the logic bench's start_phase case | answered on the model: every start locks (model bench lock_time; logic bench start_phase passes at each corner's parameters) |
| C4 | small comparator offsets leave frequencies where ACQUIRE hops between two bands | a step that would reverse the previous one is not taken (`docs/logic.md`) | the logic bench's vwin_offset case: both thresholds shifted inwards by their worst offset, the target in the widest gap between neighbouring bands | answered on the model at tt, ss and ff: ss's measured 0.91 % gap (2 → 1 → 0, the reversal refused, lock 1.75 µs); at tt and ff, where every pair overlaps inside the shifted thresholds, a 1 % gap staged between bands 0 and 1 (tt 0 → 1, ff 1 → 0, the reversal refused, lock 1.33 / 1.19 µs); with the rule removed the same runs hop 13–14 times and never lock (`runs/logic-bench.txt`) |
| L1 | the closed-loop −3 dB bandwidth sat at the 16 MHz limit at tt, with no room for the gain's spread | pump code 6 (15 µA) at every ratio (the logic's ICP_RESET = 0x6666), `spice/lpf.sp`: R = 11 kΩ, C1 = 8.2 pF, C2 = 0.45 pF, chosen with the model from the measured Kvco of every band at tt, ss, ff (`docs/notes/loop-design-filter.md`) | the `model` bench at tt, ss, ff prints the −3 dB bandwidth, margin and gain room (R6) per ratio | answered on the model: 9.16–9.28 MHz at tt, 5.82–7.75 at ss, 10.10–10.84 at ff, margin ≥ 58.1°, model bench runs at commits 81d3b7c (tt) and e941464 (ss, ff); CI figures in the README |
| L2 | C1 = 30 pF gave a 300–380 ns settling tail: lock and relock near or over their limits at ss | R·C1 = 90 ns (was 300 ns, then 180 ns); the loop bench's settling run lasts 3·R·C1 and prints a fit of its tail as an estimate only | the model's lock (worst of 16 starting phases a ratio) and relock (twelve changes) at each corner; the loop bench's settling run | answered on the model: lock 0.95 / 1.33 / 0.98 µs and relock 0.71 / 1.40 / 0.92 µs at tt / ss / ff (model bench, CI run 2), once L3's step was measured right (`docs/notes/vco-bias-filter.md`) and a ratio change whose prediction misses falls back to the search (`docs/notes/logic-relock-fallback.md`); the loop bench's settling run meets the lock row at every corner (1.86 / 0.90 / 5.97 ps) but is not settled to its own 1 ps test within 3·R·C1 |
| L3 | the VCO's filtered bias shifts when `byp` falls | `spice/vco.sp`: the filter's input is a 64× replica node pk, R10 = 400 kΩ, C10 = 5.3 pF (τ = 2.7 µs at ss), leakage into pg kept small (the en pull-up as two 1-fin rvt devices in series), `byp` a transmission gate whose halves cancel their kicks | operating points with `byp` high and low (pg − pk: 0.57 mV at ss, 0.11 mV at tt); `make settle-ss`: f(t) on transistors for 14 µs at ss after `byp` falls (`runs/osc-settle-ss.txt`); the model bench takes the step from the two operating points (`docs/notes/vco-bias-filter.md`) | answered on the schematic at ss and tt (DC error ≤ 1 mV; f step −0.33 % at ss in the long run (τ 2.63 µs, fit over 14 µs), −0.41 % by the operating points); at ff the operating point with en high is not found, so the model bench takes ff's step from the short transient and says so |
| L4 | the pump's up/down ratio rested on one 4-fin replica pair | `spice/cp.sp`: no replica; a dump-node balance servo sets the sinks so that source and sink carry the same current at the present vctrl; the steering pairs hand over make-before-break; while one side alone steers to vctrl the other parks on a follower of vctrl, so the servo does not wind up (`docs/notes/cp-replica-mismatch.md`, `cp-spe-real-vco.md`, `cp-servo-windup.md`) | the `spe` bench: ten seeds a corner, each printing I_up/I_dn and its static error | answered on the schematic: I_up/I_dn within −4.4 … +1.4 % over ten seeds at tt, ss, ff (design-time spe runs, `docs/notes/cp-spe-real-vco.md`); static error worst seed 7.37 / 5.88 / 7.80 ps (spe bench, CI run 2); the pump's fixed charge with the real PFD in front is reduced (nominal seed −1.3 / −0.2 ps at tt / ss, was −3.6 / −4.5), not cancelled |
| L5 | the two-run form's settling deck had an ideal PFD and pump | `benches/loop_behav.sp`: refbuf, pfd, cp, lpf, bias, lockwin, vwin on transistors; only the oscillator (f(band, vctrl) fitted at the corner by the bench's own transistor runs) and the dividers (their measured delay) are behavioural; the logic through `d_cosim` | the loop bench at tt, ss, ff; the deck's header lists its behavioural elements | answered: see the README for the bench's figures; 10.7–12.8 minutes a corner with its runs side by side (`runs/loop-times.txt`, `docs/notes/loop-budget.md`) |
| L6 | no device carried junction areas | one geometric rule for every transistor's `asej adej psej pdej` (`spice/README.md`, "Junction rule"), applied to every netlist by `build/bin/jrule apply` and held by a unit test that fails on any transistor off the rule; the VCO, dividers and timing windows redesigned to it | `benches/osc_junction_dev.sp` before and after (first-cut VCO −38.4 % at tt, `docs/notes/junction-areas.md`); the osc bench at tt, ss, ff on the redesigned VCO; the loop bench at tt with the rule | answered on the schematic: the redesigned VCO covers 2.25–5.99 GHz (tt), 2.63–5.29 (ss), 1.78–6.79 (ff) with ≥ 46 % overlap (osc bench, `runs/osc-ci.txt`) |
| T1 | the PFD's decision could be left half-way, so that neither the set nor the kill acted and an edge was lost (ff +42 ps, tt +54 ps; a decision latch moved the loss to −43.9 ps at ff) | `spice/pfd.sp`: each half has a clear `la` (NAND4 of c9, c12b, the other half's c13 and its set flag) that pulls both storage nodes high in a window after its own set window, when the other edge is the older one and the other half has set: the lagging edge ends the leader whatever its own decision node did, so every lagging edge ends in a set (then the reset pulse) or in a clear (`docs/notes/pfd-ff-lost-edge.md`); the decision latch is not taken, on its circuit: it narrowed the band of lost edges but left −43.9 ps lost at ff | the set/kill boundary at tt, ss, ff for both signs, nominal devices and three mismatch seeds, by a coarse sweep, bisection to 0.031 ps and 0.1 ps steps across it, each point's up and dn times and charge (`benches/pfd_boundary_dev.sp`, `runs/pfd-boundary.txt`); the pfdcp bench's grid with 27 points across the boundaries and its new figure `transfer_err_max_ps`; the model's grid with 10 such points; the loop bench's ten cycles start beyond the boundary | answered on the schematic: no edge lost at any tested point, corner or seed (both outputs below 1.1e-4 vdd at every cycle's end); boundary, fb lagging / leading, nominal: tt +55.6 / −60.4, ss +75.9 / −79.5, ff +41.9 / −47.9 ps (seeds +50.6…+56.8 / −58.5…−63.1, +69.4…+77.9 / −78.9…−83.2, +29.9…+44.5 / −35.1…−51.1); the leader's run past the lagging edge at most 16.8 / 23.1 / 32.4 ps (ff / tt / ss), under each corner's and seed's reset pulse (by 0.8 ps at the closest, tt seed 3: pending `pfd-clear-margin`); pfdcp at ff in a design-time run of the merged tree: pfd_range 3313.8 ps, dead zone 0.45 ps, `transfer_err_max_ps` 15.7 ps; CI figures in the README; the ten cycles at ff walked 53.6 → 8.8 ps through +41.9 ps with the right count and sign |
| T2 | the pump's balance servo took the moving vctrl as its reference and wound the sinks up over one-sided stretches (17.5 → 133.5 µA at ff) | `spice/cp.sp`: the sensor capacitor Cd hangs from dump to park (the follower's copy of vctrl) and the servo compares dump with park, so a move of vctrl moves both of the servo's inputs and nothing winds; the follower's output mirrors doubled (om = 2) for its loaded error at code 15; the held reference (a gate and 2 pF from park, opened while one side drives) was built and judged at a 10 ps step: it ran through, but a 30-cycle dn train still wound the sinks 8.7 → 26.8 µA (82 % over the short-pulse value), so it is not taken (`docs/notes/cp-servo-windup.md`, `pfd-ff-pump-windup.md`) | the pump's current over 30 one-sided cycles of each sign with vctrl moving, at tt, ss, ff, codes 6 and 15, each cycle against the settled short-pulse value at its own vctrl (`benches/cp_dev_windup.sp`, `runs/cp-onesided.txt`); i_up against i_dn at rest in pfdcp (`runs/cp-pfdcp.txt`); spe at tt, ss, ff (`runs/spe-cp-park.txt`) | answered on the schematic: worst cycle up / dn 0.32 / 1.93 % (tt), 0.59 / 4.25 % (ss), 0.11 / 1.75 % (ff) at code 6, at most 7.0 % at code 15 (ss); pfdcp i_up / i_dn at rest 14.49 / 14.51, 17.95 / 18.15, 13.11 / 13.35 µA (+0.2, +1.1, +1.8 %); the sinks along pfdcp's fb-leading sweep at ff 13.35 → 14.11 µA; spe static error 6.21 / 5.62 / 9.30 ps over ten seeds; open: the pump table at ss reads up/dn −9.79 % at the window's top (0.465 V), over the 5 % budget (pending `pump-table-ss-top`) |
| T3 | the band prediction after a ratio change used the first-cut oscillator's table, so large changes missed by 3–6 bands and fell back to the search | `rtl/rannoch_search.sv`, `rannoch_slope.sv`, `rannoch_band_calc.sv`: every search adds a count at the end band farther from the checked one; d0 of the bank's law T(b) = T_u·(b + d0) comes from the two counts by a restoring division; a ratio change solves C·N_old·(b + d0) = W·N_new·(x + d0) from the last check count: a predicted band, one check count and ±1 (`docs/logic.md`, `docs/notes/logic-relock-prediction-d0.md`) | the logic bench's ratio_changes (a chain of the twelve changes) and ratio_first_change (each change the first after a cold start) at tt, ss, ff parameters fail any change that took the fallback (register FALLBACKS); the model bench's relock (`runs/logic-relock.txt`) | answered on the model: no fallback at any corner; relock 0.54–0.72 µs (tt), 0.60–0.81 (ss), 0.57–0.74 (ff) over the twelve changes; the cold lock takes the end count's 77 cycles more (1.23 / 1.33 / 1.21 µs on the committed parameter files) |
| T4 | on reference loss the pump ran 60–75 ns before the watchdog stopped it, and vctrl fell out of the window | `rtl/rannoch_watchdog.sv`: an fb-domain flip-flop `ref_gap` drops cp_en after 3 fb cycles with no change in the synchronised reference count; `ref_lost`, the hold and the restart are as before (`docs/notes/logic-ref-loss-pump.md`) | the logic bench's ref_lost case at tt, ss, ff parameters: cp_en's delay, vctrl's move while the reference is away, the relock after its return (`runs/logic-relock.txt`) | answered on the model: cp_en low 14.5 / 14.0 / 18.9 ns after the missing edge (4th / 4th / 5th fb edge; 63 / 60 / 73 ns before); vctrl at the reference's return −24 / −26 / −32 mV (−90 / −88 / −126 before); relock 0.30 / 0.42 / 0.29 µs after the return |
| T5 | the VCO's V-I mirror brings noise into the ring unfiltered | `spice/vco.sp`: the V-I mirrors 10:1 (4-unit diodes, R20 and R21 a quarter, inputs 4 × 24 fins), not 40:1: the diodes were 62 % of the V-I's noise and reached the ring 40 times (`docs/notes/vco-vi-mirror-noise.md`) | the random-jitter estimate by source in the model bench (row random_jitter): the ring from 24 charge kicks in one transient and `.noise` at 32 points of the cycle, the header and the V-I mirror from `.noise` of the supply deck times df/dI, pump, filter resistor, refbuf and dividers from `.noise` at their operating points, through the loop's noise transfer, 10 kHz–150 MHz at 4.8 GHz (`model/jitter.cpp`, `runs/jitter.txt`, `runs/vco-noise.txt`) | answered on the model: the row met, 2.63 / 2.03 / 3.04 ps at tt / ss / ff (design-time model benches at c090203, 8ffcda6; CI figures in the README); the V-I mirror 1.20 / 0.88 / 1.25 ps after its mend (1.39 / 0.90 / 1.74 ps free-running stand-in before), still over its 1.0 ps budget at tt and ff; the largest source the header (R7; pending `vco-header-noise`) |
| T6 | decks with the PFD or the pump on transistors stopped in the solver at large steps, and two repairs were dropped for such stops | a largest step of at most 10 ps in every such deck: pfdcp (from 100 ps), spe (from 40), the loop bench's settling run and its PFD run (from 50); a stop is a fact about the deck: pfdcp at ff stopped at node i0 in a +12 ps dead-zone pair taken at its coarse step (3.35 ps), cured by the fine step over every judged cycle within 100 ps (`docs/notes/pfd-bench-ff-stop-10ps.md`); the boundary deck stopped on a source's corner at 2 ps, cured at 1 ps (`pfd-boundary-deck-solver-stop.md`); large starts of the settling run at ff stopped at 10 ps in lockwin's threshold stage during long dn pulses, cured at 5 ps in one run (`docs/notes/loop-settling-steps.md`); the held pump reference ran through at 10 ps and was judged on its circuit (T2) | each deck's cost before and after (`runs/pfdcp-times.txt`, `runs/spe-times.txt`, `runs/loop-times.txt`) | answered on the schematic for the sign-off decks: pfdcp 776 / 771 / 844 core-s a corner at 10 ps (647 / 718 at ss / ff before), spe 164 / 112 / 189 s wall (243 / 219 / 292 in CI run 4), the settling run about 20 % more at tt; no stop in the design-time runs of the merged tree at ff in pfdcp and the loop's +100 ps start; found since: operating points lost in decks with the PFD (its keeper loops, mended by starting its halves in their reset state, `docs/notes/pfd-op-start-state.md`), spe's closed runs at ff stopping at 10 ps for some seeds, run again at 2 ps (`docs/notes/spe-ff-closed-stop.md`, pending `spe-ff-solver-stops`), and the large starts at ff stopping at 10 ps in lockwin and running at 5 ps (`runs/loop-large-start.txt`, pending `loop-large-start-ff-step`) |
| T7 | CI on a two-core machine | every bench prints `rbench_wall_s` and `rbench_core_s`; `.ci/run` prints its cores, wall and `times`; faults stand on the only benches that print their rows (pump_mirror: model; pfd_window: pfdcp; band-search: logic); RANNOCH_JOBS unset = half the cores, 1 to 3, so a two-core machine runs one ngspice process a bench (`tools/rbench/driver.hpp`); the spe decks' solver stops at ff found and removed (a 2 ps step window, `docs/notes/spe-ff-closed-stop.md`) | `taskset -c 0,1 bash .ci/run` on a clean clone, recorded in `runs/ci-times.txt` | open: not measured to its end at the last commit. CI run 9 (pinned, six design-time runs beside it) was stopped when the spe bench at ff ran out of its 12 minutes; CI run 10 (pinned, quiet machine) was stopped after 20.5 minutes: since its restart this machine runs the benches at about 1.6 times the core-seconds (a fixed memory-bound test program 1.6 times slower), so the run would take about 150 minutes; CI run 12 on eight cores in `runs/ci-times.txt` (`docs/notes/ci-two-cores.md`, pending `ci-time`) |
