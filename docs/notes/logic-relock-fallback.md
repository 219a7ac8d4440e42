# logic: a ratio change whose predicted band misses raised cal_fail (the search as its fallback)

**Failure.** After a ratio change the logic predicted the new band from the present one with its
band-ratio table (the oscillator at tt), made one check count and a ±1 step, and raised `cal_fail`
when the band after the step still missed the count window. At the model bench's ss and ff
parameter files the prediction of a large change lands two or more bands off
(`docs/notes/model-relock-prediction.md`): in the model's relock runs (`rbench model-params`,
commit 96d999b) ss 10 → 16 and 16 → 10 and ff 10 → 16 never relocked within 10 µs, and the logic
bench's ratio_changes case at ss missed (10 → 16: `cal_fail` at 397 ns).

**Cause.** The band spacing differs by corner (osc bench: steps of 3.0–5.4 % at ss, 4.4–11.6 % at
ff, 3.7–7.7 % at tt), so the prediction's error grows with the span of the change, and the ±1 step
after one check count reaches only one band. Example, ss 10 → 16 from band 12: predicted band 6
(3.79 GHz at ss's vmid), the check's ±1 picks band 5 (3.95 GHz) for a 4.8 GHz target that needs
band 1 (4.76 GHz): 18 % off by the table's estimate from the check count (22 % in fact), beyond
CAL_WIN's 6.25 %.

**Fix** (`rtl/rannoch_search.sv`, commit 977ecf0). When the ratio change's check misses, the
search falls back to the cold start's search from the predicted band instead of raising
`cal_fail`: the check count just made (W_CHECK = 64 ≥ W_COARSE cycles, preset on and the pump off,
as a coarse count is made) is taken as the coarse count, the band is computed from it over every
band, and after SETTLE cycles a second check count and ±1 follow; `cal_fail` only when that check
misses too, as at cold start. The fallback adds about 87 reference cycles (290 ns) to a change
whose prediction missed, nothing to one whose prediction held. Starting from the predicted band
rather than BAND_MID saves the band move and the coarse count (SETTLE + 48 cycles) and starts from
a measured count nearer the target. The search stays at the reference rate; the reset test reads
0 unknown bits.

**Result** (model; `runs/logic-relock-fallback.txt`). Relock, worst of the twelve changes: tt
0.712 µs, ss 1.398 µs (10 → 16, through the fallback; ss's file with the bias step of −0.00411),
ff 0.915 µs (10 → 16, through the fallback); every change relocks at each. The logic bench's
ratio_changes passes at tt, ss and ff. Directed tests: `logic_ctrl_ratio_change_falls_back_to_search`
(the oscillator at ss's vmid: every change without `cal_fail`) and
`logic_ctrl_ratio_change_cal_fail_after_fallback` (no band in reach: `cal_fail` only after the
fallback's check); both fail on the logic of commit 96d999b (run with that file restored).

**Left.** ss's worst relock, 1.398 µs, leaves 0.10 µs to the 1.5 µs limit; the table is still the
first-cut oscillator's at tt. A prediction from a per-corner scale (the ratio of the first check
count to its prediction) or a coarse count made at once would shorten the fallback's path.

**Since.** The prediction now comes from the last check count and the band bank's d0 measured by
the search at the corner, and none of the twelve changes at tt, ss or ff takes this fallback
(`docs/notes/logic-relock-prediction-d0.md`); the fallback stays, for an oscillator that has moved
since its last check.
