# pfdcp at ff: a solver stop in a +12 ps dead-zone pair at the coarse step

**Run.** `RANNOCH_JOBS=3 signoff sim signoff/rannoch.toml pfdcp --corner ff` in this tree (spice/pfd.sp
with the clear la, netlist of commit 16233f2; the bench's largest step 10 ps, commit afa17b2; the
grid with the boundary's points; spice/cp.sp as on main), schematic, 2026-12-21 18:18-18:31 UTC.
The third segment (fb leading: lockwin points, coarse points, the 14 boundary points, the sweep to
-(T - 19.5 ps), then the judged +12 ps) stopped at the coarse step: "Timestep too small; time =
1.87772e-07, timestep = 1.25e-23: trouble with node i0". The bench rendered the segment again at
1.7 ps throughout (solver_retries 1), which ran through (ngspice 463 s for that segment, 741 s in
all). The retry's printed ngspice error voided the corner under signoff: rows pfd_range and
pfd_dead_zone were "not measured" at ff (pending item pfdcp-retry). tt and ss ran through.

**Node and cause.** The segment's coarse deck (written again by `rbench dev bench:pfdcp ff RUNDIR
refbuf pfd cp lpf bias lockwin` and copied before its retry overwrote it), cut at 187.9 ns with
`.save all` from 186.9 ns, stopped at the same time (run folder, 18:46-18:50 UTC). 187.772 ns is the
judged +12 ps cycle right after the sweep: a dead-zone pair. At the stop both storage nodes were
falling together (ub of the ref half 0.68 -> 0.01 V, of the fb half 0.74 -> 0.10 V over the last
twelve points), up rising through mid-rail, and the nodes moving fastest over the last two points
were lockwin's r17 (0.65 -> 0.05 V), the pump's switch gate guo (0.67 -> 0.14 V) and the PFD's reset
NAND r0 (0.73 -> 0.22 V); the clear la stayed off (lau, lad at vdd). The steps there were 3.0-3.6 ps:
the pilot's coarse step at ff (3.35 ps), because the bench put the fine step (1.7 ps) only on the
dead-zone grid's cycles, not on other judged cycles inside the dead zone. i0, the pump's code tie,
is only where Newton gave up. So: a coarse step across a pair's set, reset and the pump's switching
at ff, the kit's known need of a step near 1-2 ps over fast edges.

**Fix (tools/rbench/pfd_transfer.cpp, commit c79e6a6).** The fine windows also cover every judged
cycle within 100 ps (where both outputs may set and reset with the pump switching). The ff run
with it (`RANNOCH_JOBS=3 signoff sim ... pfdcp --corner ff`, 18:51-18:56 UTC) ran through with no
retry (solver_retries 0; wall 306 s, 844 s of CPU, 91991 timepoints against 100455 with the retry),
so the corner was measured: pfd_range 12.04 ps (missed: its one wrong sign is the judged +12.04 ps
right after the fb-leading sweep, the pump's wind-up, docs/notes/pfd-ff-pump-windup.md),
pfd_dead_zone 0.44 ps (met). tt and ss were not run again with the wider fine windows.

**The retry.** Kept as it is (a whole segment again at the fine step): ngspice here has no saved
transient state to restart from, and this stop came in the very cycle whose purpose is the pump's
state after the sweep, so a restart after the last good cycle would judge that cycle from an
operating point without the wound-up pump. Whether a retry's message should void the corner is
signoff's rule and is not changed here.
