# logic: a ratio change's prediction from a table of another oscillator fell back to the search

**Failure.** After a ratio change the logic predicted the new band from the band in use, the old
and new N and BAND_RATIO, a table of f(b) / f(7) from the first-cut oscillator at tt (424 ... 143,
`runs/vco-tuning-first-cut.txt`), made one check count and a ±1 step, and fell back to the cold
start's search when the check missed by more than RETRY_WIN (`docs/notes/logic-relock-fallback.md`).
The redesigned bank's f(0) / f(7) is 1.54 / 1.38 / 1.82 at tt / ss / ff against the table's 1.66,
so the larger changes landed two to six bands off and took the fallback (a second check count,
about 300 ns). The logic bench with a check that fails a fallback (below), run on that logic
(commit afa17b2; the bench of this fix on a copy with the previous RTL; model, tests/cases/
params-{tt,ss,ff}.txt, generated at c9897ed; `runs/logic-relock.txt`): the chain of twelve changes
fell back at ss 10 → 14, 10 → 16 and 16 → 10 (relock 1.053, 1.317, 1.310 µs), the changes made
first after a cold start at ss 10 → 16 and 16 → 10 (1.397, 1.353 µs) and at ff 10 → 16 (0.913 µs);
the model bench's relock was 0.712 / 1.402 / 0.918 µs at tt / ss / ff (`rbench model-params`).

**Cause.** The table was fixed at design time for another oscillator. The redesigned bank loads
each ring node with a fixed capacitance and a binary bank of unit capacitors, so the period is
linear in the band code, T(b) = T_u (b + d0), with d0 the fixed capacitance over one unit's; the
corner moves d0 (12.9 / 18.4 / 8.5 at tt / ss / ff at vmid, computed from the parameter files: 1/f
rises by the same step from band to band within ±3 % at each corner) and with it every band's step
(3.1–5.4 % at ss, 3.7–7.8 % at tt, 4.4–11.7 % at ff). No one table can predict a 12-band change at
every corner. The prediction also started from the band in use, whose vctrl at lock may lie
anywhere in the window (about ±1.5 bands at tt).

**Fix** (`rtl/rannoch_band_calc.sv`, new `rtl/rannoch_slope.sv`, `rtl/rannoch_search.sv`,
`rtl/rannoch_ctrl.sv`, `rtl/rannoch_regs.sv`; docs/logic.md, "The band bank's law and the
prediction"). The search works on the bank's law and measures d0 at the corner itself:
- every SEARCH adds an end count after its check count: the end band farther from the checked band
  (band 0 for a check at band 7 or above, else 15), SETTLE + W_COARSE cycles; d0 from the two
  counts by a restoring division (one quotient bit a cycle, 11 cycles, no other division);
- the cold search's last step is the band computed from its check count with that d0 over every
  band (its coarse band, computed with D0_DESIGN = 13 before d0 is known, may be two or three off at
  ss or ff);
- a ratio change predicts from the last check count (its band, count and N, made at vmid) and d0:
  the band x with C N_old (b + d0) = W_CHECK N_new (x + d0); then one check count and ±1 as before;
- the fallback is taken when the band after the ±1 step lies more than RETRY_BANDS = 1 band from the
  band the count asks for (in bands, not counts: a band is 3.1 % at ss and 11.7 % at ff), and the
  new register FALLBACKS (0xC) counts it; SLOPE (0xB) reads d0.
The cold search is longer by about 77 reference cycles (the end count, the division, the longer
last step: 229 cycles in all, Verilated RTL, open loop); a stored band's check by the end count and
the division. BAND_RATIO and RETRY_WIN are
gone. The d_cosim instance of the loop bench (STORED_CHECK = 0, no search) predicts from the band
in use and D0_DESIGN, as before from the table; it makes no ratio change.

**The check** (`tools/rbench/logic_cases.cpp`). ratio_changes (the chain) and the new
ratio_first_change (each change first after a cold start, where the prediction rests on the cold
search's counts alone) fail a change that fell back: FALLBACKS moved, or a second band was held for
a count in RATIO (the trace, so that the check works on logic without the register too). On the
previous RTL the check misses at ss (chain and first changes) and ff (first changes), as above.

**Result** (model; `runs/logic-bench.txt`, `runs/logic-relock.txt`). No change of the 72 (twelve
in the chain and twelve first changes at each corner) fell back; each predicted the nearest band or
its neighbour. Worst relock, chain / first changes: tt 0.713 / 0.717 µs, ss 0.787 / 0.810 µs, ff
0.687 / 0.743 µs. The model bench's relock (`rbench model-params`): 0.715 / 0.802 / 0.688 µs. The
cold start's lock is longer: 1.225 / 1.332 / 1.208 µs (model-params, worst of 16 phases a ratio)
against 0.948 / 1.325 / 0.982 µs; the limit is 2 µs. Directed tests
`logic_ctrl_ratio_change_predicts_band` (tt, ss, ff banks; each change first after a cold start)
and `logic_ctrl_ratio_change_predicts_band_on_other_banks` (d0 = 6 to 22), and
`logic_ctrl_ratio_change_falls_back_when_the_oscillator_moved` (the fallback still taken when the
oscillator has moved 17 % since its last check).

**Two oracles read anew.** wrong_band watched every band in SEARCH and called any load further from
the searched band a bad choice; the end count at band 0 or 15 is a measurement, and the case now
takes SEARCH's second band as the end count (and checks that it is the end band the rule names).
freq_step asked the band to step after a +10 % reference step at N = 16 wherever the oscillator
reaches 5.28 GHz; with the search now ending at the nearest band, ff's band 1 (not 2 as before)
holds 5.28 GHz inside the window, lock returns in 0.273 µs with no step, and the case now asks for
a step only where the band at lock can't hold the target (tt: band 1 → 0, as before).

**Left.** The prediction assumes the oscillator has not moved by more than about a band since the
last check; a larger drift (temperature, supply) costs the fallback (94 reference cycles, 313 ns), not a failure
(review C2's drift bench is not built yet). d0 is measured only by SEARCH: a logic that never
searched (STORED_CHECK = 0) keeps D0_DESIGN.
