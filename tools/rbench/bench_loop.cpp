// loop: the closed loop at N = 16 (4.8 GHz) in the specification's two-run form ("The check"): the
// whole transistor loop from preset takes 28-35 minutes a corner (runs/loop-ci.txt; it stays outside
// CI as the bench loopfull), so two runs serve in its place.
//
// What starts from what, and what runs beside what (run_parallel, at most Context::jobs() ngspice
// processes at once, $RANNOCH_JOBS, when unset half the cores, 1 to 3):
//
// 0. The oscillator's law f(band, vctrl) at this corner, measured in this run (loop_vco.cpp,
//    benches/loop_vco.sp) and fitted band by band; the filter's R, C1, C2 at the corner from the
//    netlist; the preset: the band whose law reaches 4.8 GHz nearest the middle of the window, at
//    the law's voltage there, and the logic's pump code for N = 16 (its ICP16 reset value). Every
//    later run starts from this preset, so the law comes first (its two middle staircases run side
//    by side).
// Then three independent chains, side by side:
// 1. Settling run (benches/loop_behav.sp): refbuf, pfd, cp, lpf, bias, lockwin and vwin on
//    transistors; only the oscillator and the dividers behavioural (the fitted law, integrated in
//    phase, through a driver with real edges); the logic rannoch_ctrl through d_cosim, started in
//    ACQUIRE with the preset codes (benches/cosim/loop_cosim.v), reading wide, lo and hi. It starts
//    from the preset control voltage with fb lagging the reference by about 100 ps at the PFD, and
//    runs 3 R C1 (R, C1 at the corner; at least 30 cycles) from the first reference edge that the
//    pump acts on; the static error (the mean of its last 10 errors) is printed only once settled
//    (the last 10 within 1 ps of the 10 before). 1.5 R C1 was tried: at tt the error undershoots to
//    -22 ps near 28 cycles and is still -16 ps at 1.5 R C1 (41 cycles), so the lock row would judge
//    the transient; an exponential fit of the tail was tried and dropped (docs/notes/loop-budget.md).
// 2. Ten reference cycles of the whole transistor deck (spice/pll.sp, benches/loop.sp) started in
//    lock from the preset, not from the settling run's end: the preset band at the law's voltage for
//    exactly 4.8 GHz on vctrl and on C1's node (no current in R), the logic's pump code held, and fb
//    placed behind the reference at the PFD by the corner's start (kTenStart: a few ps beyond the
//    PFD's set/kill boundary for fb lagging, so that the correction walks the error down through it
//    within the ten cycles; refbuf's delay taken as kRefbufGuess; the start error is measured and
//    printed, with each cycle's). They show the count (fb edges per reference edge, each edge's own
//    period) and the correction's sign (the slope of the pump's net charge per cycle against the
//    phase error, over cycles 1-9: cycle 0 holds the pump's enable), and give the power. A probe of
//    the same deck first gives fb's edges (the deck starts the feedback counter at count 2, so fb
//    first rises about 1 ns in).
// 3. The model's parts at the preset (loop_model.cpp, measure_model_side): the pump's currents at
//    the preset code by the pump bench's function (pump_table.hpp), the PFD's transfer from a short
//    open-loop run of the settling run's transistor blocks (benches/loop_pfd.sp); with the settling
//    run's own oscillator law and the filter from the netlist. With two jobs they run after
//    whichever of the other two chains ends first; with three, from the start.
// After all three: the model (librannoch_model.a, model::step_response) on the settling run's start:
//    the preset codes held, vctrl and C1's node at the settling run's vctrl before its first pumped
//    reference edge, fb that edge's measured phase error behind; compared with the settling run's
//    phase-error response cycle by cycle (rannoch::meas::step_mismatch_pct, as a share of that first
//    error).
// Every deck here with the PFD or the pump on transistors takes a largest step of at most 10 ps
// (kLoopTmax: the settling run, the model's PFD run; the ten cycles 3 ps).
// `rbench loop-start` (design-time, at the end of this file) runs 0, 1 and 3 from a start of
// $RANNOCH_LOOP_PHI0_PS instead of 100 ps (runs/loop-large-start.txt).
//
// Figures, each naming its run: lock_error_ps (settling run: largest |phase error| at the PFD's
// inputs over the last 10 reference cycles), settle_ns, start_error_ps, static_error_ps (only when
// settled), lock_flag_ns, power_mw (ten-cycle run), ten_* (ten-cycle run), step_mismatch_pct and
// model_* (model against the settling run), and each part's wall time: *_wall_s and sim_wall_s are
// sums of ngspice's wall times (the core-seconds of the runs), bench_wall_s the bench's elapsed time.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "driver.hpp"
#include "loop_parts.hpp"
#include "rannoch/lock_runs.hpp"
#include "rannoch/loop.hpp"
#include "rannoch/meas.hpp"
#include "rannoch/param_sources.hpp"
#include "rannoch/settling.hpp"

namespace {

using rannoch::bench::Context;
using rannoch::bench::RunOptions;
using rannoch::bench::Vars;
using rannoch::bench::num;
using rannoch::meas::Error;
using rannoch::meas::Slope;
using rannoch::meas::Vec;
namespace meas = rannoch::meas;
namespace bench = rannoch::bench;
namespace model = rannoch::model;

constexpr double kFref = 300e6;
constexpr double kTref = 1.0 / kFref;
constexpr double kTedge = 25e-12;     // the reference source's edges (benches/loop_behav.sp, loop.sp)
constexpr int kN = 16;                // N = 2 x (5 + 3)
constexpr double kFout = kN * kFref;  // 4.8 GHz
constexpr double kPhi0 = 100e-12;     // starting phase error at the PFD, fb lagging
constexpr double kSettleRc = 3.0;     // the settling run lasts this many R C1 after the pump starts,
constexpr int kMinSettle = 30;        // and at least this many reference cycles
constexpr int kLast = 10;             // cycles judged at the end
constexpr double kTol = 20e-12;       // the lock row's limit, for the settling time
constexpr int kTenCycles = 10;
// Assumed delays for placing fb at the start (the start error is measured and printed): refbuf's
// delay and fb's driver (bridge's half edge and the 1 kOhm into the PFD's input).
constexpr double kRefbufGuess = 20e-12;
constexpr double kFbDriver = 12e-12;
// The settling run's step control: the largest step (10 ps, as in every deck with the PFD or the
// pump on transistors: loop_parts.hpp, kLoopTmax), and the charge tolerance that lets the
// truncation error of the blocks' small wire capacitances hold the step in their switching
// (docs/notes/loop-settling-steps.md).
constexpr double kSettleTmax = bench::kLoopTmax;
constexpr double kSettleChgtol = 3e-16;
// the ten transistor cycles: the largest step that the whole deck takes at 4.8 GHz; the earliest
// fb edge taken (the ring starts at once from its .ic); the pump's enable, this long before that
// edge (fb is low before it, and the reference has not yet risen); the probe runs until kProbeShort:
// the deck starts the feedback counter at count 2, so fb rises on ck2's third rising edge, about
// 1 ns in (benches/loop.sp); should no fb edge come by then, the probe runs again until one whole
// fb period after the earliest edge and a little more (kProbeStop); the run ends this long after
// the last reference edge (its phase error needs the fb edge next to it)
constexpr double kTenTmax = 3e-12;
constexpr double kProbeEarliest = 0.6e-9;
constexpr double kCpenLead = 0.5e-9;
constexpr double kProbeShort = 1.8e-9;
constexpr double kProbeStop = kProbeEarliest + kTref + 0.15e-9;
constexpr double kTenTail = 0.2e-9;
// The ten cycles start from the preset with fb this far behind the reference at the PFD, a few ps
// beyond the corner's PFD set/kill boundary for fb lagging (fb's edge sets its pulse below it and
// kills the leader's above it), so that their correction walks the error down through the
// boundary within the ten cycles (from +100 ps the settling run's error fell 6-10 ps a cycle at
// tt, runs/loop-tt-phase-error.txt). The boundaries of spice/pfd.sp with its clear (the last
// error, fb lagging, at which both outputs still pulse; runs/pfd-boundary.txt, benches/
// pfd_boundary_dev.sp, nominal devices, and the worst of three mismatch seeds): tt +55.6 (+56.8),
// ss +75.9 (+77.9), ff +41.9 (+44.5) ps; the pfdcp bench's grid kills cleanly from +57.8 / +79.9 /
// +48.0 ps (runs/pfdcp-times.txt). The starts lie beyond both.
struct TenStart {
    const char* corner;
    double phi_s;
};
constexpr TenStart kTenStart[] = {{"tt", 60e-12}, {"ss", 82e-12}, {"ff", 50e-12}};

double ten_start_phi(const std::string& corner) {
    for (const TenStart& t : kTenStart)
        if (corner == t.corner) return t.phi_s;
    throw Error("loop: no start phase error for the ten cycles at corner " + corner +
                " (kTenStart in tools/rbench/bench_loop.cpp holds tt, ss and ff)");
}
// the ten cycles' solver options beyond the deck's own (method, KLU, rshunt)
const char* const kTenOptions = "";

double first_rise(const Vec& t, const Vec& y, double th, const std::string& what) {
    Vec e = meas::edge_times(t, y, Slope::Rising, th, 0.1 * th * 2);
    if (e.empty()) throw Error("loop: " + what + " never rises");
    return e.front();
}

double first_fall(const Vec& t, const Vec& y, double th, const std::string& what) {
    Vec e = meas::edge_times(t, y, Slope::Falling, th, 0.1 * th * 2);
    if (e.empty()) throw Error("loop: " + what + " never falls");
    return e.front();
}

// What a run of the bench does: the loop bench (kPhi0, the ten cycles, the law over the window);
// the large starts of rbench loop-start (another start, no ten cycles, the preset band's law and
// the model's tables widened beyond the window).
struct LoopRunOptions {
    double phi0 = kPhi0;
    bool ten = true;
    double wide_lo = 0, wide_hi = 0;  // the widened span (wide_lo < wide_hi), else none
    double settle_tmax = kSettleTmax;  // the settling run's largest step
};

void loop_run(Context& cx, const LoopRunOptions& ro) {
    const auto t_bench0 = std::chrono::steady_clock::now();
    const double vdd = cx.vdd();
    const double vh = vdd / 2;
    const double win_lo = 0.25, win_hi = vdd - 0.25;  // vwin's thresholds: the law spans them
    const int jobs = Context::jobs();

    // ---- 0. the logic (its pump code for N = 16, and its d_cosim library), the oscillator's law,
    // the filter, the preset
    model::ControllerMaker rtl = model::find_controller("rtl");
    if (!rtl) throw Error("loop: the preset pump code is the logic's; no controller 'rtl' is linked");
    std::array<int, 4> icp_codes{};
    {
        model::CornerParams none;
        std::unique_ptr<model::Controller> c = rtl(none);
        icp_codes = model::icp_codes_from_logic(*c);
    }
    const int icp_code = icp_codes[3];
    const std::string cosim = cx.root() + "/build/cosim/loop_cosim.so";
    if (std::FILE* f = std::fopen(cosim.c_str(), "rb")) std::fclose(f);
    else throw Error("loop: " + cosim + " is missing (make builds it from rtl/ with mk/cosim.mk)");
    bench::VcoLaw law = bench::measure_vco_law(cx, kFout, win_lo, win_hi);
    const bench::Preset pre = bench::choose_preset(law, kFout, win_lo, win_hi);
    const bool wide = ro.wide_lo < ro.wide_hi;
    if (wide) bench::widen_vco_law(cx, law, pre.band, ro.wide_lo, ro.wide_hi, win_lo, win_hi);
    const model::Filter filt =
        model::filter_from_netlist(cx.root() + "/spice/lpf.sp", cx.root() + "/spice/pll.sp", cx.rfac(), cx.cfac(),
                                   cx.cwl(), cx.cwx());
    const double rc1 = filt.r_ohm * filt.c1_f;

    // ---- 1. the settling run's deck: kSettleRc R C1 (R, C1 at the corner) from the pump's first
    // reference edge, at least kMinSettle cycles
    const int n_settle = std::max(kMinSettle, static_cast<int>(std::ceil(kSettleRc * rc1 / kTref)));
    const double t_ref0 = 0.25 * kTref;  // the reference source's first rising edge
    // fb's rising edges at the PFD phi0 after the reference's: the oscillator runs at exactly
    // 4.8 GHz at the preset (its own law), so every held cycle keeps that offset
    const double t_target = t_ref0 + kTedge / 2 + kRefbufGuess + ro.phi0 - kFbDriver;
    double frac = std::fmod(t_target * kFref, 1.0);
    const double init_phase = std::fmod(0.5 - frac + 2.0, 1.0) * 360.0;  // d_osc rises at phase 0.5
    const int n_held_max = 11;  // the wrapper's bring-up holds 10 reference cycles (checked below)
    Vars sv;
    sv["t_ref"] = num(t_ref0);
    sv["fctl"] = bench::fctl_expression(law);
    sv["init_phase"] = num(init_phase);
    sv["vctrl0"] = num(pre.vctrl);
    sv["tstop"] = num(t_ref0 + (n_held_max + n_settle + 0.5) * kTref);
    sv["tmax"] = num(ro.settle_tmax);
    sv["options"] = "chgtol=" + num(kSettleChgtol);
    for (int b = 0; b < 4; ++b) {
        const bool pb = (pre.band >> b) & 1, pi = (icp_code >> b) & 1;
        sv["pband" + std::to_string(b)] = pb ? "loop_one" : "loop_zero";
        sv["picp" + std::to_string(b)] = pi ? "loop_one" : "loop_zero";
        sv["inv_b" + std::to_string(b)] = pb ? "~" : "";
        sv["inv_i" + std::to_string(b)] = pi ? "~" : "";
    }

    // ---- 2. the ten cycles' deck, started in lock from the preset: a probe with the reference and
    // the pump parked gives fb's edges; the run itself is the same deck until the reference's first
    // edge, placed ten_phi before an fb edge at the PFD
    Vars tv;
    for (int b = 0; b < 4; ++b) {
        tv["band" + std::to_string(b)] = (pre.band >> b) & 1 ? "{vdd}" : "0";
        tv["icp" + std::to_string(b)] = (icp_code >> b) & 1 ? "{vdd}" : "0";
    }
    tv["vctrl0"] = num(pre.vctrl);
    tv["vnc10"] = num(pre.vctrl);
    tv["tmax"] = num(kTenTmax);
    tv["options"] = kTenOptions;
    tv["vdd_ic"] = num(vdd);

    // ---- the three chains side by side (the longest first: with two jobs, the model's parts follow
    // the settling run on its thread)
    bench::RunResult srun, prun, trun;
    double t_fbk = 0, f_probe = 0, probe_seconds = 0;
    bench::ModelSide ms;
    const double ten_phi = ro.ten ? ten_start_phi(cx.corner()) : 0;
    std::vector<std::function<void()>> tasks;
    if (ro.ten) tasks.push_back([&]() {
        Vars pv = tv;
        pv["t_ref"] = "1e-6";
        pv["t_cpen"] = "1e-6";
        double stop = kProbeShort;
        pv["tstop"] = num(stop);
        prun = cx.run("loop", pv, "ten_probe");
        probe_seconds = prun.seconds;
        Vec fbk = meas::window(meas::edge_times(prun.data.plot("transient").scale(), prun.data.plot("transient").real("v(fb)"),
                                                Slope::Rising, vh, 0.1 * vdd),
                               kProbeEarliest, stop);
        if (fbk.empty()) {
            std::fprintf(stderr, "rbench loop: ten_probe: fb did not rise between %.3g and %.3g ns; the probe runs again "
                                 "until %.3g ns\n", kProbeEarliest * 1e9, stop * 1e9, kProbeStop * 1e9);
            stop = kProbeStop;
            pv["tstop"] = num(stop);
            prun = cx.run("loop", pv, "ten_probe_long");
            probe_seconds += prun.seconds;
            fbk = meas::window(meas::edge_times(prun.data.plot("transient").scale(), prun.data.plot("transient").real("v(fb)"),
                                                Slope::Rising, vh, 0.1 * vdd),
                               kProbeEarliest, stop);
        }
        if (fbk.empty())
            throw Error("loop: fb did not rise between " + num(kProbeEarliest * 1e9) + " and " + num(stop * 1e9) +
                        " ns of the ten-cycle run's probe");
        t_fbk = fbk.front();
        // the whole deck's oscillator at the preset, against the law that gave it
        const auto& pt = prun.data.plot("transient");
        const Vec ckp = meas::window(meas::edge_times(pt.scale(), pt.real("v(xpll.ckp)"), Slope::Rising, vh, 0.1 * vdd),
                                     kProbeEarliest, stop);
        if (ckp.size() < 3) throw Error("loop: the oscillator ran fewer than two cycles in the ten-cycle run's probe");
        f_probe = 1.0 / meas::periods(ckp).mean;
        const double t_src = t_fbk - ten_phi - kRefbufGuess - kTedge / 2;
        Vars rv = tv;
        rv["t_ref"] = num(t_src);
        rv["t_cpen"] = num(t_fbk - kCpenLead);
        rv["tstop"] = num(t_src + kTenCycles * kTref + kTenTail);
        trun = cx.run("loop", rv, "ten");
    });
    tasks.push_back([&]() { srun = cx.run("loop_behav", sv, "settle"); });
    // the model's parameters for the comparison (3.): the parts not given by the law and the netlist
    tasks.push_back([&]() {
        ms = wide ? bench::measure_model_side(cx, law, pre, icp_codes, filt, kSettleTmax, law.v_lo[pre.band], law.v_hi[pre.band])
                  : bench::measure_model_side(cx, law, pre, icp_codes, filt, kSettleTmax);
    });
    bench::run_parallel(tasks, jobs);

    // ---- 1. the settling run's figures
    const auto& st = srun.data.plot("transient");
    const Vec& t = st.scale();
    const Vec ref_all = meas::edge_times(t, st.real("v(ref)"), Slope::Rising, vh, 0.1 * vdd);
    const Vec fb_all = meas::edge_times(t, st.real("v(fb)"), Slope::Rising, vh, 0.1 * vdd);
    const Vec src_all = meas::edge_times(t, st.real("v(refsrc)"), Slope::Rising, vh, 0.1 * vdd);
    if (ref_all.empty() || src_all.empty()) throw Error("loop: no reference edge in the settling run");
    const double refbuf_delay = ref_all.front() - src_all.front();
    const double t_handover = first_fall(t, st.real("v(held)"), vh, "the wrapper's hold (held)");
    const double t_cpen = first_rise(t, st.real("v(cp_en)"), vh, "cp_en");
    const Vec ref = meas::window(ref_all, t_cpen, t.back());
    if (ref.size() < static_cast<std::size_t>(n_settle))
        throw Error("loop: the settling run holds " + std::to_string(ref.size()) + " reference edges after the pump's enable, " +
                    std::to_string(n_settle) + " asked for");
    const Vec pe = meas::phase_errors(ref, fb_all);
    const std::size_t n = pe.size();
    const double lock_err = meas::max_abs_last(pe, kLast);
    const std::size_t k_settle = meas::settle_index(pe, kTol);
    const meas::StaticError se = meas::static_error(pe, kLast);
    const bool settled = k_settle + kLast <= n && std::fabs(se.drift) <= 1e-12;
    // the logic's pins through the run
    auto level_at_end = [&](const char* name) { return st.real(name).back() > vh; };
    int band_end = 0, icp_end = 0;
    for (int b = 0; b < 4; ++b) {
        band_end |= level_at_end(("v(band" + std::to_string(b) + ")").c_str()) << b;
        icp_end |= level_at_end(("v(icp" + std::to_string(b) + ")").c_str()) << b;
    }
    if (!law.have[band_end])
        throw Error("loop: the logic ended the settling run in band " + std::to_string(band_end) + ", which has no measured law");
    const Vec& vctrl = st.real("v(vctrl)");
    double vmin = 1e9, vmax = -1e9;
    for (std::size_t k = 0; k < t.size(); ++k)
        if (t[k] >= t_cpen) {
            vmin = std::min(vmin, vctrl[k]);
            vmax = std::max(vmax, vctrl[k]);
        }
    cx.figure("vctrl_min_v", vmin);
    cx.figure("vctrl_max_v", vmax);
    if (vmin < law.v_lo[band_end] || vmax > law.v_hi[band_end])
        throw Error("loop: vctrl left the measured span of the law (" + num(vmin) + " .. " + num(vmax) + " V against " +
                    num(law.v_lo[band_end]) + " .. " + num(law.v_hi[band_end]) + " V)");
    // cycles with wide, lo, hi high at the reference edge (the logic reads them there)
    auto count_high = [&](const char* name) {
        const Vec& y = st.real(name);
        int c = 0;
        for (double tr : ref) c += meas::value_at(t, y, tr) > vh;
        return c;
    };
    const int n_wide = count_high("v(wide)"), n_lo = count_high("v(lo)"), n_hi = count_high("v(hi)");
    // reference edges at which the band pins do not carry the preset band (the model holds it)
    int n_band_moved = 0;
    for (double tr : ref) {
        int b = 0;
        for (int i = 0; i < 4; ++i) b |= (meas::value_at(t, st.real("v(band" + std::to_string(i) + ")"), tr) > vh) << i;
        n_band_moved += b != pre.band;
    }
    Vec lock_rise = meas::edge_times(t, st.real("v(lock)"), Slope::Rising, vh, 0.1 * vdd);
    // the settling run's end state (printed beside the preset that the ten cycles start from):
    // vctrl just before the last reference edge
    const double t_state = ref.back() - 0.3 * kTref;
    const double vctrl_end = meas::value_at(t, vctrl, t_state);
    const double vctrl_start = meas::value_at(t, vctrl, ref.front() - 0.3 * kTref);

    cx.figure("lock_error_ps", lock_err * 1e12);
    std::printf("loop: lock_error_ps, settle_ns, start_error_ps, static_error_ps, lock_flag_ns from the settling run "
                "(transistors but the oscillator and dividers; the logic through d_cosim)\n");
    std::printf("loop: settling run: the logic drives band, icp, preset, cp_en and aen and reads ref, fb, wide, lo "
                "and hi; byp, oe, trim, chop and dclk reach no block here (the oscillator is behavioural, outbuf "
                "and dutydet are not in the run), dec is held low, the trim code is fixed at 32 (TRIM register), "
                "ratio 3; BIAS_CYCLES is 2 (the bias block starts settled)\n");
    cx.figure("settle_ns", (k_settle < n ? ref[k_settle] - ref[0] : ref.back() - ref[0]) * 1e9);
    cx.figure("settled", settled ? 1 : 0);
    cx.figure("start_error_ps", pe[0] * 1e12);
    if (settled) cx.figure("static_error_ps", se.mean * 1e12);
    cx.figure("static_drift_ps", se.drift * 1e12);
    if (!lock_rise.empty()) cx.figure("lock_flag_ns", (lock_rise.front() - ref[0]) * 1e9);
    else std::printf("loop: the lock flag did not rise in the settling run\n");
    cx.figure("settle_cycles", static_cast<double>(n));
    cx.figure("held_cycles", static_cast<double>(meas::window(ref_all, 0, t_handover).size()));
    cx.figure("wide_cycles", n_wide);
    cx.figure("lo_cycles", n_lo);
    cx.figure("hi_cycles", n_hi);
    cx.figure("band", pre.band);
    cx.figure("band_end", band_end);
    cx.figure("band_moved_cycles", n_band_moved);
    cx.figure("icp_code", icp_code);
    cx.figure("icp_end", icp_end);
    cx.figure("vctrl_preset_v", pre.vctrl);
    cx.figure("vctrl_end_v", vctrl_end);
    cx.figure("kvco_ghz_per_v", (law.fit[pre.band](pre.vctrl + 0.005) - law.fit[pre.band](pre.vctrl - 0.005)) / 0.01 * 1e-9);
    cx.figure("law_residual_mhz", law.worst_residual_hz * 1e-6);
    cx.figure("r_c1_ns", rc1 * 1e9);
    cx.figure("refbuf_delay_ps", refbuf_delay * 1e12);

    // ---- 2. the ten cycles' figures (the loop bench only)
    if (ro.ten) {
        const double f_law = law.fit[pre.band](pre.vctrl);
        const auto& tt = trun.data.plot("transient");
        const Vec& t2 = tt.scale();
        const double t2_cpen = first_rise(t2, tt.real("v(cp_en)"), vh, "cp_en in the ten-cycle run");
        const Vec ref2 = meas::window(meas::edge_times(t2, tt.real("v(ref)"), Slope::Rising, vh, 0.1 * vdd), t2_cpen, t2.back());
        const Vec fb2 = meas::edge_times(t2, tt.real("v(fb)"), Slope::Rising, vh, 0.1 * vdd);
        if (ref2.size() < static_cast<std::size_t>(kTenCycles + 1))
            throw Error("loop: the ten-cycle run holds " + std::to_string(ref2.size()) + " reference edges after the pump's enable");
        const Vec ref10(ref2.begin(), ref2.begin() + kTenCycles + 1);
        const Vec pe2 = meas::phase_errors(ref10, fb2);
        // fb edges per reference edge: each reference edge's own interval, from half way after the
        // previous edge to half way before the next (the ends half a period out)
        Vec bounds{ref10.front() - 0.5 * (ref10[1] - ref10[0])};
        for (std::size_t k = 1; k < ref10.size(); ++k) bounds.push_back(0.5 * (ref10[k - 1] + ref10[k]));
        bounds.push_back(ref10.back() + 0.5 * (ref10.back() - ref10[ref10.size() - 2]));
        const std::vector<int> counts = meas::edges_per_interval(bounds, fb2);
        const int cmin = *std::min_element(counts.begin(), counts.end());
        const int cmax = *std::max_element(counts.begin(), counts.end());
        // the pump's net charge in each cycle, from the filter's two nodes between quiet points (0.3 T
        // before each reference edge): C1 dv(nc1) + C2 dv(vctrl), against that cycle's phase error.
        // The reference's first edge comes about 1 ns into the run (fb's first edge, benches/loop.sp),
        // so cycle 0's window starts at the later of that point and 0.1 ns before the pump's enable (the
        // pump is off before it; at ff 0.3 T before the first edge fell before the run's start)
        Vec q, phi;
        const Vec& v2 = tt.real("v(vctrl)");
        const Vec& n2 = tt.real("v(xpll.xlpf.nc1)");
        for (int k = 0; k < kTenCycles; ++k) {
            const double ta = std::max(ref10[k] - 0.3 * kTref, t2_cpen - 0.1e-9), tb = ref10[k + 1] - 0.3 * kTref;
            q.push_back(filt.c1_f * (meas::value_at(t2, n2, tb) - meas::value_at(t2, n2, ta)) +
                        filt.c2_f * (meas::value_at(t2, v2, tb) - meas::value_at(t2, v2, ta)));
            phi.push_back(pe2[k]);
        }
        // dQ/dphi over cycles 1..9, positive for the right sign: cycle 0's window holds the pump's
        // enable (kCpenLead before fb's first edge), whose own charge is not a correction; at ff that
        // cycle's charge alone turned the slope over all ten negative while every cycle's charge had
        // its error's sign (docs/notes/loop-ten-enable-cycle.md)
        const Vec phi_c(phi.begin() + 1, phi.end()), q_c(q.begin() + 1, q.end());
        const double slope = meas::ls_slope(phi_c, q_c);
        const double power = meas::mean_power(t2, vdd, tt.real("i(vdd)"), ref10.front(), ref10.back());
        std::printf("loop: power_mw and ten_* from ten reference cycles of the whole transistor deck (spice/pll.sp)\n");
        cx.figure("power_mw", power * 1e3);
        cx.figure("ten_probe_fvco_ghz", f_probe * 1e-9);
        cx.figure("law_error_pct", (f_probe / f_law - 1) * 100);
        cx.figure("ten_fb_per_ref_min", cmin);
        cx.figure("ten_fb_per_ref_max", cmax);
        cx.figure("ten_phase_target_ps", ten_phi * 1e12);
        cx.figure("ten_start_error_ps", pe2.front() * 1e12);
        cx.figure("ten_end_error_ps", pe2.back() * 1e12);
        cx.figure("ten_worst_error_ps", meas::worst(pe2) * 1e12);
        cx.figure("ten_charge_slope_ua", slope * 1e6);
        cx.figure("ten_correction_sign_ok", slope > 0 ? 1 : 0);
        cx.figure("ten_fout_ghz", kN / meas::periods(meas::window(fb2, ref10.front() - 0.5 * kTref, ref10.back() + 0.5 * kTref)).mean * 1e-9);
        for (int k = 0; k <= kTenCycles; ++k) {
            std::printf("loop: ten, reference edge %d: phase error %.3f ps, fb edges %d", k, pe2[k] * 1e12, counts[k]);
            if (k < kTenCycles) std::printf(", pump charge to the next %.4f fC", q[k] * 1e15);
            std::printf("\n");
        }
    }

    // ---- 3. the model on the same start: the preset codes held, vctrl and C1's node at the
    // settling run's vctrl before its first pumped reference edge, fb that edge's phase error behind
    model::StepStart ss;
    ss.band = pre.band;
    ss.icp_code = icp_code;
    ss.div_sel = 3;
    ss.vctrl_v = vctrl_start;
    ss.phi0_s = pe[0];
    const std::vector<model::CycleRecord> mrec = model::step_response(ms.params, ss, static_cast<int>(n));
    Vec tm, pm, tx;
    for (const model::CycleRecord& r : mrec) {
        tm.push_back(r.t - mrec.front().t);
        pm.push_back(r.phase_error_s);
    }
    for (std::size_t k = 0; k < n; ++k) tx.push_back(ref[k] - ref[0]);
    const double mismatch = meas::step_mismatch_pct(tx, pe, tm, pm, pe[0]);
    std::size_t k_gap = 0;
    for (std::size_t k = 0; k < n; ++k)
        if (std::fabs(pe[k] - pm[k]) > std::fabs(pe[k_gap] - pm[k_gap])) k_gap = k;
    std::printf("loop: step_mismatch_pct and model_* from the loop model (librannoch_model.a) on the settling run's "
                "start, against the settling run; its parameters: %s\n", ms.params.origin.c_str());
    cx.figure("step_mismatch_pct", mismatch);
    cx.figure("model_start_error_ps", pm.front() * 1e12);
    cx.figure("model_lock_error_ps", meas::max_abs_last(pm, kLast) * 1e12);
    cx.figure("model_static_error_ps", meas::static_error(pm, kLast).mean * 1e12);
    cx.figure("model_gap_cycle", static_cast<double>(k_gap));
    cx.figure("model_gap_ps", (pe[k_gap] - pm[k_gap]) * 1e12);
    cx.figure("model_pump_up_ua", ms.i_up * 1e6);
    cx.figure("model_pump_dn_ua", ms.i_dn * 1e6);
    cx.figure("model_refbuf_delay_ps", ms.pfd.refbuf_s * 1e12);
    cx.figure("model_pfd_points", static_cast<double>(ms.params.pfd.phi_s.size()));
    cx.figure("model_parts_wall_s", ms.pump_seconds + ms.pfd.seconds);
    cx.figure("vco_wall_s", law.seconds);
    cx.figure("vco_elapsed_s", law.elapsed);
    cx.figure("settle_wall_s", srun.seconds);
    if (ro.ten) cx.figure("ten_wall_s", probe_seconds + trun.seconds);
    cx.figure("sim_wall_s", law.seconds + ms.pump_seconds + ms.pfd.seconds + srun.seconds + probe_seconds + trun.seconds);
    cx.figure("bench_jobs", jobs);
    cx.figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - t_bench0).count());

    // the phase error of every reference cycle of the settling run, for the lock-transient plot
    std::FILE* f = std::fopen((cx.dir() + "/loop_phase_error.txt").c_str(), "w");
    if (!f) throw Error("loop: cannot write loop_phase_error.txt");
    std::fprintf(f, "# settling run of the loop bench (two-run form), corner %s, and the loop model on its start:\n"
                    "# t_ns phase_error_ps (settling run, fb lagging positive) vctrl_v (settling run) model_t_ns "
                    "model_phase_error_ps\n",
                 cx.corner().c_str());
    for (std::size_t k = 0; k < n; ++k)
        std::fprintf(f, "%.4f %.3f %.5f %.4f %.3f\n", (ref[k] - ref[0]) * 1e9, pe[k] * 1e12, meas::value_at(t, vctrl, ref[k]),
                     tm[k] * 1e9, pm[k] * 1e12);
    std::fclose(f);
}

void bench_loop(Context& cx) { loop_run(cx, LoopRunOptions{}); }

// loop-start: the settling run and the model on the same start, from a start phase error of
// $RANNOCH_LOOP_PHI0_PS (ps at the PFD, fb lagging positive; required, inside +-1650 ps), compared
// as the loop bench compares its 100 ps start (step_mismatch_pct), with the law, the preset and the
// model's parts as the loop bench measures them, but the preset band's law widened to 0.1 V beyond
// the window each side (widen_vco_law: at ss from +1.6 ns vctrl rose 35 mV above the window, where
// the loop bench's law has no point) and the model's oscillator and pump tables over that span;
// no ten cycles. Design-time, not a sign-off bench:
//   RANNOCH_JOBS=1 RANNOCH_LOOP_PHI0_PS=1600 build/bin/rbench dev bench:loop-start CORNER RUNDIR
//     refbuf pfd cp lpf vco div2 fbdiv bias outbuf dutydet lockwin vwin   (one line)
// (runs/loop-large-start.txt). The settling run's vctrl must stay inside the law's measured span,
// as in the loop bench.
void bench_loop_start(Context& cx) {
    const double phi_ps = Context::env_number("RANNOCH_LOOP_PHI0_PS");
    if (!(std::fabs(phi_ps) <= 1650) || phi_ps == 0)
        throw Error("loop-start: RANNOCH_LOOP_PHI0_PS = " + num(phi_ps) + " ps: a non-zero start inside +-1650 ps");
    LoopRunOptions o;
    o.phi0 = phi_ps * 1e-12;
    o.ten = false;
    o.wide_lo = 0.25 - 0.1;  // the window (vwin's thresholds, as in loop_run) and 0.1 V beyond
    o.wide_hi = cx.vdd() - 0.25 + 0.1;
    // the settling run's largest step: 10 ps (kSettleTmax) unless $RANNOCH_LOOP_TMAX_PS names a
    // smaller one (a solver stop's design-time check, docs/notes/loop-settling-steps.md)
    const std::string tmax_ps = Context::env_or("RANNOCH_LOOP_TMAX_PS", "");
    if (!tmax_ps.empty()) {
        const double v = Context::env_number("RANNOCH_LOOP_TMAX_PS");
        if (!(v > 0 && v <= kSettleTmax * 1e12))
            throw Error("loop-start: RANNOCH_LOOP_TMAX_PS = " + tmax_ps + ": a largest step above 0 and at most " +
                        num(kSettleTmax * 1e12) + " ps");
        o.settle_tmax = v * 1e-12;
    }
    std::printf("loop-start: the settling run's largest step %.3g ps\n", o.settle_tmax * 1e12);
    std::printf("loop-start: the settling run and the model from a start of %.1f ps (RANNOCH_LOOP_PHI0_PS)\n", phi_ps);
    loop_run(cx, o);
}

}  // namespace

RBENCH_REGISTER("loop", "closed loop at N = 16, two-run form: settling run and ten transistor cycles", bench_loop);
RBENCH_REGISTER("loop-start", "design-time: the loop bench's settling run and model from a start of $RANNOCH_LOOP_PHI0_PS ps",
                bench_loop_start);
