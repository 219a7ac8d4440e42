# logic: with the reference lost, the pump ran 17 fb cycles and moved vctrl by about 0.1 V

**Failure.** With ref stopped at lock, fb's next edge found no ref edge beside it and the PFD set dn,
and nothing ended it until the watchdog's sticky `ref_lost` (16 fb cycles without a ref edge, behind
a two-flip-flop synchroniser) dropped cp_en. The logic bench's ref_lost case, printing what this
fix asks of it, on the logic before the fix (commit afa17b2, the bench of this fix on a copy with the
previous RTL; model, tests/cases/params-{tt,ss,ff}.txt; `runs/logic-relock.txt`): cp_en low 63.1 /
60.2 / 72.8 ns after the first missing ref edge at tt / ss / ff (the 17th / 17th / 18th fb edge after
the unanswered one); vctrl dipped to 0.143 / 0.125 / 0.191 V while the pump ran and stood 90 / 88 /
126 mV below its locked value when ref returned (at tt 0.243 V, below the window's 0.251 V). The
docs said "vctrl holds".

**Cause.** The watchdog's limit (the specification's 16 cycles) sets when the loss is declared,
and the pump waited for it; a loss that short cannot be told from a slow reference, so the limit is
right for `ref_lost`, not for the pump.

**Fix** (`rtl/rannoch_watchdog.sv`, `rtl/rannoch_ctrl.sv`). The watchdog's fb domain already counts
the fb cycles in which the synchronised 3-bit Gray count of ref edges has not changed. After
WATCH_GAP = 3 such cycles it sets `ref_gap`, a flip-flop that gates cp_en directly (cp_en = the
sequencer's flip-flop AND NOT `ref_lost` AND NOT `ref_gap`); the first change seen clears it.
`ref_lost`, HOLD and the restart are unchanged. cp_en falls at the 4th fb edge after the unanswered
one (the 5th where fb's edge at lock comes just before ref's). Three cycles is the fewest that
never fire while ref runs and fb is no faster than twice ref (at most two unchanged samples in a
row, one of them a sample that lands on a change and reads the old value), nor for one or two
missing ref edges, which the PFD takes as a phase error. A gap shorter than 16 fb cycles ends with
the pump on again 3 (4) fb edges after ref returns.

**Result** (model; `runs/logic-relock.txt`). cp_en low 14.5 / 14.0 / 18.9 ns after the first
missing ref edge (4th / 4th / 5th fb edge after the unanswered one); vctrl dips to 0.179 / 0.156 /
0.186 V while the pump runs (mostly the pump's 15 µA across the filter's R on C2's node, for 14-19
ns) and stands 24 / 26 / 32 mV below its locked value at ref's return, inside the window at every
corner; lock 0.303 / 0.423 / 0.287 µs after ref returns (0.343 / 0.437 / 0.393 µs before). The
ref_lost case now checks cp_en's fall by the 5th fb edge and vctrl inside the window at the return,
and misses at all three corners on the previous RTL. Directed test
`logic_ctrl_pump_stops_on_missing_ref_edges` (1, 2, 3 and 8 missing edges, fb after and before
ref; the previous RTL fell at the 17th edge) and `logic_ctrl_watchdog_quiet_while_ref_runs` (fb at
1/3 to 2.5 times ref, cp_en never low). The reset test reads 0 unknown bits.

**Left.** The dip while the pump runs (0.14-0.19 V for 14-19 ns) is the proportional path's, and
only a faster stop shrinks it; the synchroniser's two cycles are the floor for a stop from the fb
domain. In silicon the sample that lands on a ref edge may resolve either way, which the model's
ordered events do not show; the 5th-edge case covers the later reading.
