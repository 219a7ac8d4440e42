# jitter: the pump's noise deck found no operating point at ff

**Symptom.** In the model bench at ff (signoff sim signoff/rannoch.toml model --corner ff, commit
ccf772d) the jitter stage failed: benches/noise_pump.sp's second operating point (up and dn both on
vctrl, the sinks' gate vbn held at the first point's value) ended in "Transient op failed, timestep
too small" after gmin and source stepping, with nan on the code pins, in 75.6 s. The first operating
point (both sides on the dump node, the servo closing its loop) had solved. The bench's exit status
then voided every row of the corner, the model's bandwidth, margin, lock and relock figures too.

**Cause.** Not found in full. The deck's nodes that lose their DC path when both sides steer to vctrl
(dump, with the servo's loop open; the off switches' shared nodes) are held only by the 1 GOhm from
dump to park and the devices' leakage, which at -40 C is smallest; the pump table's deck (spe_pump.sp)
has had ff operating-point trouble of its own before (docs/notes/cp-pump-table-ff-op.md).

**Fix.** `.options rshunt=1e9` in benches/noise_pump.sp (1 nS to ground at every node, a conductance
and not a noise source): the same deck then solved at ff in 2.7 s. And bench_model.cpp catches a
failure of the jitter stage, which comes last: it prints it and leaves random_jitter without a
figure (the row fails), and the corner's other figures stand.
