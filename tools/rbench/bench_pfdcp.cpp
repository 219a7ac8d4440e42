// pfdcp: the PFD and the pump as in the top level (benches/pfdcp.sp, run by pfd_transfer.cpp):
// net pump charge per reference cycle against the phase error at the PFD's pins (fb lagging
// positive), one phase error a cycle, at the environment's corner, at the pump code that the
// logic holds for N = 16 after reset. The grid runs as three transients side by side, each from the
// same start (pfd_transfer.hpp: pfdcp_grid), at most $RANNOCH_JOBS ngspice processes at once.
//
// Figures (transistors, this corner):
//   sign_range_ps         largest |phi| up to which every tested error of either sign gives charge
//                         of its sign (spec pfd_range); sign_tested, sign_wrong, sign_first_wrong_ps
//   grid_step_max_ps      the sign grid's largest step from 10 ps to T - 20 ps, either sign;
//   grid_step_end_ps      over the last 100 ps; grid_step_half_ps over T/2 +- 10 ps
//   dead_zone_ps          widest span within +-10 ps where the charge's slope stays below a tenth of
//                         the pump current (spec pfd_dead_zone); dz_grid_step_ps, dz_points,
//                         dz_min_slope (least step slope / pump current)
//   i_up_ua, i_dn_ua      the charge's slope over 300..1300 ps of each sign; i_plateau_up_ua,
//                         i_plateau_dn_ua the pump's current inside the +-1000 ps pulses, the larger
//                         of which the dead zone is judged against
//   offset_fc, offset_ps  the net charge at the zero-error cycle, and over that current
//   reset_pulse_ps        both outputs high at the cycle nearest zero error; reset_pulse_max_ps over
//                         the dead-zone grid; up_zero_ps, dn_zero_ps; pump_turn_on_ps (up or dn
//                         crossing vdd/2 to the pump current's first 90 % of its plateau, the
//                         worse); pump_charge_delay_ps (the charge that the pump falls short of its
//                         plateau after the gate rises, over that current; the worse)
//   transfer_err_max_ps   largest |(up - dn) - phi| (high times) over the judged cycles with 10 ps <=
//                         |phi| <= T - 20 ps (outside the dead zone), transfer_err_phi_ps where, and
//                         transfer_err_points; transfer_err_near_ps, transfer_err_near_phi_ps the same
//                         over 10..300 ps (the set/kill boundary's region); transfer_err_skipped
//                         cycles left out (right after one within 100 ps of T, whose pulse ends in
//                         their window)
//   lag_pulse_max_ps      widest pulse of the lagging output in cycles whose leading output was
//                         already high at the lagging edge (R1); outside_cycles; both_pulse_phi_max_ps
//   lockwin_errors        judged lockwin samples that disagree (set for |phi| >= 150 ps, clear when
//                         every error seen is <= 50 ps); lockwin_checked; lockwin_set_pos150,
//                         lockwin_set_neg150, lockwin_clear_pos50, lockwin_clear_neg50,
//                         lockwin_clear_dead_zone (1 = as it must be); lockwin_tau_pos_ps (the
//                         threshold for fb lagging, between neighbours of 50, 75, 100, 125, 150 ps);
//                         lockwin_tau_neg_ps (fb leading, between 50 and 150 ps only)
//   vctrl_min_v, vctrl_max_v, pin_offset_ps, pfd_latency_ps, refbuf_delay_ps, pilot_step_ps
//   (dead-zone cycles), pilot_step_coarse_ps (the rest), solver_retries (runs made again at the
//   fine step after ngspice stalled at the coarse one), cycles (judged and warm-up, every
//   segment), segments, timepoints (every segment), wall_cal_s, wall_run_s (the segments side by
//   side, start to the last one's end), wall_seg1_s.. (each segment's ngspice run)
// The rows pfd_range and pfd_dead_zone judge sign_range_ps and dead_zone_ps; no row judges the
// lagging pulse, the reset pulse or lockwin, whose figures are printed. The bench fails only when
// a run or a measurement fails.
#include <cmath>
#include <cstdio>

#include <memory>

#include "driver.hpp"
#include "pfd_transfer.hpp"
#include "rannoch/controller.hpp"
#include "rannoch/param_sources.hpp"

namespace {

using rannoch::bench::Context;

// The pump code for N = 16 as the logic holds it after reset (ICP_RESET), as in the loop.
int logic_icp_code() {
    rannoch::model::ControllerMaker rtl = rannoch::model::find_controller("rtl");
    if (!rtl) throw rannoch::meas::Error("pfdcp: the pump code is the logic's; no controller 'rtl' is linked");
    rannoch::model::CornerParams none;
    std::unique_ptr<rannoch::model::Controller> c = rtl(none);
    return rannoch::model::icp_codes_from_logic(*c)[3];
}

void bench_pfdcp(Context& cx) {
    using namespace rannoch::bench;
    const PfdMeasurement m = measure_pfd(cx, logic_icp_code());
    const double ps = 1e12;
    cx.figure("sign_range_ps", m.sign.range * ps);
    cx.figure("sign_tested", double(m.sign.tested));
    cx.figure("sign_wrong", double(m.sign.wrong));
    if (m.sign.wrong) cx.figure("sign_first_wrong_ps", m.sign.first_wrong * ps);
    cx.figure("grid_step_max_ps", m.grid_step_max * ps);
    cx.figure("grid_step_end_ps", m.grid_step_end * ps);
    cx.figure("grid_step_half_ps", m.grid_step_half * ps);
    if (m.dead_zone_measured) {
        cx.figure("dead_zone_ps", m.dead_zone.width * ps);
        cx.figure("dz_grid_step_ps", m.dead_zone.grid_step * ps);
        cx.figure("dz_points", double(m.dead_zone.points));
        cx.figure("dz_min_slope", m.dead_zone.min_slope);
        cx.figure("offset_ps", m.offset_q / m.i_pump * ps);
    } else {
        std::fprintf(stderr, "pfdcp: no pump plateau of the right sign at +-1000 ps: dead zone not measured\n");
    }
    cx.figure("i_up_ua", m.i_up * 1e6);
    cx.figure("i_dn_ua", m.i_dn * 1e6);
    cx.figure("i_plateau_up_ua", m.i_plateau_up * 1e6);
    cx.figure("i_plateau_dn_ua", m.i_plateau_dn * 1e6);
    cx.figure("offset_fc", m.offset_q * 1e15);
    cx.figure("reset_pulse_ps", m.reset_pulse * ps);
    cx.figure("reset_pulse_max_ps", m.reset_pulse_max * ps);
    cx.figure("up_zero_ps", m.up_zero * ps);
    cx.figure("dn_zero_ps", m.dn_zero * ps);
    if (std::isfinite(m.pump_turn_on)) {
        cx.figure("pump_turn_on_ps", m.pump_turn_on * ps);
        cx.figure("pump_charge_delay_ps", m.pump_charge_delay * ps);
    }
    cx.figure("transfer_err_max_ps", m.transfer_err.max * ps);
    cx.figure("transfer_err_phi_ps", m.transfer_err.phi * ps);
    cx.figure("transfer_err_points", double(m.transfer_err.points));
    cx.figure("transfer_err_skipped", double(m.transfer_err_skipped));
    cx.figure("transfer_err_near_ps", m.transfer_err_near.max * ps);
    cx.figure("transfer_err_near_phi_ps", m.transfer_err_near.phi * ps);
    cx.figure("lag_pulse_max_ps", m.lag_pulse_max * ps);
    cx.figure("outside_cycles", double(m.outside_cycles));
    cx.figure("both_pulse_phi_max_ps", m.both_pulse_phi_max * ps);
    cx.figure("lockwin_errors", double(m.lockwin_errors));
    cx.figure("lockwin_checked", double(m.lockwin_checked));
    // 1 as R4 requires, 0 not; a flag that the run leaves undetermined is not printed
    auto lw = [&](const char* name, int v) {
        if (v >= 0) cx.figure(name, v);
        else std::fprintf(stderr, "pfdcp: %s not determined (no pulse of its own, or a shared sample)\n", name);
    };
    lw("lockwin_set_pos150", m.lw_set_pos150);
    lw("lockwin_set_neg150", m.lw_set_neg150);
    lw("lockwin_clear_pos50", m.lw_clear_pos50);
    lw("lockwin_clear_neg50", m.lw_clear_neg50);
    lw("lockwin_clear_dead_zone", m.lw_clear_dead_zone);
    if (std::isfinite(m.lw_tau_pos)) cx.figure("lockwin_tau_pos_ps", m.lw_tau_pos * ps);
    if (std::isfinite(m.lw_tau_neg)) cx.figure("lockwin_tau_neg_ps", m.lw_tau_neg * ps);
    cx.figure("vctrl_min_v", m.run.vctrl_min);
    cx.figure("vctrl_max_v", m.run.vctrl_max);
    cx.figure("pin_offset_ps", m.run.pin_offset * ps);
    cx.figure("pfd_latency_ps", m.run.latency * ps);
    cx.figure("refbuf_delay_ps", m.run.ref_delay * ps);
    cx.figure("pilot_step_ps", m.run.step * ps);
    cx.figure("pilot_step_coarse_ps", m.run.step_coarse * ps);
    cx.figure("solver_retries", double(m.run.retries));
    cx.figure("pilot_window_scale", m.run.window_scale);
    cx.figure("cycles", double(m.run.cycles.size()));
    cx.figure("segments", double(m.run.segments));
    cx.figure("timepoints", double(m.run.timepoints));
    cx.figure("wall_cal_s", m.run.seconds_cal);
    cx.figure("wall_run_s", m.run.seconds_run);
    for (std::size_t s = 0; s < m.run.seconds_segment.size(); ++s)
        cx.figure("wall_seg" + std::to_string(s + 1) + "_s", m.run.seconds_segment[s]);
    // every cycle, for the record (stderr: not figures)
    for (std::size_t k = 0; k < m.run.cycles.size(); ++k) {
        const auto& c = m.run.cycles[k];
        std::fprintf(stderr,
                     "pfdcp cycle %3zu seg %zu phi %10.3f ps q %9.4f fC up %8.2f dn %8.2f both %6.2f lag %6.2f lead@lag %.2f\n",
                     k, m.run.segment[k] + 1, c.phi * ps, c.q * 1e15, c.t_up * ps, c.t_dn * ps, c.t_both * ps,
                     c.lag_pulse * ps, c.lead_at_lag);
    }
}

// The model's short grid alone (measure_pfd with PfdGrid::Model), as the model bench runs it: a
// design-time check of its figures and its time (`rbench dev bench:pfdcp_model CORNER RUNDIR
// refbuf pfd cp lpf bias lockwin`); no row names it.
void bench_pfdcp_model(Context& cx) {
    using namespace rannoch::bench;
    const PfdMeasurement m = measure_pfd(cx, logic_icp_code(), PfdGrid::Model);
    const rannoch::model::Lockwin lw = lockwin_model(m);
    const double ps = 1e12;
    cx.figure("points", double(m.transfer.phi_s.size()));
    cx.figure("reset_pulse_ps", m.reset_pulse * ps);
    cx.figure("up_zero_ps", m.up_zero * ps);
    cx.figure("dn_zero_ps", m.dn_zero * ps);
    cx.figure("lockwin_tau_ps", lw.tau_s * ps);
    cx.figure("i_plateau_up_ua", m.i_plateau_up * 1e6);
    cx.figure("i_plateau_dn_ua", m.i_plateau_dn * 1e6);
    cx.figure("transfer_err_max_ps", m.transfer_err.max * ps);
    cx.figure("transfer_err_phi_ps", m.transfer_err.phi * ps);
    cx.figure("lag_pulse_max_ps", m.lag_pulse_max * ps);
    cx.figure("solver_retries", double(m.run.retries));
    cx.figure("wall_cal_s", m.run.seconds_cal);
    cx.figure("wall_run_s", m.run.seconds_run);
    for (std::size_t s = 0; s < m.run.seconds_segment.size(); ++s)
        cx.figure("wall_seg" + std::to_string(s + 1) + "_s", m.run.seconds_segment[s]);
    for (std::size_t k = 0; k < m.transfer.phi_s.size(); ++k)
        std::fprintf(stderr, "pfdcp_model phi %10.3f ps up %8.2f ps dn %8.2f ps\n", m.transfer.phi_s[k] * ps,
                     m.transfer.t_up_s[k] * ps, m.transfer.t_dn_s[k] * ps);
}

}  // namespace

RBENCH_REGISTER("pfdcp_model", "the PFD's transfer on the loop model's short grid (design time; benches/pfdcp.sp)",
                bench_pfdcp_model);
RBENCH_REGISTER("pfdcp", "PFD and pump: sign range, dead zone, reset and lagging pulses, lockwin (benches/pfdcp.sp)",
                bench_pfdcp);
