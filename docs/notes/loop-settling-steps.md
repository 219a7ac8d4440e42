# loop: the settling run lost Newton convergence at every step size worth having

**Runs.** Design-time decks of the settling run (benches/loop_behav.sp's first forms: refbuf, pfd,
cp, lpf, bias, lockwin and vwin on transistors, 424 BSIM-CMG instances; the oscillator and dividers
behavioural), tt unless named, one ngspice thread, in the run folder, not committed.

**Symptom.** With the largest step at 50 ps (there is no 4.8 GHz node in this run, so the step could
follow the reference's edges) ngspice stopped within the first nanosecond: "Timestep too small ...
trouble with node i0" (or `preset`, `aen`: the first node in the list, not the cause). Every
failing step spent the whole iteration limit, even at steps of 1e-23 s, so the run never recovered
once Newton had failed once. Largest step against the outcome, 20 reference cycles:

| largest step | outcome |
|---|---|
| 50 ps, 20 ps, 12 ps | stopped in the first cycles |
| 10 ps | stopped after two cycles |
| 8 ps | tt and ss ran (450 steps a cycle, 4.2 s a cycle); ff stopped at the pump's enable; tt stopped again once the loop reached the dead zone (both PFD outputs pulsing) |
| 5 ps | ran (667 steps a cycle, 6.5 s a cycle at tt) |

Other changes did not help at 50 ps: `trtol=1`, `method=gear`, no `rshunt`, `itl4=100`, `xmu=0.4`.
A chain of four kit inverters runs at 100 ps steps without a rejected step, so the size of the step
alone is not the cause.

**Cause.** The step grows through a switching cascade (the PFD's delay chains, lockwin's, vwin's
latches) until Newton fails inside it. Nothing held it down: the transient's truncation-error
control compares each capacitor's charge error with `chgtol` (1e-14 C by default), and the blocks'
wire capacitances (0.15 fF and 1 fF) never hold 1e-14 C, so no error estimate limited the step
inside a cascade. The first reason found was a separate one, which the final deck also avoids: the
first behavioural oscillator integrated its phase on a 1 F capacitor with a current of 1e12 x the
relative frequency error, a transconductance of 5.6e11 S from vctrl.

**Fix.** A tighter charge tolerance with the largest step at 50 ps: the truncation error of the wire
capacitances then holds the step down inside each cascade, and the quiet part of each cycle takes
large steps. With `chgtol=1e-15`, 40 reference cycles at tt took 102 s (182 accepted and 30 rejected
steps a cycle) against 242 s with the 5 ps step, and the phase errors of the two runs, aligned at the
pump's first cycle, differ by 0.73 ps at most over the 25 cycles they share (a 100 ps step settling to
-4 ps); ss ran its 44 cycles (121 s), but ff stopped 3 cycles after the pump's enable, and so did ff
with `1e-15` and a 20 ps step. `chgtol=3e-16` ran ff's 44 cycles (170 s) and took 127 s for tt's 40, within 0.75 ps of the 5 ps
run (`1e-16` more, `1e-18` 11 s a cycle; a largest step of 100 ps or 200 ps stopped at tt). The
oscillator's phase is integrated by an XSPICE controlled oscillator (d_osc), whose edges are events,
so fb's edges are breakpoints like the reference's. The settling run of the loop bench uses 50 ps and
3e-16 C (tools/rbench/bench_loop.cpp, kSettleTmax, kSettleChgtol).

**Open.** Nothing bounds the step in a cascade except these tolerances, so a new block or corner can
find the failure again; the bench then fails with ngspice's "Timestep too small" (never a figure).

## The largest step at 10 ps

**Runs.** The settling deck (benches/loop_behav.sp) from large starts at ff: fb 1.6 ns behind and
1.2 ns ahead of the reference (`rbench loop-start`, runs/loop-large-start.txt), design-time, in the
run folder.

**Symptom.** With the largest step at 50 ps the deck stopped ("Timestep too small") at ff once dn's
pulses grew to about 200 ps, after the loop's pull-in from a large start. The same deck with a
10 ps largest step ran through in about the same wall time.

**Fix.** Every loop deck with the PFD or the pump on transistors takes a largest step of at most
10 ps (tools/rbench/loop_parts.hpp, kLoopTmax): the settling run (kSettleTmax) and the model's PFD
run (measure_loop_pfd); the ten cycles keep 3 ps and the whole loop (loopfull) 3 ps. The charge
tolerance stays 3e-16 C (1e-16 C in the PFD run). Cost at tt (runs/loop-times.txt): the settling
run 441.5 s, the PFD run 37.9 s, in a run where the unchanged ten-cycle deck took 356.7 s against
586.3 s in the morning's 50 ps run (settling run 600.0 s, PFD run 45.3 s then).

**Later: stops at 10 ps at ff from large starts** (runs/loop-large-start.txt; schematic, design-time).
The 10 ps step did not carry every large start at ff through. From fb 1.2 ns ahead the settling run
stopped ("Timestep too small", KLU: "cause unrecorded", no node named) at 97.3, 164.0 and 137.2 ns
with three fits of the oscillator's law, and from fb 1.6 ns behind at 245.2 ns with one of them
(with another it ran through). Every stop came 69-75 ps after dn rose (137-143 ps after fb's edge
at the PFD), inside a dn pulse of 300-480 ps (fb leading, the loop pulling back after its
overshoot), or, at 245.2 ns, after the PFD had lost the reference's edge at -46.7 ps (a dn pulse
of the whole period: review T1 with fb leading). The pump's currents over those pulses stayed at
12.4-14.5 uA (C1 and C2's charge a cycle against dn's on-time: no wind-up). The same deck with
Sparse stopped at 50 ps (its operating point).

*Node.* The ff -1.2 ns deck (the run that stopped at 137.2 ns) run again to the same point with every
node saved over its last 0.5 ns stopped at the same time: the nodes that moved in its last steps
are lockwin's (spice/lockwin.sp): the threshold inverter on the slow R-C ramp q (q1 falling 0.63 ->
0.17 V), its follower qd (0.02 -> 0.32 V) and the sticky stage's set stack (st1), that is lockwin
flagging dn's pulse as wider than tau (66 ps at ff) 69-75 ps after dn rose; the step had grown to
the 10 ps largest just before (6.4, 8.6, 10, 5.9 ps). *Cause:* Newton fails in that regenerative
switching with the step at its largest, the failure this note began with (a switching cascade that
no tolerance holds the step in), here in lockwin's delay line at the end of a long dn pulse.
*What removed it:* a 5 ps largest step (RANNOCH_LOOP_TMAX_PS=5, design-time): the same start at ff
ran its 249.2 ns through (529.1 s against 417.5 s of the 10 ps run that stopped at 137.2 ns). The
loop bench keeps 10 ps (its +100 ps start gives dn pulses far shorter than lockwin's tau at ff); its
settling run at ff at 10 ps was not run here, nor a 5 ps step in any bench. A run from a large start
at ff needs 5 ps until lockwin's switching is held another way (e.g. a step limit in that cascade).
