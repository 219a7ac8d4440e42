# pfdcp bench: ngspice aborts after a coarse step across a fast edge; the bench's cost

**Runs.** Design-time decks of the pfdcp netlist (refbuf, pfd, cp, lpf, bias, lockwin) at tt and
ff, and an 18-stage chain of 1-fin inverters alone (schematic), in the run folder, outside signoff.

**Failure.** With a maximum step of 10 ps or more, every deck stopped with "Timestep too small ...
trouble with node ..." at the first fast edge, and a smaller step never recovered it: after one
accepted step of about 12-16 ps across a switching stage, ngspice cut the step to 1e-23 s without
converging. The chain alone did the same at a 50 ps maximum step with trap, gear and backward
Euler alike. With the kit's model file copied and igcmod, igbmod set to 0 (gate tunnelling off,
a diagnosis only), the chain ran to the end at 50 ps: the gate-tunnelling terms are what Newton
cannot get back from. The kit's devices (OSDI) add no truncation error of their own, so nothing
but the maximum step keeps a step short across an edge; the wire capacitors' truncation error does
(`chgtol=1e-18`), but that run still stopped on lockwin's slow ramp (12 ps steps) and was slower.
Inside the edges' activity a 3.1 ps step stopped a tt run after 112 reference cycles and 3.8 ps an
ff run within two; 2.2 ps at tt and ss and 1.7 ps at ff (a 40th of the PFD's latency) ran every
corner through.

**Fix.** A step pilot in benches/pfdcp.sp: a sine gated by a window after every source edge, on a
capacitor of its own (nothing of the IP touches it), whose truncation error holds the step near
2.2 ps inside the windows (ss-measured activity, scaled by the PFD's latency); between edges the
step grows to 50 ps. The sine's phase restarts at each window, so that each edge meets the same
steps; a first try that let the phase run back to zero while the gate was still closing doubled
the number of steps. Two more causes of a stall, also fixed: a gate corner of the pilot falling a
hair from a source's corner (the windows open 13 ps before their edge), and an operating point
with the PFD's latches at mid-rail (metastable: `.ic` now starts every storage node reset), or
none at all at ff (`rshunt=1e9`, as the loop bench).

**Cost.** About 480 accepted steps (plus a quarter rejected) and 1400 Newton iterations a
reference cycle at 2.6 ms each: 5-6 s a cycle on this machine with the other benches running, so
the grid that the sign range and the dead zone need (about 140 cycles) takes 10-15 minutes a
corner, against a budget of 5. Left open (pending `pfdcp-time`).

**Scatter.** The net charge per cycle carries a numerical scatter of about 0.005 fC at ff (the
slope between dead-zone points 0.38 ps apart spread with a standard deviation of 0.45 of the pump
current in a design-time run); one such step below a tenth of the current is enough for a 0.38 ps
dead zone figure. A finer step in the dead-zone windows would cut it at about a third more run time.
