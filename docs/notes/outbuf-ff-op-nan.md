# ff operating point returns NaN (outbuf, dutydet benches)

**Seen.** benches/outbuf_dev.sp at ff (0.735 V, -40 C): "Transient op failed ... trouble with node
sp1"; the node dump shows NaN on the input nodes. gmin stepping, source stepping, gmin = 1e-10,
KLU and itl1 did not help. Single inverters and the input stage on their own solve at ff.

**Cause.** Not found. Most likely nodes with no DC path (the stacked nodes of disabled tristate
units, storage nodes) whose only conductance at -40 C is leakage far below gmin stepping's range,
so the Jacobian is near-singular and the model returns NaN on the way.

**Fix (benches).** `.options rshunt=1e9` (1 Gohm from every node to ground, < 1 nA against uA
currents) in both design-time decks: the ff operating point then solves. The block is unchanged.
Any signoff bench holding outbuf (dcc, loop) at ff is likely to need the same option.
