# Crossings: each block's shortest bench at the crossings of the ranges

Generated file: written by build/bin/wirestab crossings (tools/wires/), run by make crossings (Makefile) at commit d06728e, runs from 2026-12-22 03:05 UTC to 2026-12-22 03:13 UTC, from the runs build/crossings/BENCH-CROSSING (signoff sim signoff/rannoch.toml BENCH --corner CORNER --at ...), benches spe dcc. Each run's exit status and times are in the last table.

Crossings: ss-cold (ss temp=-40); ff-hot-low (ff temp=125 vdd=0.665); ss-rc-low (ss cfac=0.9 rfac=0.85); ff-rc-high (ff cfac=1.1 rfac=1.15). A row's figure at a crossing is its worst value there (the least margin, as signoff judges a row); "pass" is a figure within its limits, "FAIL" one outside. "schematic" and "model" as each row's about in the limits file says.

**Incomplete: 6 figures have no value.**

- static_phase_error at ss-cold: run spe-ss-cold printed no value (exit status 1)
- reference_spur at ss-cold: run spe-ss-cold printed no value (exit status 1)
- duty_trimmed at ss-cold: run dcc-ss-cold printed no value (exit status 1)
- duty_trimmed at ff-rc-high: run dcc-ff-rc-high printed no value (exit status 1)
- duty_untrimmed at ss-cold: run dcc-ss-cold printed no value (exit status 1)
- duty_untrimmed at ff-rc-high: run dcc-ff-rc-high printed no value (exit status 1)

## Leaf cells and the benches that cover them

| Cell | Benches |
|---|---|
| bias | spe, dcc |
| cp | spe |
| div2 | spe, dcc |
| dutydet | dcc |
| lpf | spe |
| outbuf | dcc |
| pfd | spe |
| refbuf | spe |
| vco | spe, dcc |
| fbdiv | **none of this run's benches** |
| lockwin | **none of this run's benches** |
| vwin | **none of this run's benches** |

**3 leaf cells are covered by no bench of this run: it does not stand for the crossings.**

## Rows at the crossings

| Row | From | Limit | ss-cold | ff-hot-low | ss-rc-low | ff-rc-high |
|---|---|---|---|---|---|---|
| static_phase_error | schematic | at most 20 ps | no value: run spe-ss-cold printed no value (exit status 1) | 3.905 ps (worst of 10), pass (margin +16.09 ps (+80.47 %)) | 5.2491 ps (worst of 10), pass (margin +14.75 ps (+73.75 %)) | 10.628 ps (worst of 10), pass (margin +9.372 ps (+46.86 %)) |
| reference_spur (stretch) | schematic | at most -35 dBc | no value: run spe-ss-cold printed no value (exit status 1) | -81.469 dBc (worst of 10), pass (margin +46.47 dBc (+132.77 %)) | -83.087 dBc (worst of 10), pass (margin +48.09 dBc (+137.39 %)) | -80.38 dBc (worst of 10), pass (margin +45.38 dBc (+129.66 %)) |
| duty_trimmed | schematic | 48 to 52 % | no value: run dcc-ss-cold printed no value (exit status 1) | 50.566 % (worst of 10), pass (margin +1.434 % (+2.76 %)) | 50.948 % (worst of 10), pass (margin +1.052 % (+2.02 %)) | no value: run dcc-ff-rc-high printed no value (exit status 1) |
| duty_untrimmed (stretch) | schematic | none (printed, not judged) | no value: run dcc-ss-cold printed no value (exit status 1) | 49.844 to 55.382 % (10 values) | 52.457 to 59.119 % (10 values) | no value: run dcc-ff-rc-high printed no value (exit status 1) |

0 figures outside their limits (stretch rows not counted).

## Rows not at the crossings

- range_low (osc.fmin_ghz): bench osc is not among the crossings' benches
- range_high (osc.fmax_ghz): bench osc is not among the crossings' benches
- band_overlap (osc.overlap_pct): bench osc is not among the crossings' benches
- pfd_range (pfdcp.sign_range_ps): bench pfdcp is not among the crossings' benches
- pfd_dead_zone (pfdcp.dead_zone_ps): bench pfdcp is not among the crossings' benches
- bandwidth_low (model.bw_min_mhz): bench model is not among the crossings' benches
- bandwidth_high (model.bw_max_mhz): bench model is not among the crossings' benches
- phase_margin (model.pm_min_deg): bench model is not among the crossings' benches
- lock_time (model.lock_time_us): bench model is not among the crossings' benches
- relock_time (model.relock_time_us): bench model is not among the crossings' benches
- random_jitter (model.rj_ps): bench model is not among the crossings' benches
- lock_typical (loop.lock_error_ps): bench loop is not among the crossings' benches
- lock (loop.lock_error_ps): bench loop is not among the crossings' benches
- power (loop.power_mw): bench loop is not among the crossings' benches
- model_agreement (loop.step_mismatch_pct): bench loop is not among the crossings' benches
- logic_bench (logic.failures): bench logic has no corners: the logic's bench closes its loops around the model with the typical corner's parameters, and its reset test runs the RTL in Icarus: no transistor corner bears on either
- logic_reset (logic.reset_unknowns): bench logic has no corners: the logic's bench closes its loops around the model with the typical corner's parameters, and its reset test runs the RTL in Icarus: no transistor corner bears on either
- flow_routed (flow.route_violations): no bench flow in the configuration
- flow_setup (flow.setup_slack_ns): no bench flow in the configuration
- flow_hold (flow.hold_slack_ns): no bench flow in the configuration

## Runs

| Loads | Run | Where | Exit status | Wall (s) | Core (s, user + sys) | values.csv |
|---|---|---|---|---|---|---|
| corner's own | spe-ss-cold | ss temp=-40 | 1 | 12.8 | 12.1 | build/crossings/spe-ss-cold/spec/values.csv |
| corner's own | spe-ff-hot-low | ff temp=125 vdd=0.665 | 0 | 266.2 | 492.8 | build/crossings/spe-ff-hot-low/spec/values.csv |
| corner's own | spe-ss-rc-low | ss cfac=0.9 rfac=0.85 | 0 | 247.5 | 472.3 | build/crossings/spe-ss-rc-low/spec/values.csv |
| corner's own | spe-ff-rc-high | ff cfac=1.1 rfac=1.15 | 0 | 349.6 | 662.9 | build/crossings/spe-ff-rc-high/spec/values.csv |
| corner's own | dcc-ss-cold | ss temp=-40 | 1 | 8.0 | 8.5 | build/crossings/dcc-ss-cold/spec/values.csv |
| corner's own | dcc-ff-hot-low | ff temp=125 vdd=0.665 | 0 | 287.6 | 495.4 | build/crossings/dcc-ff-hot-low/spec/values.csv |
| corner's own | dcc-ss-rc-low | ss cfac=0.9 rfac=0.85 | 0 | 205.5 | 341.7 | build/crossings/dcc-ss-rc-low/spec/values.csv |
| corner's own | dcc-ff-rc-high | ff cfac=1.1 rfac=1.15 | 1 | 8.4 | 8.7 | build/crossings/dcc-ff-rc-high/spec/values.csv |
