# Decks with the PFD: operating points not found once the PFD had its clear

**Runs.** CI run 6 (`taskset -c 0,1 bash .ci/run` on a clean clone of commit befb5c7, 2026-12-21,
runs/ci-times.txt), schematic: the loop bench at tt stopped at the ten cycles' probe of the whole
transistor deck ("Transient op failed, timestep too small ... initial timepoint: trouble with node
i0"; dynamic and true gmin stepping and source stepping all failed, singular-matrix warnings at
xpll.xpfd.xd.ub, xpll.xpfd.xu.xd and nodes of the ring), and the spe bench at ff stopped at seed 2's
search deck the same way with KLU and again with Sparse (warnings at the PFD's keeper and set nodes
and the pump's switch drivers). The same benches' operating points had been found in the
design-time runs of the same netlists at other corners and seeds (loop at ss and ff, spe at tt and
ss), and these same decks had found theirs in CI runs 3-5, before the PFD's clear la and the pump's servo
on park.

**Cause (the likely one: the `.ic` below removes the failure; the solver's path was not traced).** With the clocks static at the operating point, each half of the PFD holds its state in
keeper loops (ub with its inverter ui, xd and xs with theirs), and the clear la adds a NAND4 on the
other half's nodes: a set of bistable loops with no input that picks a state. Newton then has
several solutions and, from the all-zero start, found none within its steps in these decks. The
node ngspice names (i0, the pump code's tie, or up) is where the iteration blew up, not the cause.
pfdcp.sp and loop_pfd.sp had started the halves in their reset state by `.ic` all along, and found
their operating points at every corner.

**Check (design-time, the CI run's own decks copied to a run folder, tt).** The ten cycles' probe
deck as CI rendered it: no operating point (as in CI). The same deck with `.ic` on both halves' ub,
xd and xs at vdd (the reset state: both outputs low, both decisions precharged, as the clocks are
low at t = 0): the operating point found and the run to its end (610 points). The spe bench's seed-2
search deck at ff as CI rendered it, with the same `.ic`: found, run to its end (1120 points). With `.ic` on the
pump's dump and park nodes alone: no operating point. With both: found.

**Fix.** Every deck that holds the PFD with an operating point starts its two halves in the reset
state by `.ic` on ub, xd and xs (benches/loop.sp, loop_behav.sp, loop_full.sp, spe_search.sp,
spe_loop.sp, blocks_delay.sp, as pfdcp.sp and loop_pfd.sp already did). The `.ic` holds only during
the operating point; the first edges run the PFD from there as from power-up with en low.
