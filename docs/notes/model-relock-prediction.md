# model: relocks that raise cal_fail at ss and ff (the ratio change's band prediction)

**Failure.** The model bench's relock runs (model, parameters measured at the corner, commit
08a993c): at ss the changes 10 → 14, 10 → 16 and 16 → 10, at ff the change 10 → 16, never relock
within 10 µs, so the bench prints no relock_time_us at ss or ff (row relock_time unmeasured there).
The logic bench's ratio_changes case at ss's parameters misses for the same reason (10 → 16:
`cal_fail` at 397 ns). At tt every change relocks (worst 0.71 µs).

**Cause.** After a ratio change the logic does not search from BAND_MID: it predicts the new band
from the present one with its band-ratio table, made from the oscillator at tt (docs/logic.md,
BAND_RATIO), then one check count and a ±1 step; `cal_fail` when the band after the step still
misses the count window. The bands' spacing differs by corner (osc bench, runs/osc-ci.txt: steps
of 3.0–5.4 % at ss, 4.4–11.6 % at ff, 3.7–7.7 % at tt), so over a large change the prediction
drifts by two or more bands. Traces (a design-time program around the model and the Verilated
logic, at the corner's parameter file): ss 10 → 16, from band 12 the prediction gives band 6, the
check moves to band 5 (3.99 GHz at vmid for a 4.8 GHz target, which needs band 1), `cal_fail`;
ff 10 → 16, from band 7 the prediction gives band 0 (5.63 GHz), the check moves to band 1
(5.04 GHz; the target needs band 2), `cal_fail`. The logic then holds with preset on: no lock.

**Fix (the logic's).** After a ratio change, fall back to the full search (coarse count from the
present band) when the check count misses, or make the prediction from a coarse count; the model's
relock runs and the logic bench's ratio_changes case at ss's and ff's parameters test it. The
filter and pump code play no part (the runs end in SEARCH-like holding with the pump off).
