# vco: a band picked at one temperature-and-supply extreme leaves vctrl far outside the window at the other (review C2)

**The case.** The chip picks its band once, at calibration; afterwards temperature and supply drift
while the loop holds the band code. The logic steps the band on vwin's `lo`/`hi` only in ACQUIRE
(`rtl/rannoch_acquire.sv`: `active` is the state ACQUIRE); in LOCKED, TRIM and READY it watches
only `wide` and the count, so a drift is left to vctrl, which must stay inside the control window
0.2 V … vdd − 0.2 V.

**The bench** (`rbench drift`, `tools/rbench/bench_drift.cpp`; `make band-drift`). At the corner's
process (its models, rfac, cfac and wire loads), four conditions of the specification's range:
coldhi (−40 °C, 0.735 V), hotlo (125 °C, 0.665 V), coldlo (−40 °C, 0.665 V), hothi (125 °C,
0.735 V). At each, one sweep of `benches/osc.sp` (the vco with the bias block, div2 and outbuf,
vctrl through the filter's network) with the corner's header moved to the condition
(`meas::condition_header`: its `.temp` and `.param vdd` lines), every band at five vctrl levels
from 0.12 V to vdd − 0.12 V, and the filtered bias's step when `byp` falls (two operating points,
band 7, vdd/2), which turns the table into the locked loop's. At −40 °C that operating point has no
solution (ngspice's gmin and source stepping fail on the static ring with en high, as at ff:
`docs/notes/vco-bias-filter.md`), and the cold tables are taken without the step; at 125 °C it is
−0.33 to −0.36 % (tt), a few mV of vctrl, against the volts below. For each direction of coldhi ↔
hotlo and coldlo ↔ hothi and each output frequency: the band picked at the first condition (the
nearest-centre band whose vctrl lies inside vwin's window there, the bias block's vlo and vhi read
in the same run: 263 / 473 mV at 0.735 V, 238 / 428 mV at 0.665 V, tt), the vctrl that the same
band needs at the second condition, and its margin to the control window. A vctrl beyond the sweep
is printed as the sweep's end with `beyond_…` = ±1, and its margin is then a bound.

**Failure** (schematic; tt: `runs/band-drift.txt`, commit d4fafee; ff and ss, first pair:
`runs/band-drift-ss-ff.txt`, `runs/band-drift-ss.txt`). At tt every one of the 15 picked cases leaves the control window, and
beyond the sweep (vctrl below 0.12 V going hot, above vdd − 0.12 V going cold); 4.8 GHz at coldlo
has no band inside vwin's window at all (band 0 does not reach it below vhi = 428 mV):

| f | coldhi → hotlo | hotlo → coldhi | coldlo → hothi | hothi → coldlo |
|---|---|---|---|---|
| 3.0 GHz | band 6: 0.348 V → below 0.12 V | band 15: 0.350 V → above 0.612 V | band 5: 0.319 → below 0.12 | band 15: 0.300 → above 0.542 |
| 3.6 GHz | band 3: 0.345 → below 0.12 | band 10: 0.342 → above 0.612 | band 2: 0.311 → below 0.12 | band 11: 0.377 → above 0.543 |
| 4.2 GHz | band 1: 0.352 → below 0.12 | band 6: 0.284 → above 0.612 | band 0: 0.312 → below 0.12 | band 7: 0.326 → above 0.542 |
| 4.8 GHz | band 0: 0.402 → below 0.12 | band 4: 0.356 → above 0.612 | no band in vwin's window at coldlo | band 5: 0.409 → above 0.542 |

Worst margin at each frequency: at most −80 mV (a bound: the sweep ends 80 mV outside the
window). Every band that ACQUIRE would keep at the first condition fails the same way
(`kept_worst_margin_mv_…`).

ff (`runs/band-drift-ss-ff.txt`, commit cc1077b, the first pair only, RANNOCH_DRIFT_PAIRS=1): all
8 picked cases leave the window, beyond the sweep: 3.0 GHz band 7 (0.344 V at coldhi, below
0.12 V at hotlo) and band 15 (0.288 V at hotlo, above 0.612 V at coldhi); 3.6 GHz bands 5 (0.384 V)
and 11 (0.318 V); 4.2 GHz bands 3 (0.377 V) and 8 (0.332 V); 4.8 GHz bands 1 (0.326 V) and 6
(0.383 V, above 0.611 V). Read from that run's tables (byp high, `drift_C_tuning_curves.txt` in its
folder) at 0.35 V, coldhi → hotlo moves those bands' frequency by +37 to +55 %, against a reach of
10.2–11.9 % at hotlo (tt's picked bands, the same way: +35 to +51 %).

ss (`runs/band-drift-ss.txt`, commit 6249b58, the first pair only): all 7 picked cases leave the
window, beyond the sweep: 3.0 GHz band 4 (0.357 V at coldhi, below 0.12 V at hotlo) and band 12
(0.312 V at hotlo, above 0.612 V at coldhi); 3.6 GHz bands 1 (0.369 V) and 7 (0.319 V); 4.2 GHz
bands 0 (0.460 V) and 3 (0.279 V); 4.8 GHz band 1 (0.367 V at hotlo); and 4.8 GHz has no band
inside vwin's window at coldhi (−40 °C, 0.735 V): a range failure at that crossing. From that
run's tables at 0.35 V, coldhi → hotlo moves those bands by +35 to +45 %, reach 10.3–11.4 % at
hotlo.

**Bench repairs on the way.** (1) The bias block's thresholds were first averaged to the deck's
stop time, which the deck carries with six digits, so the run ended just before it and the mean
failed (commit 0040589 averages to the run's last point). (2) At ss the cold sweep failed the
sweep's own guard (the filtered bias pg must move by less than 1 mV over the sweep): at −40 °C the
replica slews pg more slowly, and pg was still 2.1 mV above its end value at 15 ns, the sweep's
start at the corners (within 0.05 mV by 20 ns; read from that run's raw file). The first ss run
(`runs/band-drift-ss-ff.txt`) and a second with the guard read from 1 ns means
(`runs/band-drift-ss-pg-start.txt`, commit e644beb; that change was taken back, since the move was
real) failed so; the drift bench now starts its sweeps at 25 ns (commit 6249b58, `runs/band-drift-ss.txt`).
tt and ff ran with the 15 ns start and passed the guard.

**The drift budget** (tt, the same run; each picked band read at vctrl = 0.35 V, the largest of
the picked bands; the band's reach is f(vdd − 0.2 V) / f(0.2 V) − 1, the least over the four
conditions, all that the control window can take up in that band):

| f | temperature, −40 → 125 °C | supply, 0.735 → 0.665 V | both (coldhi → hotlo) | reach | temperature / reach | supply / reach |
|---|---|---|---|---|---|---|
| 3.0 GHz | +53.9 % | −3.2 % | +50.5 % | 10.9 % | 494 % | 29 % |
| 3.6 GHz | +51.9 % | −3.7 % | +48.1 % | 10.5 % | 493 % | 35 % |
| 4.2 GHz | +49.1 % | −4.1 % | +44.7 % | 10.2 % | 483 % | 41 % |
| 4.8 GHz | +47.3 % | −4.1 % | +42.6 % | 10.2 % | 466 % | 41 % |

Temperature alone moves the free-running frequency by about five times what the window can take
up in a band; the supply's ±5 % alone uses 29–41 % of it. Even a temperature-flat oscillator would
have to hold its band's target within the remaining reach less half a band step (3.7–7.8 % at tt).

**Cause.** The ring's current is mostly the header's, a 360:1 mirror of the bias block's unit,
which is PTAT over R (`spice/vco.sp`, `docs/notes/vco-kvco-corners.md`: 5.26 / 6.20 / 4.91 µA at
tt / ss / ff follow T / (R · rfac)); the kit's resistors have no temperature coefficient, so the
unit grows as the absolute temperature, × 1.71 from 233 K to 398 K. The starved ring's frequency
goes about as the current to the power 0.57–0.68 (`docs/notes/vco-kvco-corners.md`), which alone
gives +36 to +44 %; the rest of the +47 to +54 % (the ring's own devices at the starved supply,
the V-I's knee moving with the threshold) is not separated here. The bias unit was made PTAT so
that Kvco/f and the pump current track (the loop gain's spread, review R6); nothing cancels the
frequency's own drift. The specification's corners pair ss with 125 °C and ff with −40 °C, where
process and temperature move this ring's frequency in opposite directions, so the osc bench's
range and its ratio bands (44–112 mV inside vwin's window) never saw it; the band search at each
corner hides it too, since it picks afresh.

**Mend proposed** (not made here: the oscillator and the bias block are left as they are).
1. Bias (the one mend that keeps the lock undisturbed): feed the header from a current whose
   temperature law cancels the ring's, a PTAT unit summed with a falling (CTAT) share, trimmed so
   that f at fixed vctrl and band moves by less than the reach left after the supply's share and
   half a band step: about 2 % over −40 … 125 °C at tt on these figures (a 25-fold cut). The V-I's
   gain (1/R) and the pump's current would then have to be reconsidered for R6, since Kvco/f would
   no longer follow the unit.
2. Logic: step the band while locked. ACQUIRE's rule (a step on `lo` or `hi` held for 8 cycles)
   does not run in LOCKED, TRIM or READY. Letting it run there would keep vctrl inside the window,
   but each step puts one band (3.7–7.8 % at tt) on clk_out's frequency until the loop takes it
   up (the model's relock times are 0.7–1.4 µs), and a full temperature sweep needs about ten
   steps at tt. Acceptable only as a back-up to 1.
3. A fine tracking control: a few-bit current DAC beside the header, with steps small enough for
   the locked loop to absorb (0.3–0.5 % of f, 4–7 mV of vctrl at tt), stepped by the logic one code
   at a time while `lo` or `hi` holds in LOCKED. Its range must cover what 1 leaves; without 1,
   about 100 codes.
The band overlap (46–64 %) does not help: the drift exceeds any one band's reach, and the overlap
only governs which band is picked.

**Not run.** ss and ff at the second pair (coldlo ↔ hothi), and so their budgets: the runs were
cut to the first pair to fit the time set for this work (`runs/band-drift.txt`, last line). The bench's
figures come from byp-high sweeps scaled by the operating points' step; no closed-loop run at two
temperatures was made.
