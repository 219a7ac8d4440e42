# loop: no lock at ss in 35 cycles, no operating point at ff

**Runs.** The loop bench in CI runs of `.ci/run` on clean clones (schematic, pump code 15, C1 = 30 pF;
figures in runs/loop-ci.txt).

**ss.** `lock_error_ps = 75.0`, not settled: the error rose from +100 to +127 ps and was falling by
about 0.5 ps a cycle at the end. Cause: the open-loop probes put the preset control voltage 15.6 mV
(0.58 % in frequency) off, because the oscillator's gain at ss is 1.39 GHz/V, half of tt's, and not
linear over the 50 mV the bench measures it on; the low-gain loop then pulls the frequency in slowly.
Fix (not yet done): the VCO's second cut (spice/next/vco.sp: ratiometric V-I, 2.8 GHz/V at ss in its
design-time decks), a secant step on the preset voltage in the bench, and the two-run form.

**ff.** No figure: ngspice found no operating point for the start probe (band 5, vctrl 0.4175 V;
"transient op failed", trouble reported at the band input's node); adding `abstol=1e-10 vntol=1e-5`
did not help in a design-time rerun of that deck. Fix (not yet done): start from `uic` with the
second cut's fast bypass drive, or node sets for the dividers' dynamic nodes.
