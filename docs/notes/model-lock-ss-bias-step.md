# model: lock at ss takes 2.9–4.9 µs: the oscillator's bias step after `byp` falls

**Failure.** The model bench at ss (signoff sim ... model --corner ss at commit 08a993c; parameters
tests/cases/params-ss.txt) gives lock times of 2.96 / 2.92 / 4.92 / 3.81 µs at N = 10 / 12 / 14 /
16 (limit 2 µs; row lock_time), while bandwidth and margin are met (5.8–7.8 MHz, ≥ 59.5°). At tt
and ff lock takes at most 0.95 and 0.98 µs.

**Cause.** The same run measures the VCO's filtered bias after `byp` falls (review L3; benches/
osc_byp.sp, band 7 at vdd/2): f moves by −3.44 % at ss with τ = R10·C10 = 2.68 µs (−0.59 % at tt,
+0.05 % at ff). The model applies it from the moment ACQUIRE starts. The loop follows that ramp with a
constant lag of about (df/dt / f) / ωn² — ωn² = Icp·Kvco/(N·(C1 + C2)), about 2 × 10¹⁴ s⁻² at ss —
about 1.3 × 10⁴ s⁻¹ / 2 × 10¹⁴ s⁻² ≈ 60 ps at first, falling with the ramp. The trace of the worst
start at N = 14 (model_lock_n14.txt of that run) shows the lock flag up at 1.2 µs with the phase error
at 47 ps, down to 20 ps only at 3.8 µs; vctrl climbs from 0.415 V past vhi to the window's end, where
lock drops and the band steps (band 5 to 4 at 4.54 µs), and lock holds from 4.9 µs.
Check: the same parameters with vco_bias.rel_step set to 0 or to tt's −0.59 % (model-params, a
design-time run) lock in 1.28 and 1.33 µs at worst.

**Why the filter can't fix it.** At a fixed bandwidth and margin ωn² is fixed (ωn² ≈ ωc·ωz, and the
zero sits at a fixed share of the crossover for a given margin); the lag under 20 ps from the start
needs ωn² about 3× higher, i.e. about 1.7× the bandwidth at ss, which puts ff above 16 MHz with the
same codes (ff's bandwidth is 1.4–1.7× ss's at every ratio: 10.8 MHz at N = 10 would become about 19 MHz).

**Fix (not in the loop's files).** Review L3's own fix in the oscillator: no DC error across the bias
filter at ss (R10 small enough that the worst leakage × R10 stays near 1 mV, or a buffered drive of
pg), so that the step after `byp` falls is near tt's. Left open here: the lock_time row at ss stays
unmet with its figure, 4.92 µs, until the oscillator's bias step is reduced.

**Later: the step itself was mis-measured.** A 14 µs transient at ss after `byp` falls and the
operating points with `byp` high and low put the step near −0.35 … −0.41 %, not −3.44 %: the short
transient's drift fit read the solver's noise (`docs/notes/vco-bias-filter.md`). With the
operating-point step the model's lock at ss takes 1.33 µs at worst (design-time run on the ss
parameters with that step); the model bench now measures the step that way.
