# spe at ff: seed 2's closed run stopped in the solver at a 10 ps largest step

**Run.** CI run 7 (`.ci/run` on a clean clone of commit 9892c3e, 2026-12-21, runs/ci-times.txt),
schematic: the spe bench at ff, seed 2's closed run (benches/spe_loop.sp: refbuf, pfd, cp, lpf, bias
on transistors with seed 2's mismatch, the oscillator's gain closed behaviourally, trap, KLU,
rshunt 1 GOhm, largest step 10 ps) stopped: "Timestep too small; time = 12.5895 ns, timestep =
1.25e-23: trouble with node i0". The bench's retry ran the same deck again at "a 10 ps largest
step", which the deck already had since its step was cut to 10 ps (T6), and stopped at the same
time: the corner had no static_phase_error.

**Where.** The deck copied to a run folder and cut to 12.0-12.62 ns with every node saved: the stop
comes as both halves of the PFD run their chains on the clocks' falling edges together (in lock ref
and fb fall within a few ps): the fastest nodes over the last 30 ps are the chain taps c11, c9, c12b
of the ref half and c8b, c11 of the fb half at 73-86 mV/ps; the step was 4.2-4.7 ps, not at its
largest. The step fell to 1.25e-23 s without convergence: Newton did not converge there at any step.
i0 (the pump code's tie) is only the node where the iteration is reported.

**What removes it (design-time, the same deck, whole run to 22 ns).** A 5 ps largest step: stops
later (15.92 ns, the same node named). A 2 ps largest step: runs through (11137 points). Gear in
place of trap: runs through. rshunt 100 MOhm in place of 1 GOhm: runs through (not taken: 100 MOhm
on vctrl would leak about 4 nA, a picosecond of static error). Not found: which device's equations
fail to converge there, or why at this seed alone.

**Fix.** The benches' retry after a transient's "Timestep too small" (run_with_fallback in
tools/rbench/pump_table.cpp, used by spe and the pump table) runs the deck again at a 2 ps largest
step (it was 10 ps, no change once the decks took 10 ps), says so on stderr, and fails on a second
stop. The first run keeps trap and 10 ps.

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
