# Design review: findings and their answers

Two reviews were held on the plan before the circuits existed: the first (R1–R9) from three sides
(ordinary operation; limits, errors and mode changes; budgets), the second (C1–C4) on start-up, drift
and acquisition. Each row names the test or run that answers it, or says plainly that it is open and
why. "Schematic" means the blocks' SPICE with estimated wire loads; no layout is drawn. Runs named
`benches/*_dev.sp` are design-time decks run with `tools/simdeck.sh`, outside signoff; their figures
are in the notes named.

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
