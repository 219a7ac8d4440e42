# osc bench: band windows sized from a table of the ff corner, too short at ff with R and C high

**Symptom.** `make crossings` at commit 52c46a4: the osc bench at ff with rfac 1.15, cfac 1.10
stopped with "band 0 at vctrl 0.192 V shows no full period of the ring in its window (15.15 ..
15.433 ns): slower than the window allows for" (runs/crossings-osc-runs.txt).

**Cause: the bench, not the circuit.** Each band's window lasted 1.2 periods of a fixed floor
frequency, a table of 0.85 times each band's f at 0.2 V at the ff corner (runs/osc-ci.txt), ff
being the slowest CI corner there. A window holds a full period of one of the ring's eight phases
when it spans 1.125 periods, so band 0's 0.283 ns window needed f >= 3.97 GHz. At ff with R and C
high the ring's header current (the bias unit's PTAT / R, and the V-I's 1/R) is 1/1.15 of ff's and
the bank's fixed part and the wires are 1.10 times larger, so band 0 runs at 3.51 GHz at 0.2 V
(the run after the fix): the ring oscillates, the window was too short for it.

**Fix (tools/rbench/vco_table.cpp).** The probe run before the sweep (the same run that finds when pg
has settled, docs/notes/vco-bench-start-ss-cold.md) measures bands 0 and 15 at the sweep's slow-end
vctrl over 2 ns each (a full period down to 0.56 GHz; a band slower than that fails the run as a
ring too slow or stopped). The bank adds equal units a code, so the period is close to a straight
line in the code (runs/osc-ci.txt: band 7's period at 0.2 V within 0.1 % of the line through bands 0
and 15 at tt, ss and ff); each band's windows are sized for 0.8 times the f on that line
(band_floors, tools/rbench/vco_table.hpp, with unit tests in tests/unit/test_model_vco_table.cpp).
Nothing in the schedule now depends on the corner: the start and the windows come from what the
probe measures. The model bench's sweep (run_vco_sweep with 8 levels on the osc_byp deck) takes the
same probe.

**After (commit c8f508e, runs/osc-crossings.txt).** At ff with rfac 1.15, cfac 1.10 the probe reads
band 0 at 3.48 GHz and band 15 at 1.28 GHz; the bench measures range_low 1.295 GHz, range_high
5.022 GHz, band_overlap 67.4 % (all met). 4.8 GHz falls in band 0 at vctrl 0.480 V, 5.4 mV inside
vwin's window top (0.485 V): the search finds it, with little room (see the pending row
vco-top-band-window).
