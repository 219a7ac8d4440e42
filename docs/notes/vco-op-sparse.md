# vco: operating point fails (solver and Newton divergence)

**Symptom 1.** The first full vco netlist (ring, band bank, decoder, bias mirrors, output buffers) in a
plain ngspice deck: `.op` and the transient's operating point end in "Transient op failed, timestep
too small ... trouble with node ibias" after gmin and source stepping (35 s to 100 s of work), with
NaN on every node. The same circuit in parts (ring alone, bias mirrors alone, decoder with bank)
solves in under two seconds; removing either the band banks or the wiring capacitors also lets it
solve. **Fix 1.** `.options klu`: KLU found that netlist's operating point in one pass (1.7 s, tt).

**Symptom 2.** After the band bank moved to gate-on-line capacitors (vco-band-bank.md), KLU also fails
at some codes (band 15 with vctrl = 0.5 V, tt): Newton diverges (node voltages of 1e13 V and more)
through gmin and source stepping; `rshunt`, `gmin`, `itl1`, more gmin/source steps and `noopiter` did
not help. The ring's symmetric (metastable) point is the hard solution: every inverter sits at its
threshold with its full gain. Ramping the supplies from zero instead is no use in a short deck: the
fixed bias then needs ~70 ns to charge the 1 pF filter from 5 uA even with `byp` high.

**Fix 2.** The vco's decks give the ring a kick: `.ic` on one ring pair (a1r = 0, b1r = 0.5 V) plus a
`.nodeset` on the bias nodes. The operating point then solves at once and the ring oscillates from the
first cycle. benches/osc_dev.sp carries `.options method=trap klu`, the `.ic` and the `.nodeset`. A
command bench or the closed-loop deck that holds the vco needs the same kick. (`.noise` needs
`.options sparse`; a deck that runs `.noise` on the vco must be checked on its own.)

**Still open: ff.** At ff (0.735 V, -40 C) the deck's operating point fails even with the kick, KLU,
the nodesets on the bias block's nodes, or an ideal 5 uA sink in place of the bias block; the same
deck with the FF models at 25 C solves and oscillates (6.77 GHz, band 0, vctrl 0.2 V), so the cold
temperature is what breaks Newton. `optran` with 1 ps steps "succeeds" but leaves the 2.5 MOhm / 1 pF
bias filter unsettled (ring supply 0.23 V), so its result is not an operating point. No ff tuning table
exists yet. Next to try: an operating point at 25 C saved and loaded as `.nodeset` for the -40 C run.

**Now (the redesign).** No kick: with en low every node of the vco is held at a rail, the operating
point solves at tt, ss and ff with no .ic, nodeset or rshunt, and the ring starts by itself when en
rises (`vco-op-ff.md`). A deck that starts with the vco's en high still fails at ff.
