# pfdcp at ff: a solver stop in the fb-leading segment with the 10 ps largest step (open)

**Run.** `RANNOCH_JOBS=3 signoff sim signoff/rannoch.toml pfdcp --corner ff` in this tree (spice/pfd.sp
with the clear la, netlist of commit 16233f2; the bench's largest step 10 ps, commit afa17b2; the
grid with the boundary's points; spice/cp.sp as on main), schematic, 2026-12-21 18:18-18:31 UTC.
The third segment (fb leading: lockwin points, coarse points, the 14 boundary points, the sweep to
-(T - 19.5 ps), then the judged +12 ps) stopped at the coarse step: "Timestep too small; time =
1.87772e-07, timestep = 1.25e-23: trouble with node i0". The bench rendered the segment again at
1.7 ps throughout (solver_retries 1), which ran through (ngspice 463 s for that segment, 725 s for
the three side by side, 741 s in all). The printed ngspice error voids the corner under signoff:
rows pfd_range and pfd_dead_zone were "not measured" at ff (pending item pfdcp-retry). The
segments 1 and 2 and the tt and ss runs ran through at the coarse step.

**Where.** 187.772 ns is cycle 56 of the segment, the judged +12 ps right after the last sweep point
-(T - 19.5 ps), about 100 ps after that cycle's reference source edge (ref at the PFD's pin about
28 ps after it, fb about 12 ps later): the PFD's set and reset and the pump's switching of that
cycle, with the pump's dump-node servo wound up by the 31-cycle dn sweep
(docs/notes/pfd-ff-pump-windup.md). i0 is the pump's code input through its 1 kOhm tie, the node
where Newton gave up; the same node was named in the stop of docs/notes/pfd-ff-pump-windup.md (ff,
367.7 ns, the first cycle of that sweep, with the pump's held servo reference and a 100 ps step).

**Not found.** The node that fails to converge and its cause were not found: the run's decks were
overwritten by the next bench run before the stop could be cut out and rerun with every node saved
(the recipe of docs/notes/pfd-boundary-deck-solver-stop.md), and a whole ff run again (12 minutes)
did not fit. Nor is it known whether the clear la, the smaller largest step or their combination
brings it: CI runs 3 and 4 at ff (the netlist before la, 100 ps step) had no retry. Next: the
segment's deck (`rbench dev bench:pfdcp ff RUNDIR refbuf pfd cp lpf bias lockwin` writes it) cut at
187.9 ns with `.save all` from 185.5 ns, the last steps and the fastest nodes read from the raw
file; then the same with spice/pfd.sp before la.

**The retry.** Kept as it is (a whole segment again at the fine step): the stop comes in the very
cycle whose purpose is the pump's state after the sweep, and ngspice here has no saved transient
state to restart from, so a restart after the last good cycle would start that cycle from an
operating point without the wound-up pump and judge something else. Whether a retry's message
should void the corner is signoff's rule and is not changed here.
