# CI pinned to two cores: six processes on two cores, and neighbours on the others

**Seen.** CI run 6 (`taskset -c 0,1 bash .ci/run`, commit befb5c7) took about 106.5 minutes and
failed two benches early; the benches' core-seconds were 1.4–1.9 times those of CI run 7 on six cores
(osc 185 against 115 s at tt, pfdcp 792 against 563). CI run 9 (commit d9b8181, pinned to two cores,
with six design-time runs on the machine's other six cores) ran the benches at 1.7–2.5 times the
core-seconds of CI run 8 (osc 268 against 114 s at tt) and the spe bench at ff ran out of its 12
minutes; it was stopped after 70.8 minutes (runs/ci-times.txt).

**Causes.** (1) Each bench ran up to three ngspice processes (RANNOCH_JOBS unset was 3) while signoff
ran a bench on each core: six processes on two cores. (2) On this machine, runs on the other cores
slow each core's own work (CI run 9's first minutes on a quiet machine before a restart gave osc
104 / 99 / 108 core-seconds, against 268 / 272 / 219 beside six design-time runs); a two-core
machine has no such neighbours. (3) The spe bench at ff retried five decks at a 2 ps step after
solver stops (docs/notes/spe-ff-closed-stop.md): 656 core-seconds before it was killed.

**Fixes.** RANNOCH_JOBS unset now gives half the cores a process can run on, 1 to 3
(tools/rbench/driver.hpp, `default_jobs`), so a two-core run has one ngspice process a bench; the
spe decks' stops were found (the fb half's clear stack nodes, floating and swung from both sides
92 ps after ref's falling edge) and removed by a 2 ps step window at that event
(benches/step_window.va): no retry at any corner, 482 core-seconds at ff on one core. The time
pinned to two cores is measured with the machine otherwise quiet (runs/ci-times.txt).
