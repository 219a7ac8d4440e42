# loop: the PFD's transfer run for the model stopped at tt and found no operating point at ff

**Runs.** benches/loop_pfd.sp (the settling run's transistor blocks with the loop open, fb from its
driver at one phase error a reference cycle), run by the loop bench's model side
(tools/rbench/loop_model.cpp), design-time runs of `rbench dev bench:loop-model` and of the loop
bench, tt and ff, one ngspice thread, with the filter of the "filter:" commit (R 11 kOhm, C1 8.2 pF,
pump code 6) applied to a copy of the branch.

**Symptoms.**
1. tt, first form (pump enabled through 1 kOhm from a tie, high through the operating point):
   "Timestep too small" at 0.28 ns, before any edge, after "singular matrix: check node
   n.xcp.xl3.nsnk#di" at the operating point.
2. tt, pump enabled by an edge after the operating point, the settling run's step control (largest
   step 50 ps, chgtol 3e-16 C): "Timestep too small" at 4.29 ns, in the second cycle, the one at zero
   phase error, about 90 ps after the edges, with both PFD outputs pulsing.
3. ff, the same deck with chgtol 1e-16 C: "Transient op failed, timestep too small".

**Causes.** (1) With the pump enabled at the operating point, the pump's output legs and the PFD's
dynamic nodes have no defined state there; the settling run never starts that way (the logic raises
`cp_en` after the operating point). (2) The dead-zone cascade (both outputs set, then reset by the
cross pull-downs) is the case the settling run's step control was found for
(docs/notes/loop-settling-steps.md); here it comes at once on an exactly coincident pair of edges and
the 3e-16 C tolerance let the step grow inside it. Runs of the same rendered deck: largest step 20 ps
stopped as well; 10 ps ran (113 s for 16 cycles); chgtol 1e-16 C with 50 ps ran (99 s for 16 cycles).
(3) The PFD's one-shot nodes and lockwin's sticky stage were left to the operating point to find; the
pfdcp bench (benches/pfdcp.sp) starts them reset with `.ic`.

**Fixes.** The pump's enable is a real edge at 0.4 of the first reference edge's time, after the
operating point; chgtol 1e-16 C for this deck (tools/rbench/loop_model.cpp, kPfdChgtol); the PFD's and
lockwin's storage nodes start reset by the same `.ic` as in benches/pfdcp.sp (a 5 ns run of the ff deck
then found its operating point and ran); the deck runs through the pump bench's fallback
(pump_table.hpp: run_with_fallback: Sparse when KLU finds no operating point, a 10 ps largest step
when the transient stops). Each cycle of this deck costs about as much as a settling cycle (6 s at tt
on the loaded machine), so its plan is eight points and one warm-up cycle (43-45 s at tt and ff).
