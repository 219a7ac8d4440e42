# loop: first closed loop on transistors missed lock by 7 ps at tt

**Run.** `signoff sim signoff/rannoch.toml loop --corner tt` (schematic, every block), pump code 8
(20 µA), R = 10 kΩ, C1 = 15 pF, C2 = 0.73 pF, started with fb lagging ref by 100 ps at the PFD's
inputs, 35 reference cycles: `lock_error_ps = 27.4` (limit 20), `static_error_ps = -26.7`,
`power_mw = 2.18`, Kvco 2.67 GHz/V (band 6, vctrl 0.378 V). The phase error fell from +100 ps, crossed
zero at 50 ns, overshot to -27.4 ps at 100 ns and was coming back at about 0.1 ps/ns
(runs/loop-first-cut.txt).

**Cause.** Two parts. (1) The zero of the filter (1.06 MHz) against a crossover near 5 MHz leaves a
slow tail after a phase step of about (fz/fc) of the step: the behavioural loop
(`benches/loop_behav.sp`, same Kvco and pump) shows -16.5 ps over the same cycles. (2) A static
offset of about -10 ps at 20 µA: a PFD-and-pump deck (ref and fb from like sources, vctrl held by a
source, charge per cycle against phase) put the zero of net charge at -8 ps at 20 µA and at -5 ps at
37.5 µA, so it is a fixed charge per cycle (about 0.2 fC of net up charge from the switches'
injection while both outputs pulse in the dead zone), not a timing skew. Deriving upb from the
storage node instead of a transmission gate, and 6-fin output drivers, were tried in that deck and
did not reduce it (the drivers made it worse); both were left out.

**Fix.** Pump code 15 (37.5 µA) halves the offset in time; C1 = 30 pF moves the zero to 0.53 MHz so the
tail is about a third of the first cut's (behavioural: -6.4 ps over the judged cycles); C2 stays
0.73 pF, so the pole is at 22 MHz, the crossover about 10 MHz and the phase margin about 57° with
the reference's sampling delay. Open: the injection itself (pump switches), to be taken up with the
static-phase-error bench and its mismatch seeds.
