# Design review: findings and their answers

Two reviews were held on the plan before the circuits existed: the first (R1–R9) from three sides
(ordinary operation; limits, errors and mode changes; budgets), the second (C1–C4) on start-up, drift
and acquisition; a third (L1–L6) read the first closed loop after it locked at tt. Each row names
the test or run that answers it, or says plainly that it is open and why. "Schematic" means the
blocks' SPICE with estimated wire loads and junction areas; no layout is drawn. "Model" means the
C++ loop model on block parameters measured on transistors in the same run. Runs named
`benches/*_dev.sp` are design-time decks run with `build/bin/rbench dev`, outside signoff; their
figures are in the notes named. The sign-off benches' figures at each corner are in the README's
results table, with the run that made them.

| # | finding | answer in the design | test or run | state |
|---|---|---|---|---|
| R1 | the lagging PFD output sets after the leader is cleared, giving the wrong sign below T/2 | `spice/pfd.sp`: each half freezes its decision on a node precharged while its clock is low (one evaluation per edge); the set path needs that node high, the kill of the other output needs it low; a PMOS gated by the half's own set window keeps an edge 20 ps after the other's from being killed | `benches/pfd_dev.sp`, schematic, tt/ss/ff: sign right at every tested error up to ±3313 ps, lagging output below 0.01 vdd outside the dead zone (`docs/notes/pfd-wrap-edge-blocked.md`, `pfd-kill-offset.md`, `pfd-slow-set.md`) | answered on the schematic; the signoff bench `pfdcp` (prints the lagging output's widest pulse) is not built: pending |
| R2 | band search too coarse for the control window; relock can't fit its checks | `spice/vco.sp`: band code decoded to 15 graded thermometer units, steps near-geometric; `spice/vwin.sp`: window comparators | `benches/osc_dev.sp`, schematic: tt steps 7.3–7.8 %, overlap 50–56 %; ss overlap only 4–22 % (`docs/notes/vco-ss-tuning.md`); the loop bench measured Kvco 2.68 GHz/V at tt and 1.39 at ss near 4.8 GHz (`runs/loop-ci.txt`); a second cut (`spice/next/vco.sp`, not yet in the loop) reaches 31–36 % at ss in its design-time decks; `benches/vwin_dev.sp`: trip points within ±1 mV at tt/ss/ff | open: the ss overlap misses 40 %; the logic's search (W = 48, check W ≥ 64, ±1) is not built (`docs/logic.md`) |
| R3 | the lock count is read while fb's counter changes | read on ref's falling edge, ±1 matches, loss needs ±2 or `wide` (`docs/logic.md`) | the logic bench's jittered-fb case | open: logic not built |
| R4 | `wide` cleared before the logic reads it | `spice/lockwin.sp`: the sticky stage is captured by a flip-flop on ref's rising edge (ref delayed past the PFD's pulse) and only then cleared | `benches/lockwin_dev.sp`, schematic, tt/ss/ff, driven by the PFD: `wide` set at ±150 ps, clear at ±50, ±5 and 0 ps (`docs/notes/lockwin-tau-and-capture.md`) | answered on the schematic; a signoff lockwin bench is pending |
| R5 | reference loss freezes the ref-clocked sequencer | sticky `ref_lost` from an fb-domain watchdog (`docs/logic.md`) | logic-bench case: ref stopped 1 µs | open: logic not built |
| R6 | phase margin and bandwidth have less room than claimed | `spice/lpf.sp`: R = 10 kΩ, C1 = 30 pF, C2 = 0.73 pF (C1/C2 ≈ 41), redesigned from the measured Kvco with the pump at 37.5 µA: crossover ≈ 10 MHz between a 0.53 MHz zero and a 22 MHz pole, ≈ 57° with the sampling delay by hand at tt (`docs/notes/loop-tail-and-offset.md`); `spice/bias.sp`: `ibias_cp` and `ibias_vco` mirror one branch | the model's loop-gain spread at every corner and ratio | open: model not built; Kvco at ss halves (R2's note), which the model must show |
| R7 | the bias block's noise reaches the VCO unfiltered | `spice/vco.sp`: the fixed header's gate through 2.5 MΩ × 1 pF (64 kHz at tt), bypassed by `byp` | a `.noise` run of the filtered node; the model's jitter by source | open: no `.noise` run yet, model not built |
| R8 | chopped decisions can't trim below the comparator's offset; trim range short | `spice/outbuf.sp`: 6-bit trim; `spice/dutydet.sp`: integrator reset per decision, chopped comparator | `benches/outbuf_dev.sp`, `benches/dutydet_dev.sp` (schematic); the `dcc` bench with seeds | open: outbuf's trim (6-bit mixer of a high- and a low-duty copy) gives −8.3/+7.5 % at tt in steps ≤ 0.29 %, but ss steps reach 0.415 % and ff's range only −6.5/+5.9 % (`docs/notes/outbuf-trim-corner-spread.md`); the detector flips near 51 %, not 50 % (`docs/notes/dutydet-mean-vs-crossing.md`); `dcc` bench and the logic's trim search not built |
| R9 | the closed-loop bench and CI time; vmid's preset settling | `tools/rbench/bench_loop.cpp` measures only the oscillator's frequency and gain near 4.8 GHz before the closed run; `spice/bias.sp`: vmid through a transistor follower | loop bench wall times in a CI run (`runs/loop-ci.txt`): tt 328 s of probes + 1699 s closed, ss 421 + 1650 s, ff failed at its start probe; `benches/bias_dev.sp`: preset of 15.7 pF settles to 5 mV in 38 / 54 / 28 ns (tt / ss / ff); C1 is now 30 pF, about twice that | open: the whole transistor loop takes 34 min at tt, over 30 min a corner, so the two-run form is to take its place (pending `loop-two-run`); the loop bench starts from an operating point with vctrl preset by `.ic`, so vmid's preset settling is not in its printout |
| C1 | the VCO's bias filter had no bypass control, and the lock-time row can't see it settle | `vco` has a `byp` port (high closes a switch across the filter resistor); the logic holds `byp` high through BIAS and SEARCH (`docs/logic.md`) | a transistor run of bias, filter and preset from off at each corner, its settling in the model | partly fixed (port and rule); the run from off and the model part are not built: pending `case-bias-start`. The first cut's restart from `en` low needs `byp` for about 70 ns (the 5 µA diode discharges 1 pF), well inside BIAS + SEARCH |
| C2 | a band chosen at one temperature or supply need not hold lock at another | none yet | a bench that picks the band at one extreme, holds it and moves to the other | not built yet: pending `case-band-drift` |
| C3 | a large starting phase error makes ACQUIRE step away from a correct band | `lo`/`hi` ignored for 64 cycles after preset release and after each band step (`docs/logic.md`) | the model's lock and relock runs swept over a full period of starting phase | not built yet: pending `case-start-phase` |
| C4 | small comparator offsets leave frequencies where ACQUIRE hops between two bands | a step that would reverse the previous one is not taken (`docs/logic.md`) | a logic-bench case with both vwin thresholds shifted inwards by their worst offset | not built yet: pending `case-vwin-offset` |
| L1 | the closed-loop −3 dB bandwidth sat at the 16 MHz limit at tt, with no room for the gain's spread | pump code 6 (15 µA) at every ratio (the logic's ICP_RESET = 0x6666), `spice/lpf.sp`: R = 11 kΩ, C1 = 8.2 pF, C2 = 0.45 pF, chosen with the model from the measured Kvco of every band at tt, ss, ff (`docs/notes/loop-design-filter.md`) | the `model` bench at tt, ss, ff prints the −3 dB bandwidth, margin and gain room (R6) per ratio | answered on the model: 9.16–9.28 MHz at tt, 5.82–7.75 at ss, 10.10–10.84 at ff, margin ≥ 58.1°, model bench runs at commits 81d3b7c (tt) and e941464 (ss, ff); CI figures in the README |
| L2 | C1 = 30 pF gave a 300–380 ns settling tail: lock and relock near or over their limits at ss | R·C1 = 90 ns (was 300 ns, then 180 ns); the loop bench's settling run lasts 3·R·C1 and prints a fit of its tail as an estimate only | the model's lock (worst of 16 starting phases a ratio) and relock (twelve changes) at each corner; the loop bench's settling run | lock answered on the model at tt and ff (≤ 0.98 µs) and at ss once L3's step was measured right (1.33 µs, design-time run of the model on the ss parameters with the operating-point step, `docs/notes/vco-bias-filter.md`); relock at ss and ff failed through the logic's band prediction after a ratio change (`docs/notes/model-relock-prediction.md`): see the README for where it stands |
| L3 | the VCO's filtered bias shifts when `byp` falls | `spice/vco.sp`: the filter's input is a 64× replica node pk, R10 = 400 kΩ, C10 = 5.3 pF (τ = 2.7 µs at ss), leakage into pg kept small (the en pull-up as two 1-fin rvt devices in series), `byp` a transmission gate whose halves cancel their kicks | operating points with `byp` high and low (pg − pk: 0.57 mV at ss, 0.11 mV at tt); `make settle-ss`: f(t) on transistors for 14 µs at ss after `byp` falls (`runs/osc-settle-ss.txt`); the model bench takes the step from the two operating points (`docs/notes/vco-bias-filter.md`) | answered on the schematic at ss and tt (DC error ≤ 1 mV; f step about −0.35 % at ss in the long run, −0.41 % by the operating points); at ff the operating point with en high is not found, so the model bench takes ff's step from the short transient and says so |
| L4 | the pump's up/down ratio rested on one 4-fin replica pair | `spice/cp.sp`: no replica; a dump-node balance servo sets the sinks so that source and sink carry the same current at the present vctrl; the steering pairs hand over make-before-break (`docs/notes/cp-replica-mismatch.md`, `cp-spe-real-vco.md`) | the `spe` bench: ten seeds a corner, each printing I_up/I_dn and its static error | answered on the schematic: I_up/I_dn within −4.2 … +1.5 % over ten seeds at tt, ss, ff (design-time spe runs, `docs/notes/cp-spe-real-vco.md`); the pump's fixed charge with the real PFD in front is not fully cancelled: the nominal static error is −2.3 … −4.5 ps (limit 20 ps) |
| L5 | the two-run form's settling deck had an ideal PFD and pump | `benches/loop_behav.sp`: refbuf, pfd, cp, lpf, bias, lockwin, vwin on transistors; only the oscillator (f(band, vctrl) fitted at the corner by the bench's own transistor runs) and the dividers (their measured delay) are behavioural; the logic through `d_cosim` | the loop bench at tt, ss, ff; the deck's header lists its behavioural elements | answered: see the README for the bench's figures and its time (over the 15 minutes a corner planned: `docs/notes/loop-budget.md`) |
| L6 | no device carried junction areas | one geometric rule for every transistor's `asej adej psej pdej` (`spice/README.md`, "Junction rule"), applied to every netlist by `build/bin/jrule apply` and held by a unit test that fails on any transistor off the rule; the VCO, dividers and timing windows redesigned to it | `benches/osc_junction_dev.sp` before and after (first-cut VCO −38.4 % at tt, `docs/notes/junction-areas.md`); the osc bench at tt, ss, ff on the redesigned VCO; the loop bench at tt with the rule | answered on the schematic: the redesigned VCO covers 2.25–5.99 GHz (tt), 2.63–5.29 (ss), 1.78–6.79 (ff) with ≥ 46 % overlap (osc bench, `runs/osc-ci.txt`) |
