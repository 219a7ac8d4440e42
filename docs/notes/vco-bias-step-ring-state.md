# The model's bias step read +31.9 % from a latched ring

**Seen.** After the V-I mirrors went to 10:1 (docs/notes/vco-vi-mirror-noise.md), the model bench at
tt (design-time run, merged tree) printed `p_vco_bias_rel_step_pct = 31.87` (−0.15 % before), and the
model's lock failed: every ratio took 6.4–7.2 µs and N = 16 never locked (band 0, 5.24 GHz at the
end): the model's table with `byp` low was the sweep's f times 1.32.

**Cause.** `measure_vco_bias_dc` (tools/rbench/vco_table.cpp) takes the step from two operating
points of `benches/osc_byp.sp`, `byp` high and low, as (I_lo / I_hi)(vr_hi / vr_lo) − 1, which holds
for the ring at its balance point. The ring's DC equations also have latched solutions. With `byp`
high the solver found the balance point (every ring node 0.215 V, vr 0.4456 V); with `byp` low a
latched one (a1r and b1r 0.017 V, a4 and b4 0.313 V, vr 0.3481 V). The header's current was the same
in both (5 µA a unit); the whole "step" was the ring's state. Before the mirror change both runs had
happened to land on the balance point.

**Fix.** Both runs guess every ring node at 0.2 V (`.nodeset`, a `{{nodeset}}` field of the osc decks,
empty in the sweeps), and the bench fails when either run's a1r/b1r or a4/b4 differ by 5 mV or more
(a latched ring), so a wrong state can no longer give a figure. Same decks by hand at tt: vr 0.445608
(byp high) and 0.445441 V (byp low), both balanced: step +0.04 %.
