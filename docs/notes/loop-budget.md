# loop: the two-run form takes about 24 minutes at ss, not 15

**Run.** The loop bench (tools/rbench/bench_loop.cpp) at ss, whole, by `signoff sim
signoff/rannoch.toml loop --corner ss`, one ngspice thread a run, on the shared 8-core machine
(load about 5), with the filter as on main (R = 12 kOhm, C1 = 15 pF: R C1 = 228 ns at ss) and the
servo pump. Design-time run outside the repository, with two stand-ins: the logic from its own
branch (rtl/ is not on main yet), and the oscillator without junction areas, because the
oscillator on main reaches no 4.8 GHz band since the junction rule (review L6). The timings depend
on the decks' device counts and steps, not on those.

| part | what | wall time |
|---|---|---|
| oscillator's law | three staircases of vco, bias, div2, outbuf (band 7; three bands x three voltages; the preset band near its voltage) | 85 s |
| settling run | 224 reference cycles (15 held while the logic comes up, then 3 R C1 = 683 ns = 205 cycles, rounded up), 424 transistors, 50 ps largest step, chgtol 3e-16 | 799 s (3.6 s a cycle) |
| ten cycles | probe 4.8 ns and run 38 ns of the whole deck (1130 transistors, 3 ps step) | 93 s + 457 s |
| whole bench | | 1433 s of ngspice, 23.9 min in all |

With the first filter (C1 = 30 pF, R C1 = 380 ns at ss, 342 cycles) the same bench took 33.8 min.
The wrapper now holds 10 cycles instead of 15 (about 18 s less; not timed whole since).

**Cause.** Both transistor runs cost what their devices cost. The ten cycles of the whole deck at
4.8 GHz take 12-15 s of wall time a nanosecond (the first loop's figure was 15-18): a 5 ps step there
already moved the ring's edges by 16 ps in 8 ns (0.2 % of frequency), 8 ps by 50 ps, so the 3 ps step
stays. The settling run has no 4.8 GHz node, but its step cannot grow past 50 ps
(docs/notes/loop-settling-steps.md) and each cycle holds four switching cascades (both edges of ref
and of fb through the PFD's delay chains, lockwin's and vwin's latches): 247 accepted and 57 rejected
steps a cycle at 3.2 Newton iterations each (tt, design-time run of 40 cycles).

**What would fit.** With the ten cycles (about 9 minutes) and the law (about 1.5 minutes), 15 minutes
leave about 4.5 minutes, 75 settling cycles at this rate: 3 R C1 would have to be below 250 ns at ss,
or the settling run 3 times cheaper a cycle. Not tried: a second thread (the rules give each bench
one), fewer transistors (every block of the settling run is one that the review keeps, L5).

**State.** Recorded as unmet with its measured time (runs/loop-times.txt); the bench entry's
time-out is 60 minutes.
