# Junction areas: what the rule did to each block (review L6)

Every transistor now carries `asej adej psej pdej` from the one rule in `spice/README.md` (commit
1efc06a). The kit's model file leaves its junction section empty, so BSIM-CMG's default junction
capacitances apply once areas and perimeters are given, and the sidewall term dominates. Each
block's designer adds the block's own lines below: the cause, the figures before and after, and
the run that made each.

## vco (first cut)

**Figures.** One design-time deck, `benches/osc_junction_dev.sp`, run at tt (0.70 V, 25 °C) with
`tools/simdeck.sh benches/osc_junction_dev.sp tt RUNDIR vco bias`: the vco with the bias block
driving ibias, ckp and ckn each loaded by a 2-fin inverter, 1 fF and the crossing wire, vctrl
through 10 kΩ; f from ckp's last 4 rising edges in each 3 ns window. Schematic, no layout. Three
runs of the same deck, 2026-12-20:

| netlist | band 7, vctrl 0.37 V | band 0 (top band), vctrl = vdd − 0.2 V |
|---|---|---|
| vco and bias without areas (`spice/*.sp` of 1efc06a^) | 4.370 GHz, 2.207 mA | 7.566 GHz, 2.418 mA |
| vco without areas, bias with them | 4.370 GHz, 2.207 mA | 7.566 GHz, 2.418 mA |
| vco and bias with areas (1efc06a) | 2.693 GHz (−38.4 %), 2.202 mA | 3.735 GHz (−50.6 %), 2.403 mA |

The currents are the vco's supply current in the same windows. The bias block's junctions change
nothing (its currents are set at DC); the −38 % is the vco's alone and matches the review's
figure for the whole first-cut deck (4.44 → 2.74 GHz, −38 %).

**Cause.** The ring runs at a set current, so its frequency falls with the capacitance on its
nodes, and the rule added a fixed capacitance that the first cut was not sized for. Most of it is
in the band bank: 867 one-fin MOS capacitors on each ring node (units m = 26 … 73 and a fixed
m = 105, source and drain both on the node), each with two junctions of 81 nm perimeter. An AC run
of one 10-fin `nmos_slvt` capacitor at tt (1 GHz, design-time, not kept) gave 0.031 fF per fin of
junction capacitance for both junctions at 32 nm of perimeter per fin; at 81 nm per fin that is
about 0.077 fF per one-fin unit, about 67 fF per ring node, against about 38 fF of bank gate
capacitance in band 0. So the top band, where the bank's switched capacitance is least, lost the
most (−51 %), and the bank's range (the ratio of band 15's capacitance to band 0's) shrank.

**Fix (the redesigned vco, spice/vco.sp).** The band bank's capacitors are PMOS devices with the
gate on the ring node and source and drain on the band line, so their junctions sit on a static
line and load no ring node; each unit is one multi-fin device, and the units are longer
(l = 200 nm: more gate capacitance per fin against the same overlap). The ring and its loads were
resized with every device carrying the rule. Figures: `docs/notes/vco-redesign.md` and the header
of `spice/vco.sp`.
