# cp: the spe bench on the redesigned oscillator

**What changed.** The spe bench (tools/rbench/bench_spe.cpp) first ran on a stand-in oscillator
(cp-spe-flow-runs.md). With the redesigned vco its probe (benches/spe_vco.sp) finds 4.8 GHz inside
vwin's window at every corner (band 2 at tt and ff, band 1 at ss). The oscillator bench's own sweep
(tools/rbench/vco_table.hpp) was not taken over: it sweeps every band over the window, 160-200 s a
corner (runs/osc-ci.txt), against 11-15 s for the probe's two runs, and the bench's budget is five
minutes a corner. The probe now starts from band 2 (the 4.8 GHz band of the osc bench's table) with
byp low, the bias filter at its operating point as in lock. In a design-time run at tt, band 2
(`rbench dev benches/spe_vco.sp tt ...`, ckp, ckn and ring nodes saved) the ring ran in its
differential mode, ckp and ckn half a period apart; it ran at 4.56 GHz at 0.346 V, about 4 %
below the osc bench's figure in runs/osc-ci.txt, whose run predates the bias block's redesign
(the probe with byp high gave the same period within 0.7 %).

**First run: over budget.** `signoff sim signoff/rannoch.toml spe --corner tt` with the bench as it
stood (20 ps largest step, a four-cycle search, nine closed cycles, first probe at band 7) took
366 s at a load average of 8-10 (budget 300 s): 3 probes 22 s, 30-50 s a seed.

**Cause.** Between the PFD's edges the step sat at its 20 ps limit: 2096 steps for the nine-cycle
closed run, about 70 % of them set by that limit alone.

**Fix.** Largest step 40 ps in the search and closed decks. Seed 6's closed deck at tt, run by hand
with 10 / 20 / 40 / 60 ps (same deck, run folder outside the tree): mean phase error over the judged
cycles -7.91 / -7.93 / -8.10 / -8.22 ps, 3422 / 2106 / 1425 / 1211 steps, 29.6 / 23.8 / 16.1 /
15.5 s. So 40 ps moves a seed's figure by about 0.2 ps (1 % of the limit) for a third less time.
Also: the search has a warm-up cycle and two phases (a line through two points; the third point
only checked the line), the closed run eight cycles (six judged, as before), the probe starts at
band 2. With these, tt took 283 s at a load average of 9-10.

**Seed 0 and the shares.** The bench runs the nominal seed (no mismatch) first and centres every
seed's search on its zero. It prints, per seed, the static error's split at the pump's pins: the
pump's share is up's high pulse width minus dnb's low pulse width (the two inputs of the pump's
vctrl switch drivers) over the judged cycles, zero for an ideal pump; the PFD's share is the rest.

**Seen next: ff seeds that do not hold.** At ff four of eleven closed runs needed the restart, and
seed 1's did not hold after it (drift -0.18 ps a cycle, the error moving from -1.2 to -2.3 ps over
eight cycles, the search's zero at +0.2 ps): at tt and ss each seed's closed mean lay within
0.5 ps of its open-loop zero, at ff up to 1.7 ps and, for seed 1, about 3 ps.

**Cause.** Not the loop: the search's charges. Its deck holds vctrl with a source, and after each
pump pulse that source's current rings from step to step (+15.9, -15.9, +15.9 uA ... at every
40 ps step until the next breakpoint), as the trapezoidal rule leaves a current through stiff
capacitance. The trapezoidal integral between sample times is exact (each pair's mean is the
charge's change), but the bench's last window ended at ref + 0.45 T, between samples inside that
ringing, and the interpolated value there was off by up to half a step's ringing. Seed 1's third
cycle read -0.229 fC where the samples give -0.104 fC (C++ with the bench's own functions on the
run's raw file; fb 9.4 ps ahead); a six-point search of the same deck by hand, with 40 and 10 ps
steps, put the zero at -2.8 and -3.1 ps, against the bench's +0.2 ps. The inner bounds
(ref - T/2) happened to fall where fb's falling edge had ended the ringing.

**Fix.** Every window bound moved to the nearest sample time (meas::snap_to_samples, with tests)
before the charges are summed: seed 1's cycles then read 0.0008 / 0.1467 / -0.1039 fC. And, for
a closed run that still does not hold after its restart, a second restart from the equilibrium
that the two runs give by a secant: both start on frequency and differ only in phase, so each
judged mean is eq + a (p - eq) for its start p (the first cycle's phase error), one a for both.
