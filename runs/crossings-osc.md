# Crossings: each block's shortest bench at the crossings of the ranges

Generated file: written by build/bin/wirestab crossings (tools/wires/), run by make crossings (Makefile) at commit d98fc7c, runs from 2026-12-22 00:12 UTC to 2026-12-22 00:27 UTC, from the runs build/crossings/BENCH-CROSSING (signoff sim signoff/rannoch.toml BENCH --corner CORNER --at ...), benches osc. Each run's exit status and times are in the last table.

Crossings: ss-cold (ss temp=-40); ff-hot-low (ff temp=125 vdd=0.665); ss-rc-low (ss cfac=0.9 rfac=0.85); ff-rc-high (ff cfac=1.1 rfac=1.15). A row's figure at a crossing is its worst value there (the least margin, as signoff judges a row); "pass" is a figure within its limits, "FAIL" one outside. "schematic" and "model" as each row's about in the limits file says.

**Incomplete: 0 figures have no value.**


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
| range_low | schematic | at most 3 GHz | 1.5227 GHz, pass (margin +1.477 GHz (+49.24 %)) | 2.8965 GHz, pass (margin +0.1035 GHz (+3.45 %)) | 3.0775 GHz, **FAIL** (margin -0.07752 GHz (-2.58 %)) | 1.2985 GHz, pass (margin +1.702 GHz (+56.72 %)) |
| range_high | schematic | at least 4.8 GHz | 4.0682 GHz, **FAIL** (margin -0.7318 GHz (-15.25 %)) | 7.676 GHz, pass (margin +2.876 GHz (+59.92 %)) | 6.2947 GHz, pass (margin +1.495 GHz (+31.14 %)) | 5.0235 GHz, pass (margin +0.2235 GHz (+4.66 %)) |
| band_overlap | schematic | at least 10 % | 78.87 %, pass (margin +68.87 % (+688.70 %)) | 13.422 %, pass (margin +3.422 % (+34.22 %)) | 38.087 %, pass (margin +28.09 % (+280.87 %)) | 68.886 %, pass (margin +58.89 % (+588.86 %)) |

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
| corner's own | osc-ss-cold | ss temp=-40 | 1 | 250.3 | 250.2 | build/crossings/osc-ss-cold/spec/values.csv |
| corner's own | osc-ff-hot-low | ff temp=125 vdd=0.665 | 0 | 202.5 | 202.4 | build/crossings/osc-ff-hot-low/spec/values.csv |
| corner's own | osc-ss-rc-low | ss cfac=0.9 rfac=0.85 | 1 | 200.5 | 200.4 | build/crossings/osc-ss-rc-low/spec/values.csv |
| corner's own | osc-ff-rc-high | ff cfac=1.1 rfac=1.15 | 0 | 253.0 | 252.9 | build/crossings/osc-ff-rc-high/spec/values.csv |
