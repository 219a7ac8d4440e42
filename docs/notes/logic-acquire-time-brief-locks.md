# logic: a target just beyond the oscillator's reach went round brief locks and never raised cal_fail

**Failure.** The logic bench's case freq_step at the ss parameter file (tests/cases/params-ss.txt,
generated at c9897ed; loop model around the Verilated logic): after a +10 % reference step at
N = 16 (5.28 GHz asked for; ss's band 0 reaches 5.268 GHz at the control window's end once its
bias step has settled), the logic dropped lock, stepped to band 0, flagged lock 3.29 µs after the
step, lost it 57 ns later, flagged it again at 5.09 µs, and so on: no `cal_fail` within 6 µs, and
by the pattern none ever (design-time run of the bench with the previous RTL, model).

**Cause.** Two things together. (1) The lock flag cannot see the error: it asks for W_LOCK = 16
cycles with no `wide` and a count of 16 ± 1, and a frequency error δ keeps the phase inside ±τ for
16 cycles when 16·δ·T < 2τ, δ < 0.57 % at ss (τ = 137 ps, T = 3.03 ns after the step); the target
lies 0.2 % beyond the oscillator, so the phase slips about 5 ps a cycle, passes through ±τ for
about 50 cycles of every 600, and the flag comes each time; the loss of lock (`wide` in 4 of 8)
drops it again, rightly. (2) ACQUIRE's time limit (ACQ_LIMIT = 1200 cycles, which raises
`cal_fail`) restarted whenever ACQUIRE was entered, also from a loss in LOCKED or TRIM, so each
brief lock gave the failed acquisition a fresh 4 µs, and the round never ended.

**Fix** (`rtl/rannoch_seq.sv`). ACQUIRE's time has its own counter, restarted when an acquisition
begins (after SEARCH, RATIO, HOLD, or a loss from READY) and by each band step, and not by a lock
that is lost again before READY (LOCKED or TRIM back to ACQUIRE): such a lock was no lock. A
target beyond reach by less than the flag's resolution now ends in FAIL once ACQUIRE's own cycles
reach ACQ_LIMIT. A brief lock flag before that can't be avoided by a count or a 16-cycle window
(no finite window sees an arbitrarily small error); it never lasts to READY.

**Result** (model; `runs/logic-bench.txt`). freq_step at ss: lock drops 24 ns after the step, the
band steps 1 → 0, one brief lock (3.29 µs, lost at 3.35 µs, never READY), `cal_fail` 3.94 µs after
the step, and lock and `oe` low from then on. The case's oracle at ss is now the beyond-reach one
(docs/logic.md, "Verification"). Directed test `logic_ctrl_acquire_time_runs_through_brief_locks`
(Verilated RTL, open loop: lock, then `wide` whenever locked): `cal_fail` after 1200 cycles in
ACQUIRE and no lock after it; on the previous RTL it fails (no `cal_fail` in 3000 cycles, 125
brief locks). The model's lock and relock at the three files are unchanged (`rbench model-params`).
