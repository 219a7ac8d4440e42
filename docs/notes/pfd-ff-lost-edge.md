# pfd: at ff an fb edge about 42 ps behind ref's was lost (neither set nor kill)

**Repair taken (spice/pfd.sp, commit 16233f2): a clear of both outputs that does not wait for the
decision.** Each half has a clear la = NAND4(c9, c12b, oc13, oxsb) that pulls BOTH storage nodes ub
high (two 4-fin PMOS, Nla on its own ub, Nlb on the other's) in a window of its edge from c9 (one
stage after the set window's last tap) to c12b (3 stages), when the other edge is the older (the
other half's chain tap c13 already high) and the other half has set in its present clock phase (its
one-shot xs discharged, exported as xsb). For a lagging edge the leader set long before, so the clear
acts whatever the lagger's decision node xd did: a half-way xd that leaves the set stack and the kill
both too weak still ends both outputs, about when a dead-zone pair's reset would have ended, and as
both outputs are cleared together no output is left on alone (once rh has closed, ub has no
pull-down left but its keeper). As in the paper's circuit (Section 2.1, the lagging edge's pulse FH
discharges the leader's node whatever the lagger's node does), only the lagger's own set is
contested. A leading edge never acts: when this edge is the older, the other's c13 rises only after
this window has closed (c12b < c13, with the NAND's own delay to spare). An edge that leads the next
pair after the other edge lagged the previous one (ref up to T - 20 ps behind fb) does not act
either: the other half did not set (it killed), so oxsb is low. Closer than about 4 chain stages
(the other's c13 rising after this edge's window opens) the clear comes after the pair's own reset.
What it costs: dead-zone pairs near the boundary, whose lagger sets late in its window, are cleared
by la a little before rstn would have, so the lagging pulse there is shorter (nominal, 2 to 4 ps
short of the boundary: 2.5 / 9.1 / 15.4 ps at ff / tt / ss against 18 / 24 / 34 ps at zero error)
and (up - dn) - phi grows there (12.9 / 12.2 / 13.7 ps; the short lagging pulse loses more at the
output buffer than the leader's); the band where la, not the kill, ends a lagger (a few ps wide,
right past the boundary) has the leader on for up to 14.9-32.4 ps past |phi| beyond the lagger's
own pulse, below that corner and seed's reset pulse at every tested point (runs below). Tried and not kept (design-time, run folder): the same clear opening as the kill
window closes (c10b, NOR window and NAND3: the half-way band's leader on for 39.4 ps past phi at
tt, above the reset pulse); opening at c8b through a NOR (lagging pulses of the pairs cut to 2-5 ps
over most of the dead zone at ff); the decision stack at 6 fins (the boundary moved inward by about
6 ps, the band's errors the same).

**Runs (runs/pfd-boundary.txt).** benches/pfd_boundary_dev.sp, the PFD on the pump's load with many
edge pairs a run, at tt, ss and ff with the nominal devices and mismatch seeds 1-3: a coarse sweep
(4 ps), bisection below 0.05 ps (0.031 ps) and 0.1 ps steps over +-0.5 ps across the boundary of each
sign (pins, ps):

| corner | fb lagging, pair up to: nominal / seeds 1-3 | fb leading, pair down to: nominal / seeds 1-3 | largest \|(up-dn)-phi\|, \|phi\| >= 10 ps | reset pulse |
|---|---|---|---|---|
| ff | +41.9 / +44.5, +29.9, +41.9 | -47.9 / -35.1, -51.1, -46.4 | 14.9-16.8 | 17.6-18.6 |
| tt | +55.6 / +56.8, +50.6, +54.1 | -60.4 / -58.5, -63.1, -59.8 | 21.4-23.1 | 23.6-25.5 |
| ss | +75.9 / +77.9, +69.4, +73.6 | -79.5 / -78.9, -83.2, -79.0 | 29.3-32.4 | 32.7-36.2 |

No point lost an edge: every cycle's outputs were low at its end, and the largest |(up - dn) - phi|
outside +-10 ps (the leader on past the lagging edge beyond the lagger's own pulse) stayed below
that corner and seed's reset pulse, by 0.8 ps at the least (tt, seed 3). The old +42 ps (ff) and +54 ps (tt) lost edges lie in the band now
ended by la. The pfdcp bench at the three corners: spice/pfd.sp's header and runs/pfdcp-times.txt.

**Runs.** benches/pfd_ff_dev.sp (the PFD on the pump's switch drivers at code 6, with bias, lockwin's
input NOR and every crossing wire; ref through refbuf, fb through 1 kOhm; one edge pair a run from
the reset state, 1 ps largest step), `build/bin/rbench dev benches/pfd_ff_dev.sp ff RUNDIR refbuf pfd
cp bias -- phis=... b0=0 b1=1 b2=1 b3=0 pin=14.67 tmax=1 save=PHI`, schematic, run folder only.
phi is fb's pin crossing minus ref's (vdd/2).

**Failure (spice/pfd.sp at commit eeeaa57).** Sweep +2 ... +60 ps in 2 ps steps at ff: every point
right but +42 ps, where up stayed high to the end of the run (1004.5 ps of the 1.2 ns window, and at
vdd at its end) and dn never rose (peak 0.001 vdd): the loop bench's lost edge at +43.4 ps
(docs/notes/loop-ff-pfd-lost-edge.md), reproduced. +40 ps gave the dead-zone pair (up 62.2 ps, dn
18.0 ps), +44 ps the kill (up 45.0 ps, dn 0).

**Cause (inner nodes of the fb half at +42 ps).** The lagging half decides in its sampling window
(c1 high, c4b high) whether the other output is already high: its decision node xd is discharged
through the stack gated by upi. At +42 ps upi rose inside the window, and xd had fallen only to
0.276 V when c4b closed the window. Nothing then decided it: the inverter xdb (1 fin, loaded by the
kill NAND's 5 fins of gate and the keepers) reached only 0.23 V, and the weak keeper (rvt, 40 nm,
1 fin) pulled xd back up, to 0.36-0.63 V while the set window (rh) was open. The set stack, gated by
the half-way xd, pulled ub only to 0.30 V before rh closed and ub's keeper restored it: no set. The
kill window needed xdb high: killd stayed above 0.72 V: no kill. Neither of the two mechanisms acted,
so up was never cleared. The same deck at +80 ps showed how thin the decision was at ff (-40 C):
even with upi high long before the window, xd was still at 0.22 V when the window closed, and only
the weak keeper finished the fall, some 15 ps later.

**Tried first (design-time only).** A full latch on xd after the window (2-fin pull-down enabled
by c5, 2-fin pull-up enabled by c4b low) and a 2-fin inverter, the evaluation unchanged: the added
capacitance slowed the evaluation, xd reached only 0.38-0.44 V in the window, the latch restored it
high, and the lagging output pulsed (a dead-zone pair) at every tested error up to +-80 ps (runs
f1-f3). With 1-fin latch devices: the same.

**Fix tried (spice/pfd.sp; not taken, see "State in the tree" below).** The evaluation stack 6 fins (from 3), so that xd falls through the window
when the other output is high at its start (0.05 V at +80 ps when the window closes); the inverter
xdb 2 fins; a latch of 1-fin devices on xd, enabled once the window has closed (pull-down through
c5 high, pull-up through c4b low), so that an xd left half-way by an upi rising inside the window
resolves to one side within about two stages, before rh and the kill window read it.

**After (ff, same deck).** 2 ps steps +34 ... +46, and +50, +60, +80 ps; then 0.1 ps steps over
+38.1 ... +39.9 ps: no lost edge. The lagger's decision now changes between +38.6 ps (dead-zone
pair: up 62.9, dn 17.7 ps) and +38.7 ps (kill: up 43.1 ps, dn 0); at +40 ps xd fell to 0.22 V in the
window and the latch took it to 0.10 V before rh opened. The up - dn time steps down by about 5 ps
across that boundary (45.2 ps at +38.6, 39.9 ps at +38.8, the kill's timing), the pump's charge
stays of the right sign and rises across it (0.511, 0.590, 0.547 fC). With the final netlist (commit e460649, the pump's held servo reference added), +30 ... +60 ps in
1 ps steps at ff: every point of the right sign (0.352 ... 0.848 fC), no lost edge, the dead-zone
pair up to +38 ps and the kill from +39 ps. The same deck with the final
netlist, 2 ps steps, the pin-referenced error in brackets: ff -30 ... -50 ps: pair down to -42 ps,
kill from -44 ps, every run right; tt +40 ... +60 (+36.7 ... +56.7 ps): pair up to +50.7, kill from
+52.7 ps; ss +40 ... +70 and then 1 ps steps +72 ... +88 (+32.4 ... +80.4 ps): pair up to +71.4 ps
(there the leader's pulse is 121.5 ps long, the kill's late decision), kill from +72.4 ps: no lost
edge and no wrong sign. Then 0.1 ps steps over -42.1 ... -43.9 ps at ff:
**-43.9 ps lost ref's (the lagging) edge** (dn high 1043 ps of the run, q -13.9 fC; -43.8 ps was a
dead-zone pair with dn 61.6 ps). Inner nodes of the ref half there: when its set window rh opened
(368 ps) xd and xdb still stood at 0.36 and 0.32 V, next to the latch's balance point; the latch
took xd high only by about 380 ps, while rh was already closing, so the set stack pulled ub only to
0.455 V, and killu, with xdb at 0.3 V and falling, only to 0.71 V: neither set nor kill again. The
latch narrows the band in which an edge is lost (at 2 ps steps the old netlist lost +42 ps; now no
point of +38.1 ... +39.9 ps in 0.1 ps steps is lost and one of -42.1 ... -43.9 ps is), but it
cannot close it: some errors leave the latch at its balance point for longer than the two stages
between the sampling window and the set window. **Open.** The cure has to make one of the two
actions certain whatever the decision, e.g. a kill at the end of the set window whenever this
half's output did not set (a lagger that neither set nor killed then still ends the leader), or
more stages between sampling and setting with the latch's time constant known at every corner;
neither is built or run.
The pfdcp bench at the three corners: docs/notes/pfd-ff-pump-windup.md and spice/pfd.sp's header.

**State in the tree (before the repair above): not taken.** With the latch (and the earlier pump) two ff runs stopped in the
solver, on copies of the tree with this netlist, 2026-12-21, design-time: `signoff sim
signoff/rannoch.toml pfdcp --corner ff` (RANNOCH_JOBS=3): the third segment stopped at the coarse
step ("Timestep too small"), its retry at the fine step ran through (sign range 11.94 ps, one wrong
sign at +12.05 ps from the pump, dead zone 0.45 ps), but the retry's printed ngspice error voids the
corner under signoff, so pfd_dead_zone would have no value at ff; and `signoff sim
signoff/rannoch.toml loop --corner ff` (RANNOCH_JOBS=2): the ten cycles' probe of the whole
transistor deck found no operating point ("Timestep too small; initial timepoint: trouble with node
cp_en"). spice/pfd.sp stays the design without the latch, and the lost edge near +43 ps at ff stays
open (pending rows rannoch:spec:model_agreement and pfd-ff-lost-edge). Next: find why the latch's
nodes stop the solver at ff (its enables c4b and c5 switching both latch halves at once at the
operating point is a first suspect), or the kill at the end of the set window named above.
