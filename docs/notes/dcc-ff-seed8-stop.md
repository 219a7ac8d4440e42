# dcc bench at ff: seed 8 stops in the solver at 8 ps

**Seen.** CI run 11 (commit 8218657, unpinned on eight cores): the dcc bench at ff failed at seed 8:
"doAnalyses: TRAN: Timestep too small; time = 8.12e-12, timestep = 3.75e-24: trouble with node
trim0", and the same at the bench's retry with a 3 ps largest step; the log shows the operating point
found only by dynamic gmin stepping, with "singular matrix" warnings at xvco.a3r (a ring node),
n.xvco.xb5.n1#di (a band-bank capacitor's inner node) and n.xdd.nm4p#t (the duty detector) on the
way. The other seeds at ff and every seed at tt and ss ran (CI run 8 passed all three corners
before the V-I mirror went to 10:1 and band unit 1 to 19 fins; since then each of those devices draws
its own delvtrand at a new sigma, so seed 8's draws are not the same circuit as before).

**Cause.** Not found yet. "trouble with node" names the first node of the failing step, not
necessarily the one that diverged (docs/notes/spe-ff-closed-stop.md found the same for the spe
decks: their node was the PFD's clear stack, not the one named). The first step after an operating
point that gmin stepping reached through a singular ring suggests a ring state between its latched
solutions and its balance point at t = 0 (docs/notes/vco-bias-step-ring-state.md).

**Next.** Run seed 8's deck alone (rbench dcc-seed) with a Newton trace of the transistors' terminal
voltages, as for the spe decks; try the ring's balance point as the operating point's guess (the
osc decks' `.nodeset`). Until then the row stands in signoff/pending at ff.
