# rannoch_ctrl: the logic

The logic is synthesisable SystemVerilog at the reference rate, one module a file in `rtl/`, top
`rannoch_ctrl`. Its checks: the reset test in Icarus (`tests/cases/logic/reset_tb.sv`, row
`logic_reset`), the self-checking bench that closes its loops around the loop model (`rbench
logic`, row `logic_bench`), directed tests of the Verilated RTL (`tests/unit/test_logic_ctrl.cpp`,
open loop) and the planted fault `tests/cases/faults/band-search.patch`. Each rule that answers a
review case names the case (`docs/design-review.md`).

## Modules

| file | module | clock | what it does |
|---|---|---|---|
| `rannoch_ctrl.sv` | top | both | pins, synchronisers, wiring; lock, ready, oe, cp_en gated by `ref_lost` |
| `rannoch_rst_sync.sv` | reset | each | asynchronous assert, release two edges later on the domain's clock |
| `rannoch_sync.sv` | synchroniser | each | two flip-flops for one level |
| `rannoch_fb_count.sv` | feedback counter | fb | 8-bit count of fb's rising edges, published as a registered Gray code |
| `rannoch_count_read.sv` | count reader | ref | the Gray code sampled on ref's falling edge (two flip-flops), binary on the rising edge (R3) |
| `rannoch_watchdog.sv` | reference watchdog | both | 3-bit Gray count of ref edges sampled by fb; sticky `ref_lost` after 16 quiet fb cycles (R5) |
| `rannoch_band_calc.sv` | band arithmetic | ref | the band whose ratio brings a count nearest its target, one band a cycle |
| `rannoch_search.sv` | band search | ref | coarse count, computed band, check count, ±1, `cal_fail` check; ratio-change prediction and a stored band, each checked by a count (R2), with the search as their fallback |
| `rannoch_acquire.sv` | acquisition | ref | band steps on `lo`/`hi` held 8 cycles; ignore window (C3); no reversal (C4) |
| `rannoch_lock_det.sv` | lock detector | ref | lock after 16 cycles with no `wide` and a count within ±1; loss on `wide` in 4 of 8 or a count off by ≥ 2 (R3) |
| `rannoch_regs.sv` | registers | ref | the register map below |
| `rannoch_seq.sv` | sequencer | ref | states and every registered output |
| `rannoch_trim.sv` | duty search | ref | (the duty trim's own file) search in each chop phase, code at the midpoint of the two flip codes (R8) |

## Clocks, reset and crossings
`clk_ref` (300 MHz) runs everything but the feedback counter and the watchdog's sampling side,
which `clk_fb` (fbdiv's `fb`, up to about 900 MHz with band 0 at the fast corner) runs. `rst_n`
asserts every flip-flop at once and is released two edges later on each domain's own clock
(`rannoch_rst_sync`, one per domain). The crossings, each with its scheme:

| from → to | signal | scheme |
|---|---|---|
| fb → ref | feedback count | 8-bit Gray code, registered in fb; sampled on ref's falling edge by two flip-flops |
| ref → fb | ref edges for the watchdog | 3-bit Gray count, registered in ref; two flip-flops in fb, a third to see it change |
| fb → ref | `ref_lost` | two flip-flops (`rannoch_sync`); also gates lock, ready, oe and cp_en directly (an AND of two flip-flops, which acts while ref is stopped) |
| ref → fb | `clr_req` (release of `ref_lost`) | two flip-flops |
| SoC → ref | `en` | two flip-flops |
| SoC → ref | `ratio[1:0]` | two flip-flops a bit, then taken when two samples agree |
| analog → ref | `wide`, `lo`, `hi` | one register: lockwin and vwin are clocked by ref |
| analog → ref | `dec` | the duty search's own (dutydet is clocked by `dclk`) |

The count is read half a reference period away from fb's edge at lock (fb's rising edge sits on
ref's rising edge there), so a locked loop reads an exact count; away from lock a read may land on
an increment and the Gray code then reads the old or the new value: one count of error at most,
which is why a count within ±1 matches (R3).

## Ports
`rannoch_ctrl`, in this order:

| port | dir | width | to / from |
|---|---|---|---|
| `clk_ref` | in | 1 | refbuf's `ref` |
| `clk_fb` | in | 1 | fbdiv's `fb` |
| `rst_n` | in | 1 | SoC reset, active low (asynchronous assert, synchronised release) |
| `en` | in | 1 | SoC enable (synchronised) |
| `ratio` | in | 2 | SoC: 0..3 → N = 10, 12, 14, 16 (synchronised) |
| `we`, `addr`, `wdata` | in | 1, 4, 8 | SoC register port (ref domain) |
| `wide` | in | 1 | lockwin |
| `lo`, `hi` | in | 1, 1 | vwin |
| `dec` | in | 1 | dutydet (1 = duty above 50 %) |
| `rdata` | out | 8 | SoC register port |
| `lock`, `ready`, `cal_fail` | out | 1 each | SoC |
| `aen` | out | 1 | analog enable: bias `en`, vco `en` |
| `band` | out | 4 | vco |
| `icp` | out | 4 | cp |
| `trim` | out | 6 | outbuf |
| `div_sel` | out | 2 | fbdiv `sel[1:0]` |
| `preset`, `cp_en`, `byp`, `oe` | out | 1 each | lpf, pfd and cp, vco, outbuf |
| `chop`, `dclk` | out | 1 each | dutydet |

Every output is a flip-flop, or (lock, ready, oe, cp_en) an AND of two flip-flops, or (icp, trim)
a multiplexer of register flip-flops selected by a register. The loop model drives the logic
through `model/include/rannoch/controller.hpp` (the same pins); `model/include/rannoch/vctrl.hpp`
is the Verilated logic behind that interface (`mk/logic.mk`).

The duty-trim search is its own module, `rtl/rannoch_trim.sv`, instantiated by `rannoch_ctrl` and
stepped alone by the `dcc` bench: ports `clk` (ref), `rst_n`, `start` (a one-cycle pulse that
begins a search), `dec` (in), `trim[5:0]`, `chop`, `dclk`, `busy`, `done`, `flip0[5:0]`,
`flip1[5:0]` (the flip codes found in chop phases 0 and 1; `trim` ends at their midpoint).

## Sequence
OFF → BIAS → SEARCH → ACQUIRE → LOCKED → TRIM → READY, and RATIO (a ratio change), HOLD (the
reference was lost), FAIL (calibration failed). `en` low returns to OFF from any state.

| state | code | aen | preset | cp_en | byp | oe | lock | ready | cal_fail | leaves on |
|---|---|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | `en` high → BIAS |
| BIAS | 1 | 1 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | BIAS_CYCLES → SEARCH |
| SEARCH | 2 | 1 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | search (or a stored band's check) done → ACQUIRE, or FAIL |
| ACQUIRE | 3 | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | lock → LOCKED; ACQ_LIMIT → FAIL |
| LOCKED | 4 | 1 | 0 | 1 | 0 | 1 | 1 | 0 | 0 | OE_SETTLE → TRIM; loss → ACQUIRE |
| TRIM | 5 | 1 | 0 | 1 | 0 | 1 | 1 | 0 | 0 | duty search done (or trim fixed) → READY; loss → ACQUIRE |
| READY | 6 | 1 | 0 | 1 | 0 | 1 | 1 | 1 | 0 | loss → ACQUIRE |
| RATIO | 7 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | prediction and check (or the fallback search) done → ACQUIRE, or FAIL |
| HOLD | 8 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | `ref_lost` released → ACQUIRE (BIAS if no band was searched or checked yet) |
| FAIL | 9 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | only `en` low |

A ratio change (the ratio in use differs from the one asked for) is taken in ACQUIRE, LOCKED,
TRIM and READY; one asked for during BIAS or SEARCH is taken when ACQUIRE starts. The ratio pins
are read into the ratio in use all through BIAS, so they have passed their synchronisers when
SEARCH counts.

- **BIAS**: bias and preset settle. `byp` is high from BIAS through the end of SEARCH, so the
  VCO's filtered fixed bias is settled before any count is made; it falls when ACQUIRE starts
  (review C1, L3). BIAS lasts BIAS_CYCLES, which must cover the bias block's settling from off
  and the preset's, as measured on transistors at each corner; the bench checks the corner's
  measured figures against it.
- **SEARCH** (preset on, pump off; `rannoch_search`): band BAND_MID; after SETTLE cycles, one
  coarse count over W_COARSE = 48 reference cycles; the band computed from it and the band-ratio
  table; after SETTLE cycles a check count over W_CHECK = 64 cycles at that band; the nearest
  centre among that band and its two neighbours (a ±1 step); `cal_fail` if even that band leaves
  the count more than CAL_WIN counts from W_CHECK. With a stored band (register BAND, bit 7) the
  coarse count is skipped, never the check: SEARCH begins at the stored band and checks it as a
  ratio change's prediction is checked (below): after SETTLE cycles one check count and ±1, and
  when that misses by more than RETRY_WIN counts the search from the check's count over every
  band, a second check and ±1, `cal_fail` only beyond CAL_WIN. A band stored at another
  temperature, supply or ratio may hold the target near a window's end, where ACQUIRE, which
  steps only on `lo` and `hi`, would keep it (`docs/notes/logic-stored-band-check.md`). The check
  costs about 76 reference cycles (253 ns), 75 fewer than a cold search.
- **ACQUIRE** (preset off, pump on; `rannoch_acquire`): the band steps when `lo` or `hi` holds
  for HOLD = 8 cycles: `lo` (vctrl below vlo: this band is too fast) one code slower, band + 1;
  `hi` one code faster, band − 1. Two rules:
  - `lo` and `hi` are ignored for IGNORE = 64 reference cycles after preset is released and after
    each band step, so that the transient of a large starting phase error does not step away
    from a correct band (review C3);
  - a step that would reverse the previous step is not taken: the present band is kept and
    stepping stops for this acquisition (review C4: comparator offsets can leave a frequency that
    sits at `hi` in one band and at `lo` in the next).
  A step past band 0 or band 15 is refused the same way, and stepping stops: the end band may still
  hold the target with vctrl between vwin's threshold and the control window's end, and the
  acquisition's transient may cross the threshold (`docs/notes/logic-end-band-transient.md`).
  Lock may be flagged only with `lo` and `hi` low, or once stepping has stopped.
- **LOCKED** (`rannoch_lock_det`): flag after W_LOCK = 16 cycles with no `wide` and a count of
  16 ± 1; `oe` rises with `lock`, and OE_SETTLE cycles later TRIM starts.
- **TRIM**: the duty search (`rannoch_trim`) runs in each chop phase; the code is the midpoint of
  the two flip codes (R8). With the TRIM register's fixed bit set, the search is skipped.
- **READY**: locked and trimmed.
- `cal_fail` when no band brings the count within its window: after the check count (more than
  CAL_WIN counts off at the nearest band), or when ACQUIRE lasts ACQ_LIMIT cycles since the
  acquisition began (after SEARCH, RATIO or HOLD, or the loss of a lock held LOCK_HELD cycles or
  more) or since its last band step; a lock lost sooner does not restart that time, so a target
  just beyond the oscillator's reach, which the 16-cycle lock flag can't tell from lock (an error
  below 2τ/(16 T), about 0.5 %), ends in FAIL instead of a round of short locks for ever
  (`docs/notes/logic-acquire-time-short-locks.md`); `lock` is never flagged then (FAIL holds until
  `en` falls).

**Ratio change** (RATIO): `lock`, `ready` and `oe` drop, the pump stops and preset puts vctrl back
at vmid; `div_sel` takes the new ratio at once (fbdiv loads the modulus at its terminal count);
the band is predicted from the stored one, the old and new N and the band-ratio table; after
PRESET_CYCLES, one check count (W_CHECK) and ±1, as in SEARCH; then ACQUIRE with the rules above.
When that check misses (the band after the ±1 step more than RETRY_WIN counts off), the logic does
not raise `cal_fail`: it falls back to the cold start's search, started from the predicted band.
The check count just made (W_CHECK ≥ W_COARSE cycles at vmid with the pump off, as a coarse count
is) serves as the coarse count: the band computed from it over every band, SETTLE cycles, a
second check count and ±1, and `cal_fail` only when that check misses by more than CAL_WIN, as at
cold start. The
prediction is made from the table (tt), and at another corner the bands lie closer or farther
apart (osc bench: steps of 3.0–5.4 % at ss, 4.4–11.6 % at ff, 3.7–7.7 % at tt), so over a large
change it can land two or more bands off, beyond the ±1 step (ss 10 → 16 and 16 → 10, ff 10 → 16:
`docs/notes/model-relock-prediction.md`, `docs/notes/logic-relock-fallback.md`). The fallback costs
about 87 reference cycles (a 16-cycle computation, SETTLE, W_CHECK, the ±1 step's 3 cycles):
290 ns, only on a change whose prediction missed.

**Loss of lock** (LOCKED, TRIM, READY): `wide` in 4 of the last 8 cycles, or a 16-cycle count off
by 2 or more. `lock`, `ready` and `oe` drop and ACQUIRE starts again (the ignore window and the
reversal rule start afresh); after the new lock the duty search runs again.

**Reference loss** (R5): `rannoch_watchdog`, in the fb domain, sets a sticky `ref_lost` when no
ref edge is seen in WATCH_LIMIT = 16 fb cycles; `lock`, `ready`, `oe` and `cp_en` drop at once
(vctrl holds: the pump is off and preset stays off). When ref returns, the reference domain sees
the flag through its synchroniser, parks the sequencer in HOLD (the registered oe, lock and cp_en
already low), and asks for the flag's release; the fb domain clears it on the next ref edge it
sees, and the sequencer restarts at ACQUIRE. Since the registered `oe` is low before `ref_lost`
falls, `oe` cannot glitch high on the release.

## Register map (ref domain)
A write takes effect on the rising edge of `clk_ref` on which `we` is high. `rdata` is registered:
it shows the register that `addr` named on the previous rising edge.

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | RATIO | rw | [1:0] ratio; [7] 1 = the ratio in use follows [1:0], 0 = it follows the `ratio` pins. Read: [1:0] as written, [3:2] the ratio in use, [7] as written | 0x00 |
| 0x1 | ICP10 | rw | [3:0] pump code at N = 10 (current = code × 2.5 µA) | ICP_RESET[3:0] |
| 0x2 | ICP12 | rw | [3:0] pump code at N = 12 | ICP_RESET[7:4] |
| 0x3 | ICP14 | rw | [3:0] pump code at N = 14 | ICP_RESET[11:8] |
| 0x4 | ICP16 | rw | [3:0] pump code at N = 16 | ICP_RESET[15:12] |
| 0x5 | BAND | rw | write: [3:0] a stored band, [7] 1 = a cold start begins at the stored band and checks it by one count, searching only when it misses (SEARCH, above). Read: [3:0] the band in use, [7] as written | 0x00 (band in use BAND_MID) |
| 0x6 | TRIM | rw | write: [5:0] a trim code, [7] 1 = the trim code is fixed and the duty search skipped. Read: [5:0] the trim code in use, [7] as written | 0x00 (code in use 32) |
| 0x7 | STATUS | ro | [3:0] state (codes above), [4] lock, [5] ready, [6] cal_fail, [7] ref_lost | 0x00 |
| 0x8 | FLIP0 | ro | [5:0] the duty search's flip code in chop phase 0 | the duty search's |
| 0x9 | FLIP1 | ro | [5:0] ... in chop phase 1 | the duty search's |
| 0xA | COUNT | ro | the last check count (W_CHECK at the target frequency) | 0x00 |
| 0xB–0xF | — | ro | read 0 | 0x00 |

The pump code in use is the ICP register of the ratio in use; a write to it acts at once. Reset
values after `rst_n`: the band in use BAND_MID (7), the trim code 32 (no correction), the ratio
in use 3 until BIAS reads the pins.

## Parameters and their derivation
All are module parameters of `rannoch_ctrl` (defaults below), passed down to the modules.

| parameter | default | derivation |
|---|---|---|
| BAND_RATIO | table below | f(band, vmid) / f(BAND_MID, vmid) × 256, from the oscillator's tuning table at tt |
| BAND_MID | 7 | the middle of the bands that reach 3.0–4.8 GHz (bands 3–12 at tt in the table below) |
| W_COARSE | 48 | one count is 2.1 % of the frequency: a count's ±1 moves the computed band by at most one, inside the ±1 that the check count corrects; 48 cycles = 160 ns |
| W_CHECK | 64 | one count is 1.56 %: choosing between neighbours 7.5 % apart errs by at most one count, so the chosen centre lies within 3.75 + 1.56 = 5.3 % of the target, inside a band's ±6.6 % reach at ss (R2); 213 ns |
| W_LOCK | 16 | the specification of the lock flag (16 cycles); 53 ns |
| SETTLE | 4 | the count reader's latency is 2.5 cycles (two falling-edge samples and a rising-edge register), so a read 4 cycles after a band change counts the new band only; the band bank switches in well under a cycle |
| CAL_WIN | 10 | `cal_fail` at the last check beyond 10 counts from W_CHECK (15.6 %): an end band holds the target up to its window's end, 11.9 % below its vmid frequency at ff (8.6 counts), 7-8 % at tt, 4 % at ss (tests/cases/params-*.txt), plus one count of the read's error, rounded up; the cal_fail case's oscillators (x0.5, x1.8) lie far beyond it (`docs/notes/logic-cal-win-reach.md`) |
| RETRY_WIN | 4 | a ratio change's check further than 4 counts (6.25 %) off takes the fallback to the search: more than about one band step at tt and ss (the value CAL_WIN had before) |
| BIAS_CYCLES | 40 | 133 ns: the preset of C1 settles in 47 ns at ss for 15 pF (`docs/notes/lpf-preset-settle-ss.md`, schematic), about twice that with C1 = 30 pF, plus the bias block's start-up; the corner's measured `bias.t_settle_s + bias.t_preset_s` must fit (the bench's check) |
| PRESET_CYCLES | 24 | 80 ns: preset from a locked vctrl back to vmid (at most half the window) and the modulus load (≤ 8 ck2 cycles); the corner's measured `bias.t_preset_s` must fit |
| IGNORE | 64 | review C3 |
| HOLD | 8 | the specification of ACQUIRE |
| OE_SETTLE | 16 | 53 ns of clk_out after `oe` before the first duty decision |
| ACQ_LIMIT | 1200 | 4 µs, twice the lock-time limit, restarted by each band step and not by the loss of a lock held less than LOCK_HELD: an acquisition that long has failed (the band-edge cases lock within 1.92 µs of reset release with the hand-made typical parameters, `runs/logic-bench-hand-tt.txt`) |
| LOCK_HELD | 256 | a lock lost within 256 cycles (0.85 µs) of its flag was a short lock of a slipping loop, and its loss does not restart ACQUIRE's time: with x = 2τ/T (0.09 at ss) such a lock lasts at most about x/(1 − x) × ACQ_LIMIT ≈ 120 cycles while the ACQUIRE time between locks stays under ACQ_LIMIT; 256 leaves twice that (`docs/notes/logic-acquire-time-short-locks.md`) |
| STORED_CHECK | 1 | a stored band (register BAND, bit 7) is checked by a count before ACQUIRE (`docs/notes/logic-stored-band-check.md`); 0 takes it as given and goes from BIAS straight to ACQUIRE: only the loop bench's d_cosim instance (benches/cosim/loop_cosim.v), which starts from the oscillator's own band at its corner, sets 0 |
| WATCH_LIMIT | 16 | the specification of the watchdog; with the 3-bit Gray count of ref edges, fb sees a change at least every 3 of its cycles while ref runs (fb ≤ 900 MHz), and reads the count unchanged only at fb = 37.5 MHz or a multiple of it (far below the slowest fb, about 140 MHz) |
| ICP_RESET | 0x6666 | code 6 (15 µA) at every ratio: with the filter's 11 kΩ, 8.2 pF, 0.45 pF the loop model puts the −3 dB bandwidth near 9 MHz at tt and inside 4–16 MHz with margin ≥ 50° at every corner and ratio (review L1; docs/notes/loop-design-filter.md) |

**Band-ratio table** (BAND_RATIO), r[b] = f(b, vmid) / f(7, vmid) × 256, from the oscillator's
first-cut tuning table at tt, vctrl 0.35 V = vmid (`runs/vco-tuning-first-cut.txt`, schematic,
benches/osc_dev.sp):

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f (GHz) | 7.123 | 6.637 | 6.183 | 5.747 | 5.344 | 4.974 | 4.627 | 4.303 | 4.002 | 3.715 | 3.461 | 3.211 | 2.990 | 2.788 | 2.590 | 2.407 |
| r | 424 | 395 | 368 | 342 | 318 | 296 | 275 | 256 | 238 | 221 | 206 | 191 | 178 | 166 | 154 | 143 |

The table is the design's, not a corner's: the search's errors from a corner's different ratios
are what the check count's ±1 and ACQUIRE's steps absorb. It must follow the oscillator when the
oscillator is redesigned (the `logic` bench prints the table's largest gap from the corner's
measured ratios).

The search's arithmetic (`rannoch_band_calc`): for a count C over W cycles at band b (preset:
vctrl = vmid), band x would give the count C · r[x] / r[b]; the band chosen minimises
|r[x] · C − W · r[b]|, which is r[b] times the distance in counts. A ratio change from N_old to
N_new at band b minimises |r[x] · N_old − N_new · r[b]| the same way.

## Verification

- **Reset test** (Icarus 13, `tests/cases/logic/reset_tb.sv`, built by `mk/logic.mk` into
  `build/logic/reset_tb.vvp`): every output printed after `rst_n` low, after its release with
  `en` low, and after `en` high for 200 cycles; the `logic` bench counts the unknown bits
  (`reset_unknowns`, row logic_reset).
- **Directed tests** (`tests/unit/test_logic_ctrl.cpp`, Verilated RTL, open loop: ref a clock, fb
  a clock from a stand-in oscillator table or following ref): reset values; BIAS and SEARCH
  outputs; the searched band at every ratio for the oscillator at 0.85, 1.0 and 1.12 of the table;
  `cal_fail` with no band in reach and no lock after; the lock flag within 25 cycles; loss by
  `wide` (kept at 3 of 8, lost at 4 of 8) and by count; fb jittered ±50 ps around ref's rising and
  falling edges for 10⁴ cycles with no loss; reference stopped 1 µs (lock, oe, cp_en low while
  stopped, one rise of oe after, never without lock); every ratio change's predicted band;
  every ratio change with the oscillator at ss (`tests/cases/params-ss.txt` at its vmid, whose
  bands lie closer than the table's): no `cal_fail`, the fallback taken at 10 → 16 and 16 → 10,
  ACQUIRE starting within two bands of the nearest (`logic_ctrl_ratio_change_falls_back_to_search`);
  a change with no band in reach: `cal_fail` only after the fallback's check
  (`logic_ctrl_ratio_change_cal_fail_after_fallback`); both fail on the logic without the fallback;
  the slowest band 10 % fast at N = 10 (6 counts over W_CHECK, inside its reach): no `cal_fail`,
  SEARCH ends at band 15, and 18 % fast: `cal_fail` (`logic_ctrl_search_end_band_within_reach`);
  ACQUIRE's step, the refused reversal and lock after it; a step past band 15 refused, lock
  allowed there, and ACQUIRE's time limit raising `cal_fail`; that limit running on through short locks
  (`logic_ctrl_acquire_time_runs_through_short_locks`) and restarted by the loss of a lock held 300
  cycles but not of one held 40 (`logic_ctrl_acquire_time_restarts_only_after_a_held_lock`); a stored band two off
  either way at every ratio checked by a count and moved nearer the nearest band, the right one
  kept with no coarse count (`logic_ctrl_stored_band_checked_by_count`); both fail on the logic
  before those fixes (the last: the held-40 run); the
  watchdog quiet with fb at 1/3, 1/2, 1 and 2 times ref; a pump-code write followed through a
  ratio change.
- **Self-checking bench** (`rbench logic`, row logic_bench; `tools/rbench/bench_logic.cpp`, cases in
  `tools/rbench/logic_cases.cpp`): each case runs the loop model's event engine
  (`model/loop_model.cpp`) around the Verilated logic (`tools/rbench/logic_model.cpp`), the SoC's
  pins driven through a port in front of the logic, and prints `case_NAME` (0 pass, 1 miss, with
  its reason on stderr) and `failures`. Parameters: the model bench's files at each corner,
  copied to `tests/cases/params-tt.txt`, `-ss.txt` and `-ff.txt` (each names the command and
  commit that generated it). Every case runs at each corner's parameters (`case_NAME` at tt,
  `case_NAME_ss`, `case_NAME_ff`; the cold starts once each at their own corner), and `failures`
  counts the misses over all three: the row is judged at one corner, the three files are its
  inputs. A missing or unreadable file makes every case that needs it a miss, with the reason
  (a check that can't run fails); the hand-made `tests/cases/logic/params-hand-tt.txt` is no
  longer read by the bench. The cases:

  | case | what it holds |
  |---|---|
  | cold_start_tt/ss/ff | every ratio from cold: lock reached and held, READY, no `cal_fail`, `oe` only with `lock`, `byp` and `preset` high through BIAS and SEARCH and low when the pump starts, BIAS at least the corner's bias and preset settling |
  | ratio_changes | the twelve changes between the four ratios, one after another: lock and `oe` drop within 8 cycles, `div_sel` follows, relock, READY |
  | cal_fail | the oscillator at 0.5 and 1.8 times its table: `cal_fail`, never `lock` or `oe` |
  | ref_lost | reference stopped 1 µs: `lock`, `oe`, `cp_en` low within 100 ns and held; after it `oe` rises once, never without `lock`; lock regained (R5) |
  | fb_jitter | fb's edges jittered ±50 ps (uniform, seeded) for 10⁴ cycles at lock: `lock` never falls (R3). The same jitter around ref's falling edge, where the count is read, is a directed test (`logic_ctrl_jitter_at_read_edge_keeps_lock`) |
  | start_phase | the reference's phase at the start swept over a period in eight steps: each locks, and no step away from a searched band that holds the target inside the window (C3) |
  | vwin_offset | both thresholds 42 mV inwards (3σ of a 4-fin input pair's difference; no vwin seeds run yet): lock at every ratio, at most two steps; and a target put in the widest gap that the shifted thresholds leave between two neighbouring bands at the corner, where the reversal rule must stop the hopping (C4; with the hand-made table, bands 6 and 7: without the rule that run hopped 14 times and never locked); where every pair still overlaps inside the shifted thresholds the gap is staged: the faster band of the least-overlapping pair and every faster band scaled up until the pair leaves a 1 % gap (ss's measured table leaves 0.91 %), the rest of the table kept, and the target in that gap: lock with at most two steps |
  | trim_chop | the model's duty detector with an offset of 2.9 % of a period and an untrimmed duty of 53 %: the trimmed duty within 1.5 codes of 50 %, the two flip codes apart by the offset (R8) |
  | band_edges | the oscillator's table scaled so that 4.8 GHz lies 5 mV inside either end of each band's window (32 cold starts): lock with vctrl inside the window at the end (R2) |
  | wrong_band | a stored first band (register BAND, bit 7) two codes off the searched one, above and below, at every ratio: SEARCH begins at the stored band, its check never takes the band further from the searched one than the stored band, every ACQUIRE step moves toward the searched band, lock within one band of it (R2) |
  | phase_jump | a reference phase jump of T/4 at lock: lock drops and is regained |
  | freq_step | a reference frequency step of +10 % at N = 16 (5.28 GHz, past the band's reach): lock drops; where a band of the corner's oscillator reaches 5.28 GHz (its table over the control window, bias settled), the band steps and lock returns; where none does, the band steps to band 0, lock never lasts to READY, `cal_fail` is raised within 6 µs and `lock` and `oe` stay low after it |
  | register_icp | a pump code written for N = 12 while N = 16 is in use: read back, not used until the change to N = 12, then used, and the loop relocks |

  Results (model, hand-made typical parameters with pump code 9; `runs/logic-bench-hand-tt.txt`, with the
  duty search's stand-in noted there): every case passed, ss and ff skipped; lock from reset
  release 1.33–1.84 µs at the four ratios, worst relock of the twelve changes 1.60 µs (the
  filter's 300 ns R·C1 tail, review L2: the relock row is the model bench's), `lock`, `oe` and
  `cp_en` low 64 ns after the reference's last edge and lock regained 1.09 µs after it returned,
  the largest phase error with fb jittered 71 ps, the start-phase sweep within 1.846 µs, lock
  dropped 21 ns after a T/4 phase jump and 24 ns after a +10 % frequency step, the 32 band-edge
  targets all locked inside the window, the gap target locked in band 6 after one step with
  vctrl 0.284 V, below the shifted vlo (the refused reversal); the bench's wall time 0.48 s.
  Results at the model bench's parameter files (model; tests/cases/params-{tt,ss,ff}.txt,
  generated at 81d3b7c (tt) and e941464 (ss, ff) with pump code 6 and the 11 kΩ, 8.2 pF, 0.45 pF filter;
  `runs/model-logic-cases.txt`): 11 misses of 40 cases, listed here and kept in the bench (the
  row logic_bench fails with them):
  - vwin_offset at tt, ss and ff: "bands 6 and 7 still overlap inside the shifted thresholds: no
    gap to test" (the case's gap was made for the hand-made table; the measured tables leave none);
  - band_edges at tt, ss and ff: the tables scaled by up to 0.78× or 2.7× to put 4.8 GHz at a band's
    window end raise `cal_fail` at the extreme bands (tt band 12 low end ×1.92: `cal_fail` at
    687 ns); at ss bands 1–3 lock with vctrl above the window at the end;
  - wrong_band at tt, ss and ff: tt N = 10, first band 11 (search 9): ACQUIRE ends at band 11;
    ss N = 14 steps away from the searched band (ss's oscillator bias step, below: with the step
    set to 0 in a design-time copy of ss's file the case passes); ff N = 10 ends at its first band 9;
  - ratio_changes at ss (mended since, below): N = 10 → 16 raised `cal_fail` at 397 ns (the
    ratio change's band prediction, made from the tt table, lands more than one band off at ss:
    docs/notes/model-relock-prediction.md), and the changes after it failed with it;
  - fb_jitter at ss: lock fell at 3240 ns (ss's oscillator bias step after `byp` falls, −3.4 %,
    moves vctrl out of the window during the run: docs/notes/model-lock-ss-bias-step.md; with the
    step set to 0 in a design-time copy of ss's file the case passes, and freq_step at ss then
    misses: "lock not regained").

  With the ratio change's fallback to the search (above, "Ratio change"), at the same three
  parameter files (model; `runs/logic-relock-fallback.txt`): ratio_changes passes at tt, ss and
  ff, and 10 misses of 40 remain, kept in the bench and listed above: vwin_offset, band_edges and
  wrong_band at tt, ss and ff, and fb_jitter at ss. With ss's file carrying the bias step that the
  model bench's operating-point measurement now gives (`vco_bias.rel_step = -0.00411` in a
  design-time copy; the committed file still holds −0.0344): 9 misses: fb_jitter and wrong_band
  at ss pass, and freq_step at ss misses ("lock not regained"): its +10 % step asks for 5.28 GHz at
  N = 16, above the ss oscillator's top (band 0: 5.19 GHz at vhi, 5.27 GHz at the table's end,
  0.471 V; read from the file, not a further run), so no band can hold it once the bias step has
  settled; with −0.0344 the case passed only while the bias step's transient (τ 2.7 µs) still ran
  the oscillator fast. The case stays in as a listed miss; the spec's range ends at 4.8 GHz. The model bench's relock at the
  three files (worst of the twelve changes; `rbench model-params`, model): tt 0.712 µs, ss 1.398 µs
  (10 → 16, which takes the fallback; the copy of ss's file above), ff 0.915 µs (10 → 16, the
  fallback); every change relocks. Before the fallback the same runs gave tt 0.712 µs, and no
  relock within 10 µs at ss 10 → 16, 16 → 10 and ff 10 → 16.

  With the parameter files regenerated at c9897ed (ss's bias step −0.0041 now in the file; model;
  `runs/logic-misses-cal-win.txt`): 9 misses of 40 before, at b0944d1 (vwin_offset and band_edges at
  tt, ss and ff, wrong_band at tt and ff, freq_step at ss); 5 after the check's two windows (CAL_WIN
  for `cal_fail`, RETRY_WIN for the fallback: `docs/notes/logic-cal-win-reach.md`) and vwin_offset's
  gap taken at the corner's widest pair. band_edges passes at all three (96 cold starts, each locked
  with vctrl inside the window), and vwin_offset at ss (bands 0 and 1 leave a 0.91 % gap; ACQUIRE
  began at band 2, stepped to 1 and 0, the reversal refused, locked at band 0 in 1.75 µs). The model's
  lock and relock (`rbench model-params`, worst ratio and worst change) are unchanged by the fix: tt
  0.948 / 0.712 µs, ss 1.325 / 1.402 µs, ff 0.982 / 0.918 µs. The misses that remained then (the row
  logic_bench failed with them; each answered below, "The five misses answered"), each read then as
  a case that this oscillator can't give as written:
  - vwin_offset at tt and ff: every pair of neighbouring bands still overlaps inside the thresholds
    moved 42 mV inwards (the least overlap 1.20 % at tt, 2.09 % at ff, bands 0 and 1): no target can
    sit in a gap, so the reversal rule's scenario (C4) does not arise there;
  - wrong_band at tt and ff, N = 10, the first band two slower than the searched one (tt: band 11,
    search 9; ff: band 9, search 7): that band holds 3.0 GHz inside the window (tt band 11 at vctrl
    0.434 V, window to 0.451 V; ff band 9 at 0.461 V, window to 0.474 V; read from the files), so
    ACQUIRE sees neither `lo` nor `hi`, takes no step and locks there, which is right; the case's
    demand to end within one band of the searched one can't be met by a logic that steps only on
    `lo`/`hi`. Neighbouring bands' ranges in the window overlap by 47-76 % of a band's range at tt
    and 46-80 % at ff (computed from the files), so a band two off may hold the target;
  - freq_step at ss: the +10 % step asks for 5.28 GHz at N = 16; the ss oscillator's band 0 reaches
    5.19 GHz at vhi (4.83 GHz at vlo), so no band can hold it and no logic can regain lock (the
    specification's range ends at 4.8 GHz).
  A variant with BAND_RATIO from the oscillator's table at tt (design time, not taken) shortened ss's
  lock to 1.06 µs and relock to 1.09 µs but made tt's worst relock 3 ns and ff's 30 ns longer, and
  left 7 misses (`runs/logic-misses-cal-win.txt`, section 3); the table stays the hand-made one, whose
  largest gap from each corner's ratios the bench prints.

  **The five misses answered** (model; the same three parameter files; the bench through
  `signoff sim signoff/rannoch.toml logic`, `runs/logic-bench.txt`): `failures = 0` of 40 cases.
  Each miss was read against the specification and the design review: two (wrong_band at tt and
  ff) were the logic's to mend; one (freq_step at ss) asked for a frequency beyond the oscillator
  and the specified range, so its oracle was corrected, and the corrected oracle found a logic
  fault, mended too; two (vwin_offset at tt and ff) asked for a gap this oscillator doesn't have,
  so the gap is staged. Each stimulus stays:
  - wrong_band at tt and ff (logic mended). The case: a stored first band two off the searched one
    must end within one band of it (R2's "deliberately wrong first band"). It missed because the
    logic took a stored band unchecked into ACQUIRE, which kept any band holding the target inside
    the window, there near its end. A stored band is now checked by a count before it is trusted,
    with the search as its fallback (SEARCH, above; `docs/notes/logic-stored-band-check.md`). The
    case now checks that SEARCH begins at the stored band (its old check that ACQUIRE began there
    no longer applies: the check moves it), that the check never takes the band further from the
    searched one, that every ACQUIRE step moves toward it, and the end within one band, as before.
    It passes at tt, ss and ff; on the previous RTL it misses at all three.
  - freq_step at ss (oracle corrected, and the logic mended). The case: a +10 % reference step at
    lock must drop lock, step the band and lock again. At N = 16 that asks for 5.28 GHz, beyond the
    specification's 4.8 GHz and beyond the ss oscillator (band 0 reaches 5.268 GHz at the control
    window's end once its bias step has settled; tests/cases/params-ss.txt), so no logic can lock
    again there. The case now takes the oscillator's reach from the corner's table: inside it (tt,
    ff) the old checks stand; beyond it (ss) the band must step to band 0, `cal_fail` must come
    within 10 µs and `lock` and `oe` stay low after it (`oe` only with `lock` throughout). The first
    run of that oracle found a logic fault: the 16-cycle lock flag can't see a 0.2 % error, so
    short locks came and went, and each one restarted ACQUIRE's time limit, so `cal_fail` never
    came. ACQUIRE's time now runs on through the loss of a lock held less than LOCK_HELD
    (`docs/notes/logic-acquire-time-short-locks.md`): at ss lock drops 24 ns after the step, one
    short lock (3.29-3.35 µs), `cal_fail` at 3.94 µs; at steps of +9.8 to +15 % (design-time
    copies) `cal_fail` within 9.62 µs. On the previous RTL the case misses ("cal_fail not raised
    within 10 us of the step").
  - vwin_offset at tt and ff (scenario staged). The case: vwin's thresholds 42 mV inwards and a
    target in the gap they leave between two neighbouring bands, where the reversal rule (C4) must
    stop the hopping. The measured tables at tt and ff leave no gap (the least overlap 1.20 % and
    2.09 %, bands 0 and 1), so the scenario did not arise and the case missed. As band_edges scales
    its table, the case now stages the gap: band 0 scaled by 1.0223 at tt and 1.0315 at ff leaves
    1 % between bands 0 and 1, the whole table then scaled to put 4.8 GHz in the gap (x0.9411,
    x0.8908). tt: ACQUIRE began at band 0, stepped to 1, the reversal refused, lock with vctrl
    0.417 V (shifted vhi 0.409 V); ff: began at 1, stepped to 0, refused, lock with vctrl 0.301 V
    (shifted vlo 0.305 V); ss keeps its measured 0.91 % gap. With the reversal rule taken out of a
    design-time copy of the RTL the staged cases hop 14 times and never lock at tt and ff (13 steps
    at ss), so the case still tests the rule.
  The wall time of the whole bench: 2.76 s (`wall_s`; 4.4 s through `signoff sim`; 1.7-6.2 s in
  earlier runs of the same checks on the shared machine; `runs/logic-bench.txt`). The model's lock
  and relock at the three files are unchanged by both logic changes (`rbench model-params`, no stored band):
  tt 0.948 / 0.712 µs, ss 1.325 / 1.402 µs, ff 0.982 / 0.918 µs; `make long`'s runs pass at tt, ss
  and ff with the same figures as before (`runs/logic-long.txt`).
- **Planted fault** (`tests/cases/faults/band-search.patch`, row logic_bench): ACQUIRE's band
  steps reversed. Run on a copy (bench as above): wrong_band, vwin_offset and freq_step miss,
  `failures = 3`; the directed test `logic_ctrl_acquire_steps_and_reversal` fails too.
  At fb5eb67 with the patch applied (bench as above, the three parameter files; then reverted):
  `failures = 17` against 5 without it (band_edges at tt, every case at ss but cal_fail, and
  vwin_offset and wrong_band at tt and ff).
  At eded5ea (the five misses answered) with the patch applied to a plain copy (`git apply`,
  `make -j2`, `build/bin/rbench logic`): `failures = 15` against 0 without it (vwin_offset and
  band_edges at tt; every case at ss but cal_fail; vwin_offset at ff); the directed test
  `logic_ctrl_acquire_steps_and_reversal` fails (`runs/logic-bench.txt`).
- **Synthesis**: `make lint-rtl` runs Verilator's lint (-Wall) and Yosys (`read_slang`,
  `synth -top rannoch_ctrl`, `check -assert`).
