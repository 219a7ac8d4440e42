# pfd: an edge 20 ps after the other's did not set (sign error at phase error T - 20 ps)

Run: `benches/pfd_dev.sp`, tt, phi = +-3313 ps (schematic). The PFD gave the wrong sign: ud = -21.6 ps
for phi = +3313 ps, and +21.9 ps for -3313 ps.

Cause: with ref leading by T - 20 ps, fb's edge kills up and ref's next edge comes 20 ps later. fb's
kill window (pulling ub high) was still open when ref's set window opened, and the kill window is
about as long as the set window, so the set finished only as its window closed and the keeper
pulled ub back: up stayed low for that cycle, and the pulses that remained looked like a dead-zone
pair with fb leading.

Fix: a PMOS in series with the kill device, gated by the half's own set window (rh): while an
output's own set window is open the other edge cannot clear it (set dominates). The kill device and
this PMOS were sized together (7 fins each) to keep the leader's width at phi outside the dead zone.
After the fix, tt: ud = +3309.7 ps at phi = +3313 ps, -3309.8 ps at -3313 ps. At ss the kill is
mostly blocked (the windows overlap more), so up stays high through the whole cycle: ud = 3331.9 ps,
the right sign, about 19 ps more than phi.
