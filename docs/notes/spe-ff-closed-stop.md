# spe at ff: the PFD decks stopped in the solver ("timestep too small")

**Runs.** CI run 7 (commit 9892c3e): the spe bench at ff, seed 2's closed run (benches/spe_loop.sp:
refbuf, pfd, cp, lpf, bias on transistors with seed 2's mismatch, the oscillator closed
behaviourally, trap, KLU, rshunt 1 GOhm, largest step 10 ps) stopped: "Timestep too small; time =
12.5895 ns, timestep = 1.25e-23: trouble with node i0". CI run 9 (a copy of its ff run folder, two
cores with other work on the machine): five decks stopped at 10 ps and ran through at the retry's
2 ps: closed_s2 (12.59 ns), closed_s3 (5.92 ns), closed4_s3 (the 21-cycle run, 55.92 ns),
search_s8 (2.59 ns), closed_s9 (2.59 ns), each named "i0".

**Node.** The same in all five: the inner nodes ln1, ln2, ln3 of the fb half's clear stack
(xpfd.xd.ln1..ln3: la = NAND4 of c9, c12b, oc13, oxsb in spice/pfd.sp; ln1 between the c9 and
c12b devices, ln2 between c12b and oc13, ln3 between oc13 and oxsb). Found by rerunning each deck
alone from the run folder (its .run.sp, ngspice -b, design-time) with a wrapper library around the
kit's BSIM-CMG OSDI model that printed, for every Newton iteration near the stop, the largest
terminal voltage of any transistor and where it sat (a design-time instrument, not kept): the
first iterate to leave the rails was always one of these nodes (closed_s2 at 12.5939 ns: ln1 -0.38
V, then ln2 -0.93 V, ln1 -4.1 V, ln3 259 V, then every node; search_s8 ln1 -4.7 V, ln2 -1479 V;
closed_s9 ln1 -1.5 V, ln2 -172 V; closed_s3 ln1 -4.1 V, ln2 49 V; closed4_s3 ln2 -5.8 V), while
the stack's gates, lao and every other node were still within 0.2 V of the rails.

**Cause.** Each stop came about 92 ps after a falling edge of ref (2.5 + 0.09, 5.83 + 0.09, 12.5 +
0.09, 55.83 + 0.09 ns). In lock both halves run the falling edge down their delay chains together.
At that moment in the fb half c9 and oxsb are low, so ln1..ln3 are cut off at both ends (only
capacitance ties them, and at ff and -40 C the off devices leak next to nothing), while the two
middle gates swing in opposite directions: the half's own c12b rising and the ref half's c13 (oc13)
falling, the ref half's chain being a stage or so ahead when fb lags by a few ps (the seeds that
stopped). The ref half's stack sees the fb half's c13 well after its own c12b, which is why only
the fb half's stack ran away. From the step's start the Newton iteration on those floating nodes,
at steps of 4.4-4.7 ps (below the 10 ps largest step), ran off to volts, then to 1e19 V and NaN
within ten iterations. The stop itself then follows from the simulator: ngspice evaluates an OSDI
device at the last iterate, and that iterate was not reset after the failed step, so every retry
at a smaller step began from the NaN (all 2060 transistor terminals NaN in every later iteration,
by the same wrapper) and the step fell to 1.25e-23 s. "i0" is only the first node of the deck's list
(the pump code's tie after vdd), where ngspice's convergence test first met the NaN; it has no part
in the stop. With `set ngdebug` ngspice says so: "non-convergence, node i0 is nan".

**Before.** A 5 ps largest step stopped later (seed 2, 15.92 ns), a 2 ps step ran through (the
bench's retry, 5 times the deck's time), so did gear and rshunt 100 MOhm (not taken). A 3 ps
largest step over the whole run also ran through for closed_s2, closed_s3, search_s8 and closed_s9
(46.7, 37.9, 16.3, 40.1 s on one quiet core against about 18 s for a whole closed run at 10 ps):
too dear for the bench's budget.

**Fix.** The step at the event: benches/step_window.va (a bench helper, compiled by OpenVAF by
mk/stepwin.mk into build/osdi/step_window.osdi, loaded by benches/spe_loop.sp and spe_search.sp
with pre_osdi) bounds the step to 2 ps from 20 ps before each falling reference edge's mid-point
for 250 ps (the chains' run at ff is about 100 ps, at ss about twice), and lets it grow to the
deck's 10 ps elsewhere. The circuit is unchanged, and so are the solver's tolerances. Seed 1's
closed run at ff with and without it (design-time, the CI run's deck): 19.3 s against 17.7 s, and
the phase errors at its seven edges within 0.15 ps of each other (last two 9.109 / 9.112 and 8.994
/ 9.007 ps). The project's netlist reader (meas/netlist.cpp) reads an N element whose model is not
one of the kit's nmos_* / pmos_* as an OSDI device with no transistor in it, so the mismatch
generator gives the window no offset. The retry at 2 ps (run_with_fallback in
tools/rbench/pump_table.cpp) stays for a stop elsewhere; the bench counts it in numerics_retries.
Runs of the whole bench, one ngspice run at a time on one core (runs/spe-times.txt): at ff
before, five stops and their retries ran it out of its 12 minutes (656 core-seconds, no figures);
after, no stop at ff, tt or ss over the ten seeds, 482 / 310 / 275 core-seconds at ff / tt / ss.

**Hold.** With the stop removed, the same bench at ff (design-time, `signoff sim signoff/rannoch.toml
spe --corner ff`, commit 751e7f3) failed on seed 3: its closed run, then the run from its own mean
and the secant's third run, each of seven cycles, did not hold (the last: span 0.99 ps, drift 0.25
ps a cycle against the bench's 0.15; phase errors 2.98, 2.62, 2.63, 2.26, 2.26, 2.14, 1.70 ps),
with and without the PFD's reset-state `.ic` in spe_loop.sp (without it: -2.12 ... -0.63 ps, and
five retries at other seeds). Seven cycles are a fifth of the loop's slow pole (R C1 about 69 ns, 21
cycles, at ff), and near zero error the PFD's transfer with the clear settles the loop more slowly
at this seed. Fix: when the three short runs do not hold, a last run of 21 cycles from the last
run's start is judged on its last five (bench_spe.cpp, kClosedCyclesLong); the bench prints
closed_restarts_sK = 3 for such a seed. The hold's own limits are unchanged.
