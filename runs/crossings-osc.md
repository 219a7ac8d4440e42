# Crossings: each block's shortest bench at the crossings of the ranges

Generated file: written by build/bin/wirestab crossings (tools/wires/), run by make crossings (Makefile) at commit 52c46a4, runs from 2026-12-21 23:04 UTC to 2026-12-21 23:17 UTC, from the runs build/crossings/BENCH-CROSSING (signoff sim signoff/rannoch.toml BENCH --corner CORNER --at ...), benches osc. Each run's exit status and times are in the last table.

Crossings: ss-cold (ss temp=-40); ff-hot-low (ff temp=125 vdd=0.665); ss-rc-low (ss cfac=0.9 rfac=0.85); ff-rc-high (ff cfac=1.1 rfac=1.15). A row's figure at a crossing is its worst value there (the least margin, as signoff judges a row); "pass" is a figure within its limits, "FAIL" one outside. "schematic" and "model" as each row's about in the limits file says.

**Incomplete: 6 figures have no value.**

- range_low at ss-cold: run osc-ss-cold printed no value (exit status 1)
- range_low at ff-rc-high: run osc-ff-rc-high printed no value (exit status 1)
- range_high at ss-cold: run osc-ss-cold printed no value (exit status 1)
- range_high at ff-rc-high: run osc-ff-rc-high printed no value (exit status 1)
- band_overlap at ss-cold: run osc-ss-cold printed no value (exit status 1)
- band_overlap at ff-rc-high: run osc-ff-rc-high printed no value (exit status 1)

## Leaf cells and the benches that cover them

| Cell | Benches |
|---|---|
| bias | osc |
| div2 | osc |
| lpf | osc |
| outbuf | osc |
| vco | osc |
| refbuf | **none of this run's benches** |
| pfd | **none of this run's benches** |
| cp | **none of this run's benches** |
| fbdiv | **none of this run's benches** |
| dutydet | **none of this run's benches** |
| lockwin | **none of this run's benches** |
| vwin | **none of this run's benches** |

**7 leaf cells are covered by no bench of this run: it does not stand for the crossings.**

## Rows at the crossings

| Row | From | Limit | ss-cold | ff-hot-low | ss-rc-low | ff-rc-high |
|---|---|---|---|---|---|---|
| range_low | schematic | at most 3 GHz | no value: run osc-ss-cold printed no value (exit status 1) | 2.8889 GHz, pass (margin +0.1111 GHz (+3.70 %)) | 3.0713 GHz, **FAIL** (margin -0.07132 GHz (-2.38 %)) | no value: run osc-ff-rc-high printed no value (exit status 1) |
| range_high | schematic | at least 4.8 GHz | no value: run osc-ss-cold printed no value (exit status 1) | 7.6744 GHz, pass (margin +2.874 GHz (+59.88 %)) | 6.2932 GHz, pass (margin +1.493 GHz (+31.11 %)) | no value: run osc-ff-rc-high printed no value (exit status 1) |
| band_overlap | schematic | at least 10 % | no value: run osc-ss-cold printed no value (exit status 1) | 9.1056 %, **FAIL** (margin -0.8944 % (-8.94 %)) | 37.009 %, pass (margin +27.01 % (+270.09 %)) | no value: run osc-ff-rc-high printed no value (exit status 1) |

2 figures outside their limits (stretch rows not counted).

## Rows not at the crossings

- pfd_range (pfdcp.sign_range_ps): bench pfdcp is not among the crossings' benches
- pfd_dead_zone (pfdcp.dead_zone_ps): bench pfdcp is not among the crossings' benches
- static_phase_error (spe.static_error_ps): bench spe is not among the crossings' benches
- reference_spur (spe.spur_dbc): bench spe is not among the crossings' benches
- duty_trimmed (dcc.duty_trimmed_pct): bench dcc is not among the crossings' benches
- duty_untrimmed (dcc.duty_untrimmed_pct): bench dcc is not among the crossings' benches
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
| corner's own | osc-ss-cold | ss temp=-40 | 1 | 212.8 | 212.7 | build/crossings/osc-ss-cold/spec/values.csv |
| corner's own | osc-ff-hot-low | ff temp=125 vdd=0.665 | 1 | 227.0 | 226.8 | build/crossings/osc-ff-hot-low/spec/values.csv |
| corner's own | osc-ss-rc-low | ss cfac=0.9 rfac=0.85 | 1 | 185.9 | 185.8 | build/crossings/osc-ss-rc-low/spec/values.csv |
| corner's own | osc-ff-rc-high | ff cfac=1.1 rfac=1.15 | 1 | 160.7 | 160.6 | build/crossings/osc-ff-rc-high/spec/values.csv |
