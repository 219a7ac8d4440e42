# pfdcp bench: a wrong sign at -12 ps after the fb-lagging sweep (the pump's servo winds up)

**Runs.** The pfdcp bench outside signoff (`rbench dev bench:pfdcp`, schematic, grid of 129 cycles
with the coarse points inside the sweeps as before) at tt and ff, run folder only; then design-time
decks of the same netlist with 11 fb-leading cycles from -12 to -3300 ps at tt, with the step held
at 2.2 ps throughout and a 20 ps largest step against the bench's pilot (5 ps, 100 ps).

**Failure.** Both corners gave `sign_wrong = 1`: the -12 ps point that follows the fb-lagging sweep
(about thirty cycles with up high for 1.6 to 3.3 ns) and the 290 ps step back took +0.415 fC at tt,
with dn high 36.1 ps and up 24.9 ps (the same error at rest: -0.19 fC). Along the fb-leading sweep
that followed, the pump's sink current grew from 20 to 41 uA inside one 1 ns dn pulse and reached
76-121 uA (code 9, 22.5 uA) while the held control voltage sagged from 0.353 V to 0.180 V; along the
fb-lagging sweep it rose to 0.386 V and stayed there. The two short decks gave the same charges to
within 0.4 % with either step: the effect is the circuit's, not the solver's.

**Cause.** The pump (spice/cp.sp) sets its sinks from a servo that holds its dump node's charge
constant: every unit's current reaches the dump node whenever it is not steered to vctrl. While up
is high for most of each cycle and dn low, the dump node receives the sinks' current and not the
sources': the servo lowers the sinks' gate for as long as that lasts, and after the sweep the dn
current is far below its value at rest, so a 12 ps dn-leading error's dn pulse carries less charge
than the reset pulse's up current. The fb-leading sweep winds it the other way (the sinks' current
grows, pulling the held vctrl down). The hold of vctrl through the filter's preset switches is weak
against a pump that is on for most of each cycle, so vctrl moves too.

**Signoff runs (commit 8fe3477, runs/pfdcp-times.txt).** The two judged points after the sweeps are
wrong at every corner and no other: -12 ps after the fb-lagging sweep +0.42 / +0.62 / +0.31 fC, +12
ps after the fb-leading one -2.38 / -2.06 / -2.19 fC (tt / ss / ff); at rest the dn plateau at -1000
ps is already 46.5 / 50.1 / 53.2 uA against 21.6 / 26.4 / 20.0 uA up.

**Fix (bench).** The coarse points of each sign (12, 300, 1000, 1300 ps: the pump's current and
plateau) are measured at rest, each sign after a zero-error cycle, before the sweeps; the judged
points after each sweep stay in: -12 ps after the fb-lagging sweep and +12 ps after the fb-leading
one. The design is not changed for the bench. Since the grid runs as three transients side by side
(docs/notes/pfd-bench-solver-steps.md, third pass), each sign's coarse points, its sweep and the
judged point after the sweep stay together in one of them, in that order. **Open (pump):** the servo's wind-up under a one-sided
error is a property of spice/cp.sp (another block's file); it is on the project's list with the
figures above.
