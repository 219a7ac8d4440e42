# fbdiv: the ratio-change check never reached the counter's capture of sel

**Seen.** `benches/div_dev.sp`, run (4), schematic, tt: the first deck changed sel once, 11 -> 00,
ending 10 ps before a loading ck2 edge, and called that the case that straddles the load. A run
with the change at -20, 0 and +20 ps around it gave the same fb edges to 10 fs in all three: the
old ratio was loaded every time, so the check had never shown what happens when sel moves while the
counter takes it in. (The same deck also read a value measured in one run after the next run, which
ngspice hides; the second and third cases had silently kept the first one's timing.)

**Cause.** sel reaches the flip-flops through its inverter, the next-state gates and the master's
input gate, and the clock through fbdiv's two-inverter buffer: the counter stops taking sel in some
30 to 60 ps before ck2's edge at fbdiv's pin, outside the window tried.

**Fix (bench).** The change now ends 90, 60, 30 and 0 ps before the loading edge, the measured edge
is copied into the run-to-run (const) plot, and every fb period must be an even number of input
cycles from 10 to 16. Same deck, tt: ending 90 and 60 ps before, the new ratio is loaded at once
(periods 16, 16, 10, 10, 10, 10, 16); ending 30 and 0 ps before, one more period of the old ratio
(16, 16, 16, 10, 10, 16, 16). ss: the same split; ff: 30 ps before is still taken in. No runt
in any case: the shortest fb high 1.013 / 1.024 / 1.007 and low 3.986 / 3.974 / 3.992 ck2 periods
(tt / ss / ff). The circuit was not changed: s2's next state never depends on sel, so fb's high and low
pulses keep their lengths whatever the counter takes in.
