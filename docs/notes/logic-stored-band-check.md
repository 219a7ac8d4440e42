# logic: a stored band was trusted unchecked and locked two bands off

**Failure.** The logic bench's case wrong_band (loop model around the Verilated logic; a stored
first band, register BAND with bit 7 set, two codes off the band that the search finds) missed at
the tt and ff parameter files (tests/cases/params-{tt,ff}.txt, generated at c9897ed): at N = 10
the stored band two slower than the searched one (tt: band 11, search 9; ff: band 9, search 7)
locked where it was. That band holds 3.0 GHz inside vwin's window, but near its end (tt band 11
at vctrl 0.434 V, window to 0.451 V; ff band 9 at 0.461 V, window to 0.474 V; read from the
files), so the lock keeps 13-17 mV of the window for drift where the searched band keeps the
most (review R2, C2). CI run 2; `runs/logic-misses-cal-win.txt`.

**Cause.** A cold start with a stored band went from BIAS straight to ACQUIRE at that band
(`rtl/rannoch_seq.sv`). ACQUIRE steps only on `lo`/`hi`, so any band that holds the target
anywhere inside the window is kept, however far from the window's middle. A ratio change's
predicted band was already checked by a count before it was used; the stored band, which may have
been stored at another temperature, supply or ratio, was not.

**Fix** (`rtl/rannoch_seq.sv`, `rtl/rannoch_search.sv`). BIAS always goes to SEARCH; with a stored
band, SEARCH begins at it and checks it as a ratio change's prediction is checked: after SETTLE
cycles one check count over W_CHECK, the nearest centre among the band and its two neighbours, and
when that still misses by more than RETRY_WIN counts the search from the check count over every
band, a second check and ±1, `cal_fail` only beyond CAL_WIN (new input `start_check` of
`rannoch_search`). The check costs SETTLE + W_CHECK + the ±1 computation, about 76 reference cycles
(253 ns) more than the unchecked start and about 75 fewer than a cold search (no coarse count at
BAND_MID); the fallback adds 92 more (307 ns) only when the stored band is more than RETRY_WIN off
(Verilated RTL, open loop, the tt stand-in table of the directed test: SEARCH ends 119.5 reference
cycles after `en` with a stored band kept by its check, 211.5 through the fallback, 195 for a cold
search; design-time printout, not a committed test). HOLD returns to ACQUIRE only once a band has
been searched or checked: a reference lost during BIAS or SEARCH now restarts at BIAS with a stored
band too (it went to ACQUIRE before).

**Result** (model; `runs/logic-bench.txt`). wrong_band passes at tt, ss and ff: each stored band is
checked, the check's ±1 or the search from its count takes the band nearer the searched one
(e.g. tt N = 10: stored 11, the check's ±1 gives 10; ff N = 16: stored 4, more than RETRY_WIN
off, the search from its count gives 1 and the second check's ±1 gives 2, the searched band) and the loop locks within one band of the searched band.
Directed test `logic_ctrl_stored_band_checked_by_count` (Verilated RTL, open loop: a stored band
two off either way at every ratio, and the right band kept with no coarse count); it and
wrong_band fail on the logic before the fix (run on a copy with the previous RTL: "SEARCH began
at band -1", and tt N = 10 and ff N = 10 ending two bands off). The model's cold-start lock and
relock at the three files (`rbench model-params`, which stores no band) are unchanged: tt 0.948 /
0.712 µs, ss 1.325 / 1.402 µs, ff 0.982 / 0.918 µs.
