# cp: the pump table's lost operating point at ff, and the seconds it cost

**Seen (before).** At ff the pump table's deck (benches/spe_pump.sp through
tools/rbench/pump_table.cpp, Sparse 1.3 first) found no operating point in design-time runs and was
run again with KLU: 54-61 s lost, and measure_pump reported only the second run's seconds, so the
loop bench's model_parts_wall_s and sim_wall_s left the failed attempt out.

**Change (commit d54eb7c).** run_with_fallback times the failed attempt and adds its wall time to
the retry's seconds, so every caller (the pump table, the spe bench's decks, the loop model's PFD
run) now counts both runs.

**Run with the pump of commit 4b8780d.** `build/bin/rbench dev bench:pump ff RUNDIR bias cp`
(schematic, 2026-12-21 18:39 UTC, one ngspice thread): the operating point was found with Sparse
1.3 at the first attempt; one run, 117.5 s wall (117.4 core s). Worst up/dn mismatch over every
code and five points of the window -2.40 %; off-state leakage -25 pA. So the failure did not recur
with this pump in this run; its cause was not found, and the earlier runs' decks were not kept.
tt: 98.0 s, worst -4.89 % (code 1, at 0.5 V and 0.2 V the two ends), leakage -13 pA. ss: 110.8 s,
no retry, but -9.79 % at the window's top (0.465 V; -2.53 % with afa17b2's pump): a failure of
the park fix at ss, open, in runs/cp-pump-table.txt and docs/notes/cp-servo-windup.md.
