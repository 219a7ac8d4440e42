# logic: cal_fail at a band that held the target (CAL_WIN narrower than a band's reach)

**Failure.** The logic bench's band_edges case (4.8 GHz put 5 mV inside either end of each band's window
by scaling the oscillator's table) raised `cal_fail` at the end of SEARCH, 683-687 ns after reset release,
at the low end of bands 14 and 15 at tt (x2.081, x2.158) and ss (x1.751, x1.804), and at ff's band 0
high end (x0.779) and band 15 low end (x2.669); with the oscillator's tt table as BAND_RATIO (a variant
tried at design time), also ff's cold start at N = 16. Model, tests/cases/params-{tt,ss,ff}.txt
(generated at c9897ed); runs/logic-misses-cal-win.txt.

**Cause.** One window, CAL_WIN = 4 counts of W_CHECK = 64 (6.25 %), served two purposes: the ratio
change's fallback to the search (the prediction has landed off) and `cal_fail` (no band can hold the
target). Its derivation took a band's reach as ±6.6 % (R2, ss). The measured oscillator reaches 7-8 %
below its vmid frequency at tt, 4 % at ss and 11-12 % at ff (vlo + 5 mV; the tables in
tests/cases/params-*.txt), so the end band that holds the target near its window's end counts up to
8.6 counts from W_CHECK, and the check called it out of reach. No other band is nearer: the end band is
the only one.

**Fix.** Two windows in rtl/rannoch_search.sv: RETRY_WIN = 4 counts (the old value) decides the ratio
change's fallback, as before; CAL_WIN = 10 counts decides `cal_fail` at the last check: the widest
reach, 11.9 % below vmid at ff (64 / 0.881 = 72.6, 8.6 counts), plus one count of the read's error,
rounded up. On the side of a slow band (count below W_CHECK) the reach is 10.7 % at most (6.2 counts),
so a target 7-10 counts short passes the check and is caught by ACQ_LIMIT instead (4 µs later). The
cal_fail case (x0.5, x1.8) still fails at the check. Directed test
`logic_ctrl_search_end_band_within_reach` (fails with CAL_WIN = 4); the fallback's cal_fail test now
runs at 0.55 of the stand-in table (band 0 11.8 counts short), out of the wider window. band_edges
passes at tt, ss and ff; the model's lock and relock at the three files are unchanged.

**Since.** RETRY_WIN (counts) became RETRY_BANDS = 1 (bands: the ±1 step's band more than one band
from the band the count asks for), when the search began to work on the band bank's law with d0
measured at the corner (`docs/notes/logic-relock-prediction-d0.md`); CAL_WIN is unchanged.
