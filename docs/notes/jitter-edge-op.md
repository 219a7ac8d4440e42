# jitter: the frozen edge stages had no operating point

**Symptom.** The random-jitter estimate freezes each stage on the paths of ref's and fb's rising
edges at its switching point and runs .noise there (tools/rbench/loop_noise.cpp). The first deck was
the delay deck's circuit (benches/blocks_delay.sp: refbuf, div2 -> fbdiv, the PFD with lockwin and
vwin on ref and fb) with a hold on each stage's input: at tt every DC sweep ended in "Transient op
failed, timestep too small" after gmin and source stepping (trouble with the oscillator stand-in's
node c1, nan on every node), and the whole run took 9.6 minutes before it failed. Closing a hold on
every node of both paths at its level before the edge did not help; neither did `.nodeset` from the
transient's start state.

**Cause.** Two kinds of node have no DC solution of their own here: the dividers' latching and
dynamic nodes (fbdiv's three master-slave flip-flops with both their latches partly transparent
while the clock sits at mid-rail; div2's dynamic nodes), and the latches of the blocks clocked by ref
and fb (vwin's sense amplifiers, lockwin's flip-flop, the PFD's halves), which go metastable when
their clock is frozen at mid-rail, exactly the point the estimate needs. Dropping blocks one at a
time (design-time decks, not kept) showed the dividers alone failing without the holds; with all
path nodes held the whole deck still failed until `.options rshunt=1e9` (1 nS from each node,
noiseless), and the DC sweeps then still stopped where ref or ckb crossed mid-rail.

**Fix.** Two decks: benches/noise_edge.sp, the transient with the real loads, gives each stage's
slope at its crossing; benches/noise_edge_op.sp, the frozen points, holds every node of both paths
and fbdiv's latch nodes off the path (masters and slaves of flip-flops 0 and 1, master of 2) at
their levels before the edge, opens only the frozen stage's output, has `rshunt=1e9`, and loads ref
and fb with each block's input gates as an inverter of the same devices and fins (the PFD's NAND,
lockwin's delay inverter, vwin's sense amplifier and clock inverter). Every sweep and operating
point then solves at tt (the stage's output within 0.02 V of vdd / 2), and the edge part takes
about 34 s of ngspice (transient 7.9 s, sweeps 19.3 s, noise 6.2 s).
What it costs the estimate: the frozen output node sees the loads' gate capacitance, not their
latches' internal feedback (small beside the gates' own), and the transient's slopes use the real
loads.
