# vco: 0.18 mA drawn with en low

**Symptom.** A 20 ns design-time transient of the first-cut vco (tt, schematic, bias block driving
ibias, band 5) took en low at 17 ns and read 0.18 mA of vco supply current over 19-20 ns.

**Cause.** Not a static path: it is the header still conducting into the grounded ring supply. With
en low, N25 grounds vr at once, but the header's gate pg (1 pF filter cap to vdd) is pulled up by a
2-fin PMOS only, which takes ~6 ns to lift 1 pF by 0.35 V; until then the 360-unit header drives its
current straight into N25. The static en-low current (`.op`, en = 0, ibias sink off, vco alone) is
52 nA at tt and 2.2 uA at ss (125 C leakage); at ff the `.op` does not converge (see vco-op-sparse.md).

**Fix.** None needed for the static figure; the measurement has to wait for pg. The second cut's
pull-up (N13) is a 4-fin rvt device with twice the minimum length (leakage, vco-pg-leak-ss.md), so
the decay is no shorter. Second-cut tuning decks (schematic) read the vco current 1 / 2 / 4 / 7.5 ns
after en falls: tt 1.10 mA / 0.35 mA / 42 uA / 17 uA, ss 1.80 / 1.29 / 0.56 / 0.13 mA, ff 0.44 mA /
65 / 24 / 16 uA; ckp stays at 0. Static `.op` at tt with the second cut: 120 nA.
