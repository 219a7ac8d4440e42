# pfd_boundary_dev: ngspice stopped at a source's corner with a 2 ps largest step

**Runs.** benches/pfd_boundary_dev.sp (the PFD on the pump's load, one edge pair a cycle of
800 ps, 22 to 62 cycles a run), design-time, run folder only: `rbench dev
benches/pfd_boundary_dev.sp CORNER RUNDIR refbuf pfd cp bias -- tb=800 nc=N refpwl=... fbpwl=...
tmax=2 seed=S` (the commands in runs/pfd-boundary.txt). Four runs of about 60 stopped with
"Timestep too small ... timestep = 2.5e-24", the trouble reported at a source's branch:

| run | netlist | time (ns) | node named | at |
|---|---|---|---|---|
| coarse, tt, seed 0 | clear opening at c8b (not kept), reference a PULSE source | 18.300 | vss#branch | the reference source's falling-edge corner, cycle 22 |
| coarse, ss, seed 0 | the same | 27.900 | vct#branch | the same corner, cycle 34 |
| fine, tt, seed 2 | spice/pfd.sp at 16233f2, both sources PWL | 9.9931 | vss#branch | fb's PWL corner (end of its rise), cycle 12 |
| fine, ff, seed 2 | the same | 7.8631 | vss#branch | fb's PWL corner, cycle 9 |

**Node and cause.** The tt coarse run again with every node saved and the raw file written after
the stop: the steps were 2 ps (the largest) up to the corner, the last one 4.07e-22 s onto it; then
no step converged, down to 2.5e-24 s. At the stop nothing of the IP was switching: the largest change
of any node over the last three points was 0.55 mV (the pump's xcp.k2), the PFD's nodes settled; only
the source's slope changes there. The node ngspice names is where Newton gave up, a voltage
source's branch (Vss of lockwin's input NOR, the vctrl source), not a node of the circuit. The same
cycles in a 3-cycle run passed, so it depends on how the 2 ps steps land on a corner. The first
guess, two breakpoints of the PULSE source's own arithmetic a hair apart, was tested by writing both
sources as PWL (corners in ps, one number each): the fine runs above still stopped, at a PWL corner.
With the kit's devices a 2 ps step onto a source's corner can leave Newton without convergence at any
smaller step (kit notes: ASAP7 may need 1 ps or less; the pfdcp bench keeps 1.5-5 ps around edges).
The trap method is not the cause: the tt fine run with method=gear stopped at the same time.

**Fix.** A 1 ps largest step: the tt fine run of seed 2 ran through at 1 ps (71 s of ngspice against
25 s at 2 ps); both stopped fine runs were run again at 1 ps (run tag fine1ps in
runs/pfd-boundary.txt). Every other run of the boundary (the kept netlist, tt, ss and ff, nominal
and seeds 1-3) ran through at 2 ps and stands. A later use of the deck should take tmax=1.
