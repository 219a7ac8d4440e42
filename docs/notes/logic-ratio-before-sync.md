# logic: the cold start counted at the reset ratio, not the pins' ratio

**Seen.** Directed test `logic_ctrl_search_picks_nearest_band` (tests/unit/test_logic_ctrl.cpp,
Verilated RTL, open loop, stand-in oscillator table at 0.85 of the tt first cut): with the ratio
pins at 0 (N = 10) and `en` raised with them, SEARCH chose band 3 where band 10 is the nearest; the
loop then went through a ratio change (RATIO) to N = 10 as soon as ACQUIRE began, about 0.4 µs late.

**Cause.** `en` and the two `ratio` bits pass through synchronisers of the same length, but the
ratio pins take one more register (two samples must agree, since the bits may cross apart).
The sequencer copied the ratio into `div_sel` on the edge it left OFF, one cycle before the pins'
value arrived, so the whole search counted at the reset ratio (N = 16).

**Fix.** The sequencer reads the pins into the ratio in use on every cycle of BIAS (40 cycles), so
the ratio has passed its synchronisers long before SEARCH counts (`rtl/rannoch_seq.sv`). The same
test now passes at every ratio and scale.
