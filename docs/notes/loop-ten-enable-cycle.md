# loop: the ten cycles at ff showed a correction of the wrong sign

**Run.** The loop bench at ff (runs/loop-two-run.txt, [ff]; copy of the branch at 2186b6d), the ten
reference cycles of the whole transistor deck, started in lock.

**Symptom.** `ten_charge_slope_ua = -0.77`, `ten_correction_sign_ok = 0`, while tt and ss gave 20.7
and 20.8 uA. Every cycle's pump charge had its phase error's sign (errors -2.09 to -1.59 ps, charges
-0.010 to -0.021 fC, all negative: fb leading, the pump pulling down).

**Cause.** Two things together. (1) The first cycle's charge window (0.3 T before reference edge 0 to
0.3 T before edge 1) holds the pump's enable, which the bench places 0.5 ns before fb's first edge
(since the start before it was shortened; it was 1 ns, at the window's start): its charge is not a
correction. At every corner that cycle's charge is about half the next one's (tt -0.0085 against
-0.0224 fC, ss -0.0055 against -0.0135, ff -0.0101 against -0.0204). (2) At ff the loop started so
close to its settled error that the phase error moved by only 0.5 ps over the ten cycles (0.31 ps
over cycles 1-9), so that one odd point set the least-squares slope.

**Fix.** tools/rbench/bench_loop.cpp: the slope is taken over cycles 1-9; cycle 0's charge is still
printed. A run of the changed bench at ff (c43f1e8, runs/loop-two-run.txt) gave 13.75 uA and
`ten_correction_sign_ok = 1`, every other figure as before. Recomputed from the printed charges of
the 2186b6d runs (not bench runs of the changed code): tt 19.2 uA, ss 20.9 uA, ff 13.7 uA, all positive (the pump at code 6: 14.6 / 18.0 / 13.3 uA up at
the preset voltage, model_pump_up_ua). Open: at ff the span of error is small, so the slope rests on
0.3 ps of movement; a start offset from the settled error by a few ps, still inside the lock limit,
would make the correction plain.

**Later.** The ten cycles now start from the preset with fb placed 5 ps behind the reference
(docs/notes/loop-ten-start.md), off the deck's own settled error: at ff (7a09e91, runs/loop-two-run.txt)
the error moved from +8.41 to -0.34 ps over the ten cycles, every charge of cycles 0-8 positive and
the slope over cycles 1-9 13.55 uA (tt +5.83 to -0.92 ps, 16.54 uA; ss +1.79 to -4.20 ps, 21.28 uA,
the same commit).
