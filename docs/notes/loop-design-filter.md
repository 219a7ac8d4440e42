# loop design: pump code 6 at every ratio, filter 11 kOhm, 8.2 pF, 0.45 pF (review L1, L2)

**Failure.** With the redesigned oscillator (Kvco 2.0 / 3.3 / 4.7 GHz/V near 4.8 GHz at ss / tt / ff)
the former choice, pump code 9 (about 23.7 uA) with 12 kOhm, 15 pF, 0.45 pF, put the model's tt −3 dB
bandwidth at 14.9–15.8 MHz (docs/notes/model-bandwidth-code9.md): the loop gain could rise only
1–7 % before the 16 MHz limit, and the ff estimate below reaches 18.6 MHz at N = 10. R·C1 = 180 ns
left lock at ss near 1.9–2.0 µs (limit 2 µs) and made the loop bench's settling run (3·R·C1) long.

**Cause.** The filter and code had been sized from the first-cut oscillator's gain (2.68 GHz/V at tt),
a quarter below the redesigned one's, and the zero was placed for margin alone, with no weight on the
settling tail.

**Fix.** Pump code 6 (15 uA) at every ratio (the logic's ICP_RESET = 0x6666; Kvco/N is nearly flat
over the ratios at each corner, so one code serves), R = 11 kOhm, C1 = 8.2 pF, C2 = 0.45 pF:
R·C1 = 90 ns (zero 1.76 MHz), C1/C2 = 18 (pole about 34 MHz). C2 is kept at 0.45 pF for the ripple.

## The design runs (model)

All figures are the loop model's (`rbench model-params`, tools/rbench/bench_model.cpp), run on
parameter files outside the repository, with R, C1, C2 at the corner's rfac and cfac:
- tt: the parameter file of a design-time `rbench model` run at tt (2026-12-21 01:35 UTC): every block
  on transistors in that run but the bias block, whose deck then aborted (bias settling, preset
  settling and vmid were hand values: 50 ns, 50 ns, 0.35 V; vwin's trip points were measured).
- ss, ff: estimates, not block runs of the model bench: tt's file with the oscillator's table
  replaced by the osc bench's own runs at that corner (runs/osc-ci.txt: f at 0.2 V, vdd/2 and
  vdd − 0.2 V for every band, byp high), the pump's currents scaled by cp.sp's measured ratio at
  code 9 (27.3 / 23.8 at ss, 22.1 / 23.8 at ff), vmid, vlo and vhi from runs/blocks-runs.txt, and
  tt's PFD transfer, delays and bias times. The model bench's own runs at ss and ff follow below.

Swept: codes 4, 5, 6 at every ratio; R 11, 12, 16, 20 kOhm; R·C1 60, 80, 90, 100 ns; C2 0.35, 0.4,
0.45 pF. R·C1 = 60 ns put the margin under 50° at ff (44–49°); 80 ns left 51–55° at ff; 90 ns keeps
57° or more with lock times equal to those at 60–80 ns within 0.1 µs. 16 and 20 kOhm with codes 4–5
gave the same bandwidths as 12 kOhm at a higher code but less margin at R·C1 ≤ 100 ns.

Chosen design (code 6, 11 kOhm, 8.2 pF, 0.45 pF):

| corner (source) | figure | N = 10 | N = 12 | N = 14 | N = 16 |
|---|---|---|---|---|---|
| tt (model, measured params) | −3 dB bandwidth (MHz) | 9.36 | 9.15 | 9.19 | 8.84 |
| | phase margin (deg) | 60.0 | 59.9 | 59.9 | 59.8 |
| | gain room (lo_x … hi_x) | 0.38 … 1.64 | 0.39 … 1.68 | 0.39 … 1.67 | 0.40 … 1.74 |
| | lock time (µs, worst of 16 phases) | 0.90 | 0.96 | 0.96 | 0.95 |
| ss (model, estimated params) | −3 dB bandwidth (MHz) | 6.54 | 6.91 | 6.19 | 6.05 |
| | phase margin (deg) | 60.3 | 60.5 | 60.0 | 59.8 |
| | gain room | 0.58 … 2.34 | 0.55 … 2.21 | 0.61 … 2.48 | 0.62 … 2.54 |
| | lock time (µs) | 1.41 | 1.03 | 1.06 | 1.27 |
| ff (model, estimated params) | −3 dB bandwidth (MHz) | 11.02 | 9.15 | 8.92 | 10.28 |
| | phase margin (deg) | 58.5 | 57.5 | 57.3 | 58.2 |
| | gain room | 0.44 … 1.42 | 0.53 … 1.72 | 0.55 … 1.76 | 0.47 … 1.52 |
| | lock time (µs) | 0.90 | 0.90 | 0.91 | 0.90 |

Relock (worst of the twelve ratio changes): tt 0.94 µs, ff 0.66 µs. At ss, with the estimated
parameters, three changes (10 → 16, 14 → 10, 16 → 10) did not lock within 10 µs, with the old
filter and code as well as the new: the run ended with vctrl at vmid and the band one or more steps
off; the estimate's oscillator table has three points a band (byp high). This is judged on the
model bench's own ss run below, not on the estimate.

## The model bench at each corner

(filled from `signoff sim signoff/rannoch.toml model --corner C` runs at this design; see below)
