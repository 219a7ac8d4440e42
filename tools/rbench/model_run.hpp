// model_run: the loop model's figures at one corner's parameters, printed as the `model` bench's.
//
// Linear part (rannoch/linear.hpp), per ratio (suffix _n10, _n12, _n14, _n16): bw_mhz, pm_deg,
// fc_mhz, band, vctrl_v, kvco_ghz_per_v, icp_ua, and the loop gain's room against the window of
// the rows bandwidth_low/high and phase_margin (4-16 MHz, >= 50 deg; review R6): gain_lo_x,
// gain_hi_x (the factors of the loop gain Icp Kvco / N at which the window is left; the loop is
// inside when gain_lo_x <= 1 <= gain_hi_x). Over the ratios: bw_min_mhz, bw_max_mhz, pm_min_deg,
// gain_spread_x (largest over smallest loop gain of the four ratios), gain_room_lo_x (the largest
// gain_lo_x), gain_room_hi_x (the smallest gain_hi_x).
//
// Lock (rannoch/lock_runs.hpp) around the controller named "rtl" (the Verilated logic):
// lock_time_us_nN, the worst of 16 starting phases of the divider (a full period of starting
// phase); lock_time_us, the worst ratio; relock_time_us_nA_nB for each of the twelve ratio changes
// and relock_time_us, the worst (each change from a locked loop, whose state is the same whatever
// its own start was: the model has no noise here, so the relock has one starting phase, the one
// that the preset and the check count of the ratio change leave). A run that does not lock within its limit prints no time: its
// row then has no figure (and fails), `lock_unlocked_runs` / `relock_unlocked_runs` count such
// runs, and stderr says what each was doing at its end. Without a linked "rtl" controller the lock
// runs are not made, stderr says so, and their figures are absent. Also printed: the BIAS state's
// analog need (bias_preset_ns = bias.t_settle + bias.t_preset), the longest time any lock run spent
// with vctrl outside the oscillator's table (vco_outside_table_ns), and model_wall_s. The worst lock
// run of each ratio is written to $SIGNOFF_DIR/model_lock_nN.txt (a line a reference cycle).
#pragma once

#include "driver.hpp"
#include "rannoch/controller.hpp"
#include "rannoch/params.hpp"

namespace rannoch::bench {

void run_model(const Context& cx, const model::CornerParams& p, model::ControllerMaker rtl);

}  // namespace rannoch::bench
