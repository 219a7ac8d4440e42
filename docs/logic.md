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
| `rannoch_ctrl.sv` | top | both | pins, synchronisers, wiring; lock, ready, oe, cp_en gated by `ref_lost`, cp_en also by `ref_gap` |
| `rannoch_rst_sync.sv` | reset | each | asynchronous assert, release two edges later on the domain's clock |
| `rannoch_sync.sv` | synchroniser | each | two flip-flops for one level |
| `rannoch_fb_count.sv` | feedback counter | fb | 8-bit count of fb's rising edges, published as a registered Gray code |
| `rannoch_count_read.sv` | count reader | ref | the Gray code sampled on ref's falling edge (two flip-flops), binary on the rising edge (R3) |
| `rannoch_watchdog.sv` | reference watchdog | both | 3-bit Gray count of ref edges sampled by fb; `ref_gap` (the pump's stop) after 3 quiet fb cycles, cleared by the next edge; sticky `ref_lost` after 16 (R5) |
| `rannoch_band_calc.sv` | band arithmetic | ref | on the band bank's law (period linear in the code), the band nearest to the frequency a count asks for, one band a cycle |
| `rannoch_slope.sv` | the bank's d0 | ref | d0 from two counts of the search (a check count and an end band's), by a restoring division, one bit a cycle |
| `rannoch_search.sv` | band search | ref | coarse count, computed band, check count, end count and d0, the band from the check count, `cal_fail` check; ratio-change prediction from the last check count and d0, and a stored band, each checked by a count and ±1 (R2), with the search as their fallback |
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
| fb → ref | `ref_lost` | two flip-flops (`rannoch_sync`); also gates lock, ready, oe and cp_en directly (an AND of flip-flops, which acts while ref is stopped) |
| fb → pin | `ref_gap` | an fb-domain flip-flop from the same synchronised Gray count; it gates cp_en directly (an AND of flip-flops) and does not enter the reference domain |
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

Every output is a flip-flop, or (lock, ready, oe) an AND of two flip-flops and (cp_en) of three,
or (icp, trim) a multiplexer of register flip-flops selected by a register. The loop model drives the logic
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
  coarse count over W_COARSE = 48 reference cycles; the band computed from it with the band
  bank's law and the d0 in hand (D0_DESIGN until the first search has measured it: "The band
  bank's law and the prediction", below); after SETTLE cycles a check count over W_CHECK = 64
  cycles at that band, kept as the last check; then the end count: the end band farther from the
  checked one (band 0 when the checked band is BAND_MID or above, else band 15), SETTLE cycles and
  a count over W_COARSE; d0 from the check count and the end count (`rannoch_slope`, 11 cycles);
  the band computed from the check count with that d0, over every band (a step of at most one
  band when the coarse count's band was right, more when the d0 in hand was another corner's);
  `cal_fail` if even that band leaves the count more than CAL_WIN counts from W_CHECK. With a
  stored band (register BAND, bit 7) the coarse count is skipped, never the check: SEARCH begins at
  the stored band and checks it as a ratio change's prediction is checked (below): after SETTLE
  cycles one check count, the end count and d0, then ±1, and when the band after the step lies more
  than RETRY_BANDS = 1 band from the band the count asks for, the search from the check's count
  over every band, a second check and ±1, `cal_fail` only beyond CAL_WIN. A band stored at another
  temperature, supply or ratio may hold the target near a window's end, where ACQUIRE, which
  steps only on `lo` and `hi`, would keep it (`docs/notes/logic-stored-band-check.md`). SEARCH
  lasts 229 reference cycles from a cold start (763 ns: the coarse count 52, its band 18, the check
  69, the end count 52, d0 11, the last step 18, and the hand-overs; Verilated RTL, open loop),
  about 143 from a stored band that its check keeps.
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
the band is predicted from the last check count (its band, count and N) and the bank's d0 that the
search measured at this corner (below), over every band; after PRESET_CYCLES, one check count
(W_CHECK, kept as the last check) and ±1; then ACQUIRE with the rules above. When the band after
the ±1 step still lies more than RETRY_BANDS = 1 band from the band that the check count asks for
(the prediction missed by two bands or more), the logic does not raise `cal_fail`: it falls back
to the cold start's search, started from the predicted band. The check count just made (W_CHECK
≥ W_COARSE cycles at vmid with the pump off, as a coarse count is) serves as the coarse count:
the band computed from it over every band, SETTLE cycles, a second check count and ±1, and
`cal_fail` only when that check misses by more than CAL_WIN, as at cold start. The register
FALLBACKS counts these fallbacks. With d0 measured at the corner the prediction lands on the
nearest band or its neighbour at every change of the twelve at tt, ss and ff (logic bench,
`runs/logic-relock.txt`), so a fallback marks an oscillator that has moved by more than about a
band since its last check (a drift of temperature or supply; the directed test
`logic_ctrl_ratio_change_falls_back_when_the_oscillator_moved`). A change spends 117
reference cycles in RATIO (390 ns: an 18-cycle prediction, PRESET_CYCLES, W_CHECK, the ±1 step's 5
cycles and the hand-overs; Verilated RTL, open loop), 211 with a fallback (94 more, 313 ns). The table of the first-cut oscillator
that the prediction used before (BAND_RATIO) landed two or more bands off at ss and ff, and the
changes 10 → 14, 10 → 16 and 16 → 10 at ss and 10 → 16 at ff took the fallback
(`docs/notes/logic-relock-prediction-d0.md`).

**Loss of lock** (LOCKED, TRIM, READY): `wide` in 4 of the last 8 cycles, or a 16-cycle count off
by 2 or more. `lock`, `ready` and `oe` drop and ACQUIRE starts again (the ignore window and the
reversal rule start afresh); after the new lock the duty search runs again.

**Reference loss** (R5): with ref gone, fb's next edge finds no ref edge beside it and the PFD
sets dn, which nothing ends but cp_en. `rannoch_watchdog`, in the fb domain, watches a 3-bit Gray
count of ref edges through two flip-flops and counts the fb cycles in which it has not changed:
- after WATCH_GAP = 3 such cycles it sets `ref_gap`, a flip-flop that drops `cp_en` directly;
  with the synchroniser's two cycles, cp_en falls at the 4th fb edge after the unanswered one
  (the 5th where fb's edge at lock comes just before ref's, which it then reads a cycle late).
  The pump runs 4 to 5 fb cycles (14-19 ns in the model) instead of 17 to 18 (60-73 ns).
  `ref_gap` falls with the first ref edge seen again, so a gap shorter than WATCH_LIMIT ends with
  the pump on (after 3 fb edges, 4 with fb just before ref). One or two missing ref edges (a run
  of at most two unchanged samples) never set it: the PFD takes them as a phase error. While ref
  runs and fb is no faster than twice ref (the pump is on only in ACQUIRE and lock, within a
  band's reach of ref), the count changes at least every second fb cycle, and a sample that lands
  on a change and reads the old value delays it by one: at most two unchanged cycles in a row;
- after WATCH_LIMIT = 16 such cycles it sets the sticky `ref_lost`; `lock`, `ready` and `oe` drop
  at once (and `cp_en`, already low, is held low). When ref returns, the reference domain sees the
  flag through its synchroniser, parks the sequencer in HOLD (the registered oe, lock and cp_en
  already low), and asks for the flag's release; the fb domain clears it on the next ref edge it
  sees, and the sequencer restarts at ACQUIRE. Since the registered `oe` is low before `ref_lost`
  falls, `oe` cannot glitch high on the release.
cp_en is the AND of three flip-flops (the sequencer's, `ref_lost`, `ref_gap`); `ref_gap` and
`ref_lost` change on fb's edges and never rise together, and `ref_gap` rises only after three fb
cycles with no ref edge, when the sequencer (on ref's edges) cannot change; so a pulse on cp_en
shorter than the flip-flops' skew can only come where a gap shorter than WATCH_LIMIT ends in the
very reference cycle in which the sequencer drops the pump for a reason of its own, and it then
lets the pump run for no longer than that skew. vctrl while ref is away (logic bench, model,
`runs/logic-relock.txt`): the dip while the pump runs is mostly the pump's current times the
filter's R on C2's node (to 0.179 / 0.156 / 0.186 V at tt / ss / ff, from 0.333 / 0.347 / 0.327 V,
for the 14-19 ns of the pump); what stays, C1's charge, moves vctrl by −24 / −26 / −32 mV by ref's
return (−90 / −88 / −126 mV with the pump stopped by `ref_lost` alone), inside the control window;
lock 0.30 / 0.42 / 0.29 µs after ref's return (`docs/notes/logic-ref-loss-pump.md`).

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
| 0xB | SLOPE | ro | the band bank's d0 in use, in eighths of a band (measured by each search; D0_DESIGN until then) | 0x68 (13.0) |
| 0xC | FALLBACKS | ro | the checks (of a ratio change or a stored band) that fell back to the search since reset, saturating at 255 | 0x00 |
| 0xD–0xF | — | ro | read 0 | 0x00 |

The pump code in use is the ICP register of the ratio in use; a write to it acts at once. Reset
values after `rst_n`: the band in use BAND_MID (7), the trim code 32 (no correction), the ratio
in use 3 until BIAS reads the pins.

## Parameters and their derivation
All are module parameters of `rannoch_ctrl` (defaults below), passed down to the modules.

| parameter | default | derivation |
|---|---|---|
| BAND_MID | 7 | the coarse count's band, the middle of the bank (bands 1 to 13 hold 3.0–4.8 GHz at vmid at tt, ss and ff: tests/cases/params-*.txt); the end count is made at band 0 after a check at BAND_MID or above, at band 15 below, so that the two counts lie 7 to 15 bands apart |
| D0_DESIGN | 208 (13.0 bands) | the bank's d0 at tt (12.9, tests/cases/params-tt.txt at vmid), used only until the search has measured the corner's (the coarse count's band; a ratio change with no search since reset, as in the d_cosim instance) |
| W_COARSE | 48 | one count is 2.1 % of the frequency, less than the smallest step between neighbours (3.1 % at ss, bands 14–15); with the corner's d0 the coarse count's band lands within one of the nearest, with D0_DESIGN at another corner within two or three (the check count's step takes it back); also the end count's window; 48 cycles = 160 ns |
| W_CHECK | 64 | one count is 1.56 %, a third to a half of the smallest step: the band computed from a check count lies within half a band and a count's error of the target; 213 ns |
| W_LOCK | 16 | the specification of the lock flag (16 cycles); 53 ns |
| SETTLE | 4 | the count reader's latency is 2.5 cycles (two falling-edge samples and a rising-edge register), so a read 4 cycles after a band change counts the new band only; the band bank switches in well under a cycle |
| CAL_WIN | 10 | `cal_fail` at the last check beyond 10 counts from W_CHECK (15.6 %): an end band holds the target up to its window's end, 11.9 % below its vmid frequency at ff (8.6 counts), 7-8 % at tt, 4 % at ss (tests/cases/params-*.txt), plus one count of the read's error, rounded up; the cal_fail case's oscillators (x0.5, x1.8) lie far beyond it (`docs/notes/logic-cal-win-reach.md`) |
| RETRY_BANDS | 1 | a first check (of a ratio change or a stored band) whose ±1 step leaves the band more than one band from the band the count asks for takes the fallback to the search: the prediction missed by two bands or more (in bands rather than counts, since one band is 3.1 % at ss and 11.7 % at ff; RETRY_WIN, 4 counts, before) |
| BIAS_CYCLES | 40 | 133 ns: the preset of C1 settles in 47 ns at ss for 15 pF (`docs/notes/lpf-preset-settle-ss.md`, schematic), about twice that with C1 = 30 pF, plus the bias block's start-up; the corner's measured `bias.t_settle_s + bias.t_preset_s` must fit (the bench's check) |
| PRESET_CYCLES | 24 | 80 ns: preset from a locked vctrl back to vmid (at most half the window) and the modulus load (≤ 8 ck2 cycles); the corner's measured `bias.t_preset_s` must fit |
| IGNORE | 64 | review C3 |
| HOLD | 8 | the specification of ACQUIRE |
| OE_SETTLE | 16 | 53 ns of clk_out after `oe` before the first duty decision |
| ACQ_LIMIT | 1200 | 4 µs, twice the lock-time limit, restarted by each band step and not by the loss of a lock held less than LOCK_HELD: an acquisition that long has failed (the band-edge cases lock within 1.92 µs of reset release with the hand-made typical parameters, `runs/logic-bench-hand-tt.txt`) |
| LOCK_HELD | 256 | a lock lost within 256 cycles (0.85 µs) of its flag was a short lock of a slipping loop, and its loss does not restart ACQUIRE's time: with x = 2τ/T (0.09 at ss) such a lock lasts at most about x/(1 − x) × ACQ_LIMIT ≈ 120 cycles while the ACQUIRE time between locks stays under ACQ_LIMIT; 256 leaves twice that (`docs/notes/logic-acquire-time-short-locks.md`) |
| STORED_CHECK | 1 | a stored band (register BAND, bit 7) is checked by a count before ACQUIRE (`docs/notes/logic-stored-band-check.md`); 0 takes it as given and goes from BIAS straight to ACQUIRE: only the loop bench's d_cosim instance (benches/cosim/loop_cosim.v), which starts from the oscillator's own band at its corner, sets 0 |
| WATCH_GAP | 3 | fb cycles without a ref edge that stop the pump (`ref_gap`, cp_en low): the fewest that one or two missing ref edges, or fb up to twice ref's rate with a sample read late, never reach; cp_en falls at the 4th or 5th fb edge after the unanswered one (Reference loss, above) |
| WATCH_LIMIT | 16 | the specification of the watchdog; with the 3-bit Gray count of ref edges, fb sees a change at least every 3 of its cycles while ref runs (fb ≤ 900 MHz), and reads the count unchanged only at fb = 37.5 MHz or a multiple of it (far below the slowest fb, about 140 MHz) |
| ICP_RESET | 0x6666 | code 6 (15 µA) at every ratio: with the filter's 11 kΩ, 8.2 pF, 0.45 pF the loop model puts the −3 dB bandwidth near 9 MHz at tt and inside 4–16 MHz with margin ≥ 50° at every corner and ratio (review L1; docs/notes/loop-design-filter.md) |

## The band bank's law and the prediction
The bank (`spice/vco.sp`) loads every ring node with a fixed capacitance and a binary bank of unit
capacitors, one unit a code step, so at one control voltage the period is linear in the band code:

    T(b) = T_u (b + d0),    d0 = (the node's fixed capacitance) / (one unit's)

The model bench's tables at vmid follow it at every corner (tests/cases/params-*.txt, generated at
c9897ed: 1/f rises by the same step from band to band within ±3 %), with d0 = 12.9 at tt, 18.4 at
ss and 8.5 at ff: the corner moves d0, and with it every band's step (3.1–5.4 % at ss, 3.7–7.8 % at
tt, 4.4–11.7 % at ff), so a table made at one corner predicts bands off at another. The first-cut
oscillator's table that the logic used before (BAND_RATIO, f(0)/f(7) = 1.66) missed the redesigned
bank's 1.54 / 1.38 / 1.82 at tt / ss / ff by up to six bands over a change from N = 10 to 16
(`docs/notes/logic-relock-prediction-d0.md`).

**The arithmetic** (`rannoch_band_calc`). A count C over W reference cycles at band b with modulus
N_a gives f(b) = C N_a f_ref / W; the band x at which modulus N_x gives fb = f_ref satisfies
C N_a (b + d0) = W N_x (x + d0). With d0 in sixteenths of a band (9 bits) the module forms, one
band a cycle over the bands asked for,

    err(x) = | a (16 b + d0) − bw (16 x + d0) | = 16 bw |x − x_target|,    a = C N_a,  bw = W N_x

and keeps the least (a 12 × 10 and an 11 × 10 bit product once, then a 23-bit add, subtract and
compare a cycle: no division). For a coarse or check count a = C and bw = W, and err / (16 x + d0)
is band x's distance from W in counts, which CAL_WIN bounds; err / (16 W) is its distance in bands,
which RETRY_BANDS bounds. For a ratio change from N_old to N_new the operands are the last check's:
a = C N_old (its count and N), b its band, bw = W_CHECK N_new: the prediction is the band whose
frequency, by the law and d0, is N_new f_ref, taken from a count made at vmid, not from the band
in use (whose vctrl at lock lay anywhere in the window).

**d0 at the corner** (`rannoch_slope`). Two counts at one N obey C (b + d0) / W = const: the check
count C_k over W_CHECK at band b and the end count C_f over W_COARSE at band F give

    F = 0:   d0 = b C_k W_COARSE / (C_f W_CHECK − C_k W_COARSE)
    F = 15:  d0 = (15 C_f W_CHECK − b C_k W_COARSE) / (C_k W_COARSE − C_f W_CHECK)

(numerator below 2^18, denominator below 2^14), a restoring division of 16 n by m, one quotient
bit a cycle, 9 bits (11 cycles with the operands' and the clamp's), clamped to 2–30 bands; counts
that give no positive d0 leave D0_DESIGN. d0 is measured by every SEARCH (cold or stored band) and
kept until the next; the register SLOPE reads it. The logic bench's cold searches measured 12.88–
13.63 at tt, 18.50–19.00 at ss, 8.25–8.50 at ff (N = 10 to 16; `runs/logic-relock.txt`).

**Its accuracy.** A count's error (below one count) moves d0 by about (b + d0)² / (the counts'
distance in bands × C) bands: up to about two bands with the end count at band 15 and N = 14 or
16 (27–28 counts over W_COARSE), a fraction of a band from band 0. A ratio change's prediction
moves by d0's error times |1 − N_old / N_new| (at most 0.6, at 16 → 10) and by the last check
count's error times (b + d0) / W_CHECK (at most half a band at ss), so it lands within about a band
of the target; the check count's ±1 step then reaches the nearest band, and RETRY_BANDS leaves a
band of room before the fallback. The bench's changes (below) landed on the nearest band or its
neighbour; the directed tests hold the same on banks with d0 from 6 to 22
(`logic_ctrl_ratio_change_predicts_band_on_other_banks`).

## Verification

- **Reset test** (Icarus 13, `tests/cases/logic/reset_tb.sv`, built by `mk/logic.mk` into
  `build/logic/reset_tb.vvp`): every output printed after `rst_n` low, after its release with
  `en` low, and after `en` high for 200 cycles; the `logic` bench counts the unknown bits
  (`reset_unknowns`, row logic_reset).
- **Directed tests** (`tests/unit/test_logic_ctrl.cpp`, Verilated RTL, open loop: ref a clock, fb
  a clock from a stand-in table of the bank at vmid (tt, ss or ff, from tests/cases/params-*.txt)
  or following ref): reset values; BIAS and SEARCH outputs; the searched band at every ratio for
  the oscillator at 0.85, 1.0 and 1.12 of tt's table; `cal_fail` with no band in reach and no lock
  after; the lock flag within 25 cycles; loss by `wide` (kept at 3 of 8, lost at 4 of 8) and by
  count; fb jittered ±50 ps around ref's rising and falling edges for 10⁴ cycles with no loss;
  reference stopped 1 µs (lock, oe, cp_en low while stopped, one rise of oe after, never without
  lock); one, two, three and eight missing ref edges, fb just after and just before ref: cp_en
  never falls for one or two, falls at the 4th (5th) fb edge after the unanswered one for three or
  more and is back on within 3 (4) fb edges of ref's return
  (`logic_ctrl_pump_stops_on_missing_ref_edges`; the logic before fell at the 17th); every ratio
  change, each the first after a cold start, at tt's, ss's and ff's bank: the nearest band within
  a count's resolution, at most two band loads in RATIO, FALLBACKS 0, SLOPE within two bands of the
  corner's d0 (`logic_ctrl_ratio_change_predicts_band`; the logic that predicted from the
  first-cut table fell back at ss and ff), and the same on banks with d0 = 6, 9, 13, 18, 22
  (`logic_ctrl_ratio_change_predicts_band_on_other_banks`); a change after the oscillator has
  moved 17 % since its last check: the fallback (a second check count, FALLBACKS 1), no
  `cal_fail`, the nearest band (`logic_ctrl_ratio_change_falls_back_when_the_oscillator_moved`); a
  change with no band in reach: `cal_fail` only after the fallback's check
  (`logic_ctrl_ratio_change_cal_fail_after_fallback`); the slowest band 10 % fast at N = 10 (6 counts
  over W_CHECK, inside its reach): no `cal_fail`, SEARCH ends at band 15, and 18 % fast: `cal_fail`
  (`logic_ctrl_search_end_band_within_reach`); ACQUIRE's step, the refused reversal and lock after
  it; a step past band 15 refused, lock allowed there, and ACQUIRE's time limit raising `cal_fail`;
  that limit running on through short locks (`logic_ctrl_acquire_time_runs_through_short_locks`)
  and restarted by the loss of a lock held 300 cycles but not of one held 40
  (`logic_ctrl_acquire_time_restarts_only_after_a_held_lock`); a stored band two off either way at
  every ratio checked by a count and moved nearer the nearest band, the right one kept with no
  coarse count (`logic_ctrl_stored_band_checked_by_count`); the watchdog and the pump's stop quiet
  with fb at 1/3, 1/2, 1, 2 and 2.5 times ref; a pump-code write followed through a ratio change.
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
  | ratio_changes | the twelve changes between the four ratios, one after another from a cold start at N = 10: lock and `oe` drop within 8 cycles, `div_sel` follows, no `cal_fail`, `oe` only with `lock`, relock within the specification's 1.5 µs, READY, and no fallback to the search (register FALLBACKS unchanged, and one band held for a count in RATIO); each change prints its relock, the predicted band, the band ACQUIRE began at and the locked one |
  | ratio_first_change | each of the twelve changes as the first after a cold start at the old ratio (the prediction rests on the cold search's counts alone), with ratio_changes' checks |
  | cal_fail | the oscillator at 0.5 and 1.8 times its table: `cal_fail`, never `lock` or `oe` |
  | ref_lost | reference stopped 1 µs at lock: `cp_en` low at the 5th fb edge after the unanswered one or sooner; `lock`, `oe`, `cp_en` low within 100 ns and held; vctrl inside the control window at ref's return; after it `oe` rises once, never without `lock`; lock regained (R5). Prints cp_en's delay (ns, fb edges), vctrl before, its extremes while ref is away and at its return, and the relock after the return |
  | fb_jitter | fb's edges jittered ±50 ps (uniform, seeded) for 10⁴ cycles at lock: `lock` never falls (R3). The same jitter around ref's falling edge, where the count is read, is a directed test (`logic_ctrl_jitter_at_read_edge_keeps_lock`) |
  | start_phase | the reference's phase at the start swept over a period in eight steps: each locks, and no step away from a searched band that holds the target inside the window (C3) |
  | vwin_offset | both thresholds 42 mV inwards (3σ of a 4-fin input pair's difference; no vwin seeds run yet): lock at every ratio, at most two steps; and a target put in the widest gap that the shifted thresholds leave between two neighbouring bands at the corner, where the reversal rule must stop the hopping (C4; with the hand-made table, bands 6 and 7: without the rule that run hopped 14 times and never locked); where every pair still overlaps inside the shifted thresholds the gap is staged: the faster band of the least-overlapping pair and every faster band scaled up until the pair leaves a 1 % gap (ss's measured table leaves 0.91 %), the rest of the table kept, and the target in that gap: lock with at most two steps |
  | trim_chop | the model's duty detector with an offset of 2.9 % of a period and an untrimmed duty of 53 %: the trimmed duty within 1.5 codes of 50 %, the two flip codes apart by the offset (R8) |
  | band_edges | the oscillator's table scaled so that 4.8 GHz lies 5 mV inside either end of each band's window (32 cold starts): lock with vctrl inside the window at the end (R2) |
  | wrong_band | a stored first band (register BAND, bit 7) two codes off the searched one, above and below, at every ratio: SEARCH begins at the stored band, then counts at the end band farther from it (band 0 from a stored band of 7 or above, else 15: d0's measurement, not a choice), its check never takes the band further from the searched one than the stored band, every ACQUIRE step moves toward the searched band, lock within one band of it (R2) |
  | phase_jump | a reference phase jump of T/4 at lock: lock drops and is regained |
  | freq_step | a reference frequency step of +10 % at N = 16 (5.28 GHz): lock drops; where a band of the corner's oscillator reaches 5.28 GHz (its table over the control window, bias settled), lock returns, and the band steps where the band at lock can't hold 5.28 GHz inside the window (tt's band 1; ff's band 1 holds it, so no step is asked there); where none does, the band steps to band 0, lock never lasts to READY, `cal_fail` is raised within 6 µs and `lock` and `oe` stay low after it |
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
  **The prediction from d0 and the pump's stop** (model; the same three parameter files;
  `runs/logic-bench.txt`, `runs/logic-relock.txt`): `failures = 0` of 45 cases (ratio_first_change
  added at each corner). Relock, worst of the twelve changes in the chain / as first changes after
  a cold start: tt 0.713 / 0.717 µs, ss 0.787 / 0.810 µs, ff 0.687 / 0.743 µs; every change
  predicted the nearest band or its neighbour, one check count, no fallback. On the logic before
  (commit afa17b2, the same bench): the chain fell back at ss 10 → 14, 10 → 16 and 16 → 10 (relock
  up to 1.317 µs), the first changes at ss 10 → 16 and 16 → 10 (up to 1.397 µs) and at ff 10 → 16
  (0.913 µs). Reference loss: cp_en low 14.5 / 14.0 / 18.9 ns after the first missing ref edge at
  tt / ss / ff (the 4th / 4th / 5th fb edge after the unanswered one), vctrl −24 / −26 / −32 mV at
  ref's return, lock 0.303 / 0.423 / 0.287 µs after it; on the logic before, 63.1 / 60.2 / 72.8 ns
  (17th / 17th / 18th fb edge), −90 / −88 / −126 mV, 0.343 / 0.437 / 0.393 µs, and ref_lost misses
  at all three. The cold searches are longer by the end count, the division and the longer last step (about 77
  cycles, 257 ns):
  the cold_start cases lock in 1.17–1.36 µs (logic bench), and the model's lock at the three files
  (`rbench model-params`, worst of 16 starting phases a ratio) is 1.225 / 1.332 / 1.208 µs against
  0.948 / 1.325 / 0.982 µs before (ss's gains back what its fewer ACQUIRE steps save); relock
  0.715 / 0.802 / 0.688 µs against 0.712 / 1.402 / 0.918 µs; `make long`'s runs pass at tt, ss and
  ff (lock 1.142 / 1.312 / 1.128 µs; `runs/logic-relock.txt`). The longest lock in the bench is
  vwin_offset's gap target: 1.513 / 1.523 / 1.467 µs at tt / ss / ff (one step each, the reversal
  refused).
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
  At 31024a3 (the prediction from d0, the pump's stop; the patch applies unchanged, since
  rannoch_acquire.sv did not move) on a plain copy (`git apply`, `make -j2`, `build/bin/rbench
  logic`): `failures = 3` against 0 without it (vwin_offset at tt, ss and ff: with the search's
  band now the nearest, only the staged gap makes ACQUIRE step, and there the reversed steps never
  lock); `logic_ctrl_acquire_steps_and_reversal` fails (`runs/logic-bench.txt`).
- **Synthesis**: `make lint-rtl` runs Verilator's lint (-Wall) and Yosys (`read_slang`,
  `synth -top rannoch_ctrl`, `check -assert`).
