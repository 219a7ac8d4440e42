# pfdcp bench: ngspice aborts after a coarse step across a fast edge; the bench's cost

**Runs.** Design-time decks of the pfdcp netlist (refbuf, pfd, cp, lpf, bias, lockwin) at tt and ff,
and an 18-stage chain of 1-fin inverters alone (schematic), in the run folder, outside signoff.

**Failure.** With a maximum step of 10 ps or more, every deck stopped with "Timestep too small ...
trouble with node ..." at the first fast edge, and a smaller step never recovered it: after one
accepted step of about 12-16 ps across a switching stage, ngspice cut the step to 1e-23 s without
converging. The chain alone did the same at a 50 ps maximum step with trap, gear and backward Euler
alike. With the kit's model file copied and igcmod, igbmod set to 0 (gate tunnelling off, a
diagnosis only), the chain ran to the end at 50 ps: the gate-tunnelling terms are what Newton cannot
get back from. The kit's devices (OSDI) add no truncation error of their own, so nothing but the
maximum step keeps a step short across an edge; the wire capacitors' truncation error does
(`chgtol=1e-18`), but that run still stopped on lockwin's slow ramp (12 ps steps) and was slower.
Inside the edges' activity a 3.1 ps step stopped a tt run after 112 reference cycles and 3.8 ps an
ff run within two; 2.2 ps at tt and ss and 1.7 ps at ff (a 40th of the PFD's latency) ran every
corner through.

**Fix.** A step pilot in benches/pfdcp.sp: a sine gated by a window after every source edge, on a
capacitor of its own (nothing of the IP touches it), whose truncation error holds the step near 2.2
ps inside the windows (ss-measured activity, scaled by the PFD's latency); between edges the step
grows to 50 ps. The sine's phase restarts at each window, so that each edge meets the same steps; a
first try that let the phase run back to zero while the gate was still closing doubled the number of
steps. Two more causes of a stall, also fixed: a gate corner of the pilot falling a hair from a
source's corner (the windows open 13 ps before their edge), and an operating point with the PFD's
latches at mid-rail (metastable: `.ic` now starts every storage node reset), or none at all at ff
(`rshunt=1e9`, as the loop bench).

**Cost (first pass).** About 480 accepted steps (plus a quarter rejected) and 1400 Newton iterations
a reference cycle at 2.6 ms each: 5-6 s a cycle on this machine with the other benches running, so
the grid that the sign range and the dead zone need (about 140 cycles) took 20 minutes at tt and 15
at ss, and ff did not finish in 25 (signoff sim, schematic).

**Where the time went (second pass).** A 14-cycle deck of the same netlist at tt (run folder,
`.options acct`): 471 accepted and 134 rejected steps and 1970 iterations a cycle, 4.4 ms an
iteration (260 BSIM-CMG instances: lockwin 99, pfd 76, cp 51, bias 23). Per 100 ps of the cycle,
45-54 steps inside the windows (after ref's rising edge 180 steps, after its falling edge 157,
though nothing is measured there) and 3-9 outside them. About a quarter of all steps were the
restarts after breakpoints: every corner of the pilot's PWL gate and phase (seven a window) and of
the sources cut the step to a tenth, and it doubled back over 4-5 steps. The bias block and the
filter do not switch; the step outside the windows was set by the largest step (50 ps).

**Second pass.** (1) The gates are pwl() expressions inside B-sources, which set no breakpoints; a
sine and a cosine on two capacitors keep the larger truncation error near constant, so the step
stays at its target (2.07 ps for 2.2) whatever the phase, without restarting it at each window.
pwl() extrapolates its last segment, so the gate ends on a flat one (a first try held the step at 2
ps through the last cycle). Iterations -14 %, charges within 0.003 fC of the first pass. (2) Two
levels: the dead-zone cycles' windows (from the earlier rising edge to 220 ps times the window scale
after the later one) keep 1.5-2.2 ps (a 40th of the PFD's latency); every other window runs at a
20th of the latency, 3 to 5 ps. On a dead-zone point a 5 ps step moved the charge by up to 0.02 fC
and the on-times by 1 ps (against 0.01 fC between neighbouring points), 3.3 ps by 0.006 fC; on the
sign points 5 ps moved nothing that matters (0.1 % of the charge). 5 ps stopped a calibration run at
ff (latency 69 ps) 37 ps after a reference edge; 3.3 ps ran every ff cycle. A solver stall at the
coarse step makes the bench render the run again at the fine step once (`solver_retries`). (3) The
largest step 100 ps (200 ps stopped a tt run at a reference edge: the step after a source's corner
is a tenth of the step before it). (4) The falling edges' windows shortened to 260 and 180 ps (times
scale) from 300 and 250.

**Cost (second pass).** runs/pfdcp-times.txt (signoff sim at commit 8fe3477, the machine loaded:
load average 7-10 on 8 cores, each ngspice at about 80 % of a core): 927 s at tt, 1005 s at ss, 859
s at ff, with no solver stall; 242 / 269 / 284 points a cycle (tt / ss / ff) against 470 at tt. The
budget of 6 minutes a corner is not met: the grid that the rows need (49 dead-zone cycles at 0.43
ps, 46 for the last 100 ps of both signs at 4.7 ps, 12 around T/2, lockwin's 9, the coarse points
and the two after the sweeps) is 137 cycles, and a cycle costs at least its windows: about 600 ps of
switching at 2-5 ps steps on 260 devices. The levers left: lockwin's 22-inverter capture delay (44
of the 260 devices, and the longest activity after both reference edges) as an R-C delay with two
inverters; fewer dead-zone cycles (a coarser grid away from zero only where a 2 ps flat span could
not hide in it); a solver that skips quiet devices (ngspice evaluates every OSDI instance at every
iteration).

**Third pass: segments side by side.** The grid's cycles are cut into three transients of the same
deck, each from the same start (operating point, cp_en's edge, the filter's preset and two
zero-error cycles), run side by side (the driver's run_parallel, `$RANNOCH_JOBS` processes): the
dead-zone grid (53 cycles, the fine windows), fb lagging (48: lockwin's fb-lagging points, the
coarse points at rest, the sweep and the judged -12 ps after it), fb leading (45: the same of the
other sign, with the judged +12 ps after its sweep). The windows and steps of each cycle are as in
the single run, but the coarse step now has a second bound, 0.21 of the reference buffer's delay
(docs/notes/pfd-bench-fault-ff-stall.md): 4.06 ps at tt in place of 4.46. signoff sim at tt, ss,
ff (commit 8635b93, runs/pfdcp-times.txt): 419 / 294 / 319 s a corner against 573 / 672 / 699 s
for the single run in CI run 2, the same figures within the grids' resolution, and the CPU time
about that of the single run (each segment repeats the operating point and the warm-up; 140
cycles against 135). The dead-zone segment is the longest (about 5 s a cycle against 4.7): it
cannot be cut without judging neighbouring points' charges from different runs.
