# vco: the filtered bias after `byp` falls (review L3), and a measurement of it that read 10× high

**The design.** The header's gate pg is the filtered copy of the replica node pk: R10 = 400 kΩ from
pk to pg, C10 = 5.3 pF from pg to vdd (τ = R10·C10 = 2.12 µs at tt, 2.68 µs at ss with R +15 % and
C +10 %). `byp` high shorts R10 with a transmission gate, so pg follows pk while the logic searches
the band; when `byp` falls the only DC current through R10 is the leakage into pg (the header's
gate, the en pull-up stack, the gate's own channels), and pg settles at pk + I_leak·R10. L3 asks for
that error to stay within 1 mV at ss.

Since: C10 is 15.9 pF (R10's noise, docs/notes/vco-header-noise.md); τ = 6.36 µs at tt, 8.05 µs at
ss. The figures below were taken with 5.3 pF; the DC error and the step do not depend on C10.

**Runs (schematic, no layout).**
- Operating points of `benches/osc_byp.sp` (the vco with the bias block, div2 and an inverter as
  loads, band 7 and band 15, vctrl = vdd/2) with `byp` high and with `byp` low, by the design bench
  `rbench osc-bias` (`rbench dev bench:osc-bias CORNER RUNDIR vco bias div2 lpf`), commit 96d999b:

  | corner | pg − pk, byp high | pg − pk, byp low | header current | ring supply vr | f step (f = I/(kCV)) |
  |---|---|---|---|---|---|
  | tt | 0.007 µV | 0.11 mV | −0.19 % | −0.17 mV | −0.15 % |
  | ss | 0.04 µV | 0.57 mV | −0.59 % | −0.75 mV | −0.41 % |
  | ff | not found: ngspice's gmin and source stepping fail on the static ring with en high at −40 °C | | | | |

  So the DC error across the filter is 0.57 mV at ss, inside L3's 1 mV.
- f(t) for 14 µs after `byp` falls at ss (band 15, vctrl = vdd/2, 10 ps largest step), `make
  settle-ss` (bench `settle`, `runs/osc-settle-ss.txt`). Read from its raw file (the ring's rising
  crossings of ckp, mean frequency over ±5 ns around each time): 2.7585 GHz before the fall;
  −0.10 % at 1 µs, −0.18 % at 2 µs, −0.22 % at 3 µs, −0.27 % at 4 µs, −0.29 % at 5 µs, −0.31 % at
  6 µs, −0.32 % at 7 and 8 µs, −0.33 % at 9 to 11 µs, −0.34 % at 12 µs (4.5 τ), with pg − pk
  rising to 0.55 mV: the step settles at about −0.34 % with τ near 2.7 µs. The bench's own exponential fit to
  f(t) over the 14 µs (`runs/osc-settle-ss.txt`, 3 h 20 min of one thread): step −0.329 %,
  τ = 2.63 µs (R10·C10 at ss: 2.68 µs); pg − pk 0.54 mV at the end. The same run's short-span
  estimate, the model bench's former method, printed −3.53 %.

**The failure.** The model bench first took the step from a short transient (10 ns before the fall,
25 ns after): two straight-line fits of the ring's period against time, the step read as the jump
plus τ times the change of the drift rate. It gave −3.44 % at ss (−0.59 % at tt, +0.05 % at ff), and
with it the model's lock at ss took 2.9–4.9 µs (`docs/notes/model-lock-ss-bias-step.md`).

**Cause.** A 0.35 % step with τ = 2.7 µs moves f by about 3 × 10⁻⁵ of itself in 25 ns: the fit had
to resolve a change of period of about 0.01 ps per period, far below what a 3 ps step of the
solver places an edge to. The rate it read was the solver's noise, multiplied by τ / 25 ns ≈ 100.

**Fix.** The model bench takes the step from the two operating points (`measure_vco_bias_dc`,
`tools/rbench/vco_table.hpp`): the header's drain current and the ring supply with `byp` high and
low, and the current-starved ring's law f = I/(k·C·V). At ss it reads −0.41 % against −0.34 %
in the long run (the law leaves out the ring's load changing with its swing); the model's lock at ss
with it is 1.33 µs (design-time `rbench model-params` on tests/cases/params-ss.txt with that step).
At ff, where the operating point is not found, the bench falls back to the short transient and
prints `p_vco_bias_from_op = 0`; at −40 °C the leakage, and so the step, is smallest.
