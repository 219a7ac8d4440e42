# pfd: the leader's pulse was phi - 9 ps outside the dead zone

Run: `benches/pfd_dev.sp`, tt, phi = +-500 ps (schematic): ud = +-491 ps, while inside the dead
zone ud = phi + ~0.5 ps. The transfer stepped down by ~9 ps where the lagging output stops pulsing,
a local region of negative slope.

Cause: the kill window (the lagging edge clearing the leading output) opened from chain tap c5 and
the set window from c6b through a NOR: the kill path was a stage shorter, and a single wide PMOS
clears ub faster than the three-high NMOS stack sets it.

Fix: the kill window opens from c7 (NAND3 of c7, c10b and xdb): first +6 ps, then with the kill
devices sized down (now a 7-fin PMOS pair in series, see pfd-wrap-edge-blocked.md) about 0 ps at
phi = 50 and 500 ps, against +1.6 ps inside the dead zone (tt). The remaining ~1.6 ps step is at the
dead zone's edge (|phi| ~ 45 ps at tt), outside the +-10 ps slope check.
