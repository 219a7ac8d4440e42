# logic: a target just beyond the oscillator's reach went round short locks and never raised cal_fail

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
short lock gave the failed acquisition a fresh 4 µs, and the round never ended.

**Fix** (`rtl/rannoch_seq.sv`). ACQUIRE's time has its own counter, restarted when an acquisition
begins (after SEARCH, RATIO or HOLD, or the loss of a lock that was held LOCK_HELD = 256 cycles or
more) and by each band step, and not by the loss of a lock held for less: such a lock was no lock.
A first version restarted the time on a loss from READY; it answered the case at a +10 % step, but
READY comes about 31 cycles after the flag (OE_SETTLE 16, the duty search about 15), and a target
nearer the oscillator's end gives longer short locks: at a +9.9 % step at ss (0.14 % beyond reach)
the locks lasted 137 and 227 cycles, through READY, with 262 cycles of ACQUIRE between them. The
bound: with x = 2τ/T (0.09 at ss, less at tt and ff) a short lock lasts at most about x/(1 − x) of
the ACQUIRE time between locks, so as long as that time is under ACQ_LIMIT, a lock lasts under
0.1 × 1200 = 120 cycles; LOCK_HELD = 256 leaves twice that (τ up to about 290 ps). A real loss in
the first 256 cycles (0.85 µs) after a lock leaves the next acquisition only the rest of its
ACQ_LIMIT. A target beyond reach by less than the flag's resolution now ends in FAIL once ACQUIRE's
own cycles reach ACQ_LIMIT. A short lock flag before that can't be avoided by a count or a 16-cycle
window (no finite window sees an arbitrarily small error).

**Result** (model; `runs/logic-bench.txt`). freq_step at ss: lock drops 24 ns after the step, the
band steps 1 → 0, one short lock (3.29-3.35 µs, 19 cycles), `cal_fail` 3.94 µs after the step, and
lock and `oe` low from then on. The case's oracle at ss is now the beyond-reach one (docs/logic.md,
"Verification"). The same case at steps of +9.8, +9.9, +10.5, +12 and +15 % (design-time copies of
the case; `runs/logic-bench.txt`) ends in `cal_fail` 9.62, 4.99, 3.87, 3.82 and 3.72 µs after the
step; at +9.8 % (0.05 % beyond reach) the oscillator still reaches the target while its bias step
settles, so after one short lock (0.51-0.61 µs) a lock held from 1.01 to 5.98 µs, its loss began a
new acquisition, and FAIL came 3.65 µs later. Directed tests (Verilated RTL, open loop): `logic_ctrl_acquire_time_runs_through_short_locks`
(lock, then `wide` whenever locked: `cal_fail` after 1200 cycles in ACQUIRE, no lock after it; on
the previous RTL no `cal_fail` in 3000 cycles, 125 short locks) and
`logic_ctrl_acquire_time_restarts_only_after_a_held_lock` (1000 cycles of ACQUIRE, a lock held 300
cycles then lost: no `cal_fail` in 400 more; held 40 cycles, READY reached, then lost: `cal_fail`
within them). The model's lock and relock at the three files are unchanged (`rbench model-params`).
