# vco: band bank capacitance moved with the ring supply (narrow slow bands)

**Symptom.** First band bank: NMOS capacitors with the gate on the ring node and source/drain on the
band line (line low = unit on). benches/osc_dev.sp at tt (schematic, bias block driving ibias): the
bands covered only 2.41-7.72 GHz (the low end missed 2.3 GHz), and the tuning span of a band fell from
+14.8 % (band 0) to +10.4 % (band 15) over vctrl 0.2 ... 0.5 V, so the overlap of adjacent bands fell
to 31-35 % in the slow half, below the 40 % the band search needs.

**Cause.** With the line at 0 the unit's channel inverts only while the node is above ~0.2 V. Raising
vctrl raises the ring current and its supply vr (0.48 -> 0.53 V), so the node spends longer above the
threshold and the bank's average capacitance grows: a varactor working against the tuning, strongest
in the bands where the bank dominates the node's capacitance.

**Fix.** Gate on the band line, source/drain on the ring node (line at vdd = unit on): the channel is
inverted over the node's whole swing (Vgs = vdd - v(node) >= 0.2 V), and what little the capacitance
moves with vr now helps the tuning. The decoder's lines changed polarity (one driver inverter per line).
Unit sizes were re-graded for the new capacitance per fin. Result: see runs/vco-tuning-first-cut.txt.

**Now (the redesign, `vco-redesign.md`).** Both bank forms above put the capacitors' junctions on a
ring node once junction areas were given (`junction-areas.md`). The bank is now PMOS capacitors
with the gate on the ring node and source and drain on the band line (line at vdd = unit on): the
same inversion over the node's swing as the gate-on-line NMOS, with the junctions on the static line.
