# rannoch-clock datasheet

**3.0–4.8 GHz integer-N clock generator, ASAP7 (pre-layout), 0.7 V ± 5 %, −40…125 °C.** A 300 MHz
reference, an edge-detector phase-frequency detector with the full ±2π range and no blind zone, a
current-steering charge pump, a passive loop filter, a four-stage pseudo-differential ring oscillator
with a 4-bit band bank, a ÷2 and a ÷5…8 feedback divider (N = 10, 12, 14, 16: 3.0, 3.6, 4.2, 4.8 GHz),
an output buffer with a 6-bit duty trim and a duty detector, and the control logic (band search,
lock detection, reference watchdog, duty trim, registers) at the reference rate.

This is the first page: each figure at each corner, whether it comes from the **schematic** (every
block's SPICE with junction areas and estimated wire loads; no layout is drawn on this kit) or the
**model** (the C++ loop model around the Verilated logic, on block parameters measured on transistors
in the same run), and the run that made it. Corners: tt 0.70 V 25 °C; ss 0.665 V 125 °C, R +15 %,
C +10 %; ff 0.735 V −40 °C, R −15 %, C −10 %. Seeds: ten fixed mismatch seeds a corner where a row
says so, the worst printed. Run: **CI run 12** (`.ci/run` on a clean clone at commit 7e18a21,
`signoff run signoff/rannoch.toml`, `runs/ci-times.txt`). Only `SIGNOFF PASS` is signed off; this
commit ends `SIGNOFF OPEN` (open items in `signoff/pending`).

| figure | limit | tt | ss | ff | from | bench |
|---|---|---|---|---|---|---|
| range_low: lowest frequency, slowest band, window's slow end | ≤ 3.0 GHz | 2.118 | 2.615 | 1.635 | schematic | osc |
| range_high: highest frequency, fastest band, window's fast end | ≥ 4.8 GHz | 5.771 | 5.259 | 6.489 | schematic | osc |
| band_overlap: least overlap of neighbouring bands | ≥ 10 % | 64.6 | 47.7 | 66.3 | schematic | osc |
| pfd_range: sign range of the PFD and pump | ≥ 3313.33 ps | 3313.62 | 3313.61 | 3313.81 | schematic | pfdcp |
| pfd_dead_zone | ≤ 2 ps | 0 | 0 | 0.45 | schematic | pfdcp |
| static_phase_error, ten seeds (worst) | ≤ 20 ps | 0.71–6.06 (6.06) | 0.49–5.65 (5.65) | 1.37–9.43 (9.43) | schematic | spe |
| reference_spur, ten seeds (stretch) | ≤ −35 dBc | −95.3 … −81.8 | −103.3 … −86.0 | −96.9 … −78.4 | schematic | spe |
| duty_trimmed, ten seeds | 48–52 % | 49.77–50.55 | 49.62–50.95 | — (seed 8 stops in the solver: pending) | schematic | dcc |
| duty_untrimmed, ten seeds (printed) | — | 48.58–57.69 | 53.17–61.68 | — | schematic | dcc |
| bandwidth (−3 dB), worst of the four ratios | 4–16 MHz | 9.08–9.43 | 6.67–7.70 | 9.17–10.29 | model | model |
| phase_margin, worst ratio | ≥ 50° | 59.9 | 60.4 | 57.5 | model | model |
| lock_time from reset, worst ratio and start phase | ≤ 2 µs | 1.22 | 1.32 | 1.20 | model | model |
| relock_time, worst of the twelve ratio changes | ≤ 1.5 µs | 0.71 | 0.81 | 0.66 | model | model |
| random_jitter, 10 kHz–150 MHz at 4.8 GHz (estimate) | ≤ 5 ps | 2.63 | 2.03 | 3.04 | model | model |
| lock (static error after settling, N = 16) | ≤ 20 ps | 2.13 | 0.39 | 4.21 | schematic | loop (settling run) |
| power at 4.8 GHz, analog blocks | ≤ 12 mW | 3.01 | (3.09) | (3.36) | schematic | loop (ten cycles of the whole deck) |
| model_agreement on a reference phase step | ≤ 20 % | 6.2 | 6.2 | 9.1 | model against schematic | loop |
| logic_bench failures (every case at tt, ss, ff parameters) | 0 | 0 | | | model and logic | logic |
| logic_reset unknowns | 0 | 0 | | | RTL in Icarus | logic |
| flow_routed, flow_setup, flow_hold | 0, ≥ 0 ns, ≥ 0 ns | — | | | — | not built |

Notes on the figures:
- Random jitter is an estimate from simulated sensitivities and `.noise` (ngspice's devices are
  silent in transient), by source in the README; its largest source, the filtered bias header, is
  twice its budget at tt and ff (pending `vco-header-noise`).
- The lock time is the later of the lock flag and the phase error's entry into ±20 ps; the flag
  can rise with the error still near the lock window's τ (about 60–120 ps).
- Power is the analog blocks' in the closed-loop transistor run at N = 16; the logic's power from
  its flow is not in it yet (the flow is not built).
- At ff the duty bench has no figure: one seed's deck stops in the solver (pending `duty_trimmed`).

What was not run: any analog layout (none is drawn on this kit) or extraction; the logic's
OpenROAD flow; transient noise; the whole transistor loop at ss and ff (the loop rows use the
specification's two-run form: a settling run with only the oscillator and dividers behavioural,
and ten cycles of the whole deck); doubled wire loads and the crossings of the ranges for every
bench (`make wires`, `make crossings`: built, run for the oscillator bench only). Known limits of
the design at this commit: a band picked at one temperature extreme does not hold at the other
(`docs/notes/vco-band-drift.md`), and the oscillator misses its range at two crossings of the
corners (`docs/notes/vco-crossings.md`).
