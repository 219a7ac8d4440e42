// The loop model's parameters from the block benches' functions (model_blocks.hpp). Each part is
// measured by its block's own function, in this run at this corner; the part's key figures are
// printed (names prefixed p_) so that each parameter traces to its run. A part whose function is
// not in the tree yet (found with __has_include; mk/model.mk rebuilds this object when one of those
// headers appears) makes the whole measurement throw, naming every missing part. No part needs
// another's result (only the corner and the logic's pump codes), so they run at once (driver.hpp,
// run_parallel; at most $RANNOCH_JOBS runs, when unset half the cores, 1 to 3); RANNOCH_JOBS=1 runs them one after
// another in the same order.
#include "model_blocks.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "pump_table.hpp"
#include "rannoch/param_sources.hpp"

#if __has_include("blocks_meas.hpp")
#include "blocks_meas.hpp"
#define RANNOCH_HAVE_BLOCKS_MEAS 1
#endif
#if __has_include("vco_table.hpp")
#include "vco_table.hpp"
#define RANNOCH_HAVE_VCO_TABLE 1
#endif
#if __has_include("pfd_transfer.hpp")
#include "pfd_transfer.hpp"
#define RANNOCH_HAVE_PFD_TRANSFER 1
#endif

namespace rannoch::bench {

using meas::Error;

namespace {
constexpr double kVwinStep = 2e-3;  // V a reference cycle on vwin's ramps: trip points to +-1 mV

[[maybe_unused]] double seconds_since(std::chrono::steady_clock::time_point t0) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}

}  // namespace

model::CornerParams measure_params(const Context& cx) {
    model::CornerParams p;
    p.corner = cx.corner();
    p.vdd = cx.vdd();
    p.temp_c = cx.temp();
    p.f_ref_hz = 300e6;
    char when[32];
    const std::time_t now = std::time(nullptr);
    std::strftime(when, sizeof when, "%Y-%m-%d %H:%M:%S UTC", std::gmtime(&now));
    p.origin = "rbench model, corner " + p.corner + ", " + when + ": block simulations on transistors in this run";

    // filter: the netlist's values at the corner's spreads
    p.filter = model::filter_from_netlist(cx.root() + "/spice/lpf.sp", cx.root() + "/spice/pll.sp", cx.rfac(), cx.cfac(),
                                          cx.cwl(), cx.cwx());
    cx.figure("p_r_kohm", p.filter.r_ohm * 1e-3);
    cx.figure("p_c1_pf", p.filter.c1_f * 1e12);
    cx.figure("p_c2_pf", p.filter.c2_f * 1e12);

    // pump codes: the logic's register reset values
    model::ControllerMaker rtl = model::find_controller("rtl");
    if (!rtl) throw Error("model parameters: the pump codes per ratio are the logic's; no controller 'rtl' is linked");
    {
        std::unique_ptr<model::Controller> c = rtl(p);
        p.icp_code = model::icp_codes_from_logic(*c);
    }

    // The parts run as independent tasks (run_parallel), at most Context::jobs() ngspice runs at
    // once, longest first; each writes its own slot and measures its own time, and every figure is
    // printed after all have ended, in the fixed order below, so that the printout does not depend
    // on which run ended first. A part's p_*_wall_s is the sum of its own tasks' times (its time
    // alone, as in a run of one job), blocks_wall_s (bench_model.cpp) the elapsed time of them all.
    std::string missing;
    std::vector<std::function<void()>> tasks;
#ifdef RANNOCH_HAVE_VCO_TABLE
    model::VcoTable vco;
    double t_sweep = 0;
    tasks.push_back([&] {
        auto t0 = std::chrono::steady_clock::now();
        // the sweep on the bias-settling deck (no outbuf: half the devices, the same f; vco_table.hpp)
        VcoSweepOptions so;
        so.deck = "osc_byp";
        so.tag = "vco_sweep";
        so.levels = kModelVcoLevels;
        vco = measure_vco_table(cx, so);
        if (static_cast<int>(vco.vctrl.size()) < kModelVcoLevels)
            throw Error("model parameters: the oscillator's table holds " + std::to_string(vco.vctrl.size()) +
                        " points a band, " + std::to_string(kModelVcoLevels) + " asked for");
        t_sweep = seconds_since(t0);
    });
#endif
#ifdef RANNOCH_HAVE_PFD_TRANSFER
    PfdMeasurement pfd;
    double t_pfd = 0;
    tasks.push_back([&] {
        // the transfer at the pump code of N = 16 (the on-times are the PFD's; the code sets the load),
        // on the PFD's short grid for the model (pfd_model_grid: near zero, lockwin's points, the
        // pump's plateau and T - 19.5 ps of each sign); its calibration run, then its grid's
        // segments (one after another here: see OneJobInside below)
        auto t0 = std::chrono::steady_clock::now();
        pfd = measure_pfd(cx, p.icp_code[3], PfdGrid::Model);
        t_pfd = seconds_since(t0);
    });
#endif
#ifdef RANNOCH_HAVE_VCO_TABLE
    // the bias step from two operating points (vco_table.hpp); where the ring's operating point
    // with en high has no solution (ff at -40 C: ngspice's gmin and source stepping fail on the
    // static ring), from the short transient's drift instead, and the bench says which
    bool vco_bias_from_op = false;
    VcoBiasDc vco_bias_dc;
    VcoBiasRun vco_bias_run;
    double t_vco_bias = 0;
    tasks.push_back([&] {
        auto t0 = std::chrono::steady_clock::now();
        try {
            vco_bias_dc = measure_vco_bias_dc(cx);
            vco_bias_from_op = true;
        } catch (const Error& e) {
            std::fprintf(stderr, "rbench model: the vco's bias step from operating points failed (%s); "
                                 "taken from the short transient after byp falls\n", e.what());
            vco_bias_run = measure_vco_bias_settling(cx);
        }
        t_vco_bias = seconds_since(t0);
    });
#endif
#ifdef RANNOCH_HAVE_BLOCKS_MEAS
    model::Delays delays;
    model::Bias bias;
    VwinTrips vwin;
    double t_delays = 0, t_bias = 0, t_vwin = 0;
    tasks.push_back([&] {
        auto t0 = std::chrono::steady_clock::now();
        delays = measure_delays(cx);
        t_delays = seconds_since(t0);
    });
    tasks.push_back([&] {
        auto t0 = std::chrono::steady_clock::now();
        vwin = measure_vwin(cx, 0, kVwinStep);
        t_vwin = seconds_since(t0);
    });
#endif
    double t_pump = 0;
    tasks.push_back([&] {
        auto t0 = std::chrono::steady_clock::now();
        p.pump = measure_pump_table(cx, pump_grid(cx.vdd()), std::vector<int>(p.icp_code.begin(), p.icp_code.end()));
        t_pump = seconds_since(t0);
    });
#ifdef RANNOCH_HAVE_BLOCKS_MEAS
    tasks.push_back([&] {
        auto t0 = std::chrono::steady_clock::now();
        bias = measure_bias(cx);
        t_bias = seconds_since(t0);
    });
#endif
#ifndef RANNOCH_HAVE_BLOCKS_MEAS
    missing += " the delays, bias and vwin (tools/rbench/blocks_meas.*);";
#endif
#ifndef RANNOCH_HAVE_PFD_TRANSFER
    missing += " the PFD's transfer and lockwin (tools/rbench/pfd_transfer.*);";
#endif
#ifndef RANNOCH_HAVE_VCO_TABLE
    missing += " the oscillator's table and its bias settling (tools/rbench/vco_table.*);";
#endif
    if (!missing.empty()) throw Error("model parameters: not measured, their functions are not built yet:" + missing);
    const int jobs = Context::jobs();
    std::fprintf(stderr, "rbench %s: %zu block parts, at most %d ngspice runs at once (RANNOCH_JOBS)\n",
                 cx.bench().c_str(), tasks.size(), jobs);
    {
        // measure_pfd runs its grid's segments with run_parallel(Context::jobs()): inside this pool
        // that would add up to jobs - 1 runs to the pool's own. For the pool's time RANNOCH_JOBS is
        // 1 (set before its threads start, restored after they have all ended), so the PFD's
        // segments run one after another in their part's task and the bench never runs more than
        // `jobs` ngspice processes at once.
        OneJobInside inner;
        run_parallel(tasks, jobs);
    }

#ifdef RANNOCH_HAVE_BLOCKS_MEAS
    {
        p.delays = delays;
        p.bias = bias;
        // the thresholds the logic sees: each comparator's trip, the mean of rising and falling
        // vctrl (the model's vwin has no hysteresis; the bias block's outputs are printed too)
        const double vlo_bias = p.bias.vlo_v, vhi_bias = p.bias.vhi_v;
        p.bias.vlo_v = 0.5 * (vwin.lo_up_v + vwin.lo_down_v);
        p.bias.vhi_v = 0.5 * (vwin.hi_up_v + vwin.hi_down_v);
        cx.figure("p_div_delay_ps", p.delays.div_s * 1e12);
        cx.figure("p_refbuf_delay_ps", p.delays.refbuf_s * 1e12);
        cx.figure("p_bias_settle_ns", p.bias.t_settle_s * 1e9);
        cx.figure("p_preset_settle_ns", p.bias.t_preset_s * 1e9);
        cx.figure("p_vmid_v", p.bias.vmid_v);
        cx.figure("p_vlo_bias_v", vlo_bias);
        cx.figure("p_vhi_bias_v", vhi_bias);
        cx.figure("p_vwin_lo_trip_v", p.bias.vlo_v);
        cx.figure("p_vwin_hi_trip_v", p.bias.vhi_v);
        cx.figure("p_blocks_wall_s", t_delays + t_bias + t_vwin);
    }
#endif
    {
        std::string codes;
        for (int c : p.pump.measured_codes) codes += " " + std::to_string(c);
        std::fprintf(stderr, "rbench %s: pump codes measured:%s (the others: the sums of their legs)\n", cx.bench().c_str(),
                     codes.c_str());
        cx.figure("p_pump_leak_na", p.pump.leak_a * 1e9);
        cx.figure("p_pump_wall_s", t_pump);
    }
#ifdef RANNOCH_HAVE_PFD_TRANSFER
    {
        p.pfd = pfd.transfer;
        p.lockwin = lockwin_model(pfd);
        cx.figure("p_pfd_points", static_cast<double>(p.pfd.phi_s.size()));
        cx.figure("p_pfd_reset_pulse_ps", pfd.reset_pulse * 1e12);
        cx.figure("p_lockwin_tau_ps", p.lockwin.tau_s * 1e12);
        cx.figure("p_pfd_wall_s", t_pfd);
    }
#endif
#ifdef RANNOCH_HAVE_VCO_TABLE
    {
        p.vco = vco;
        if (vco_bias_from_op) {
            p.vco_bias = vco_bias_dc.settling;
            cx.figure("p_vco_bias_from_op", 1);
            cx.figure("p_vco_bias_pg_offset_mv", vco_bias_dc.pg_pk_lo * 1e3);
        } else {
            p.vco_bias = vco_bias_run.settling;
            cx.figure("p_vco_bias_from_op", 0);
        }
        cx.figure("p_vco_points", static_cast<double>(p.vco.vctrl.size()));
        cx.figure("p_vco_fmax_ghz", *std::max_element(p.vco.f_hz[0].begin(), p.vco.f_hz[0].end()) * 1e-9);
        cx.figure("p_vco_fmin_ghz", *std::min_element(p.vco.f_hz[15].begin(), p.vco.f_hz[15].end()) * 1e-9);
        cx.figure("p_vco_bias_rel_step_pct", p.vco_bias.rel_step * 100);
        cx.figure("p_vco_bias_tau_us", p.vco_bias.tau_s * 1e6);
        cx.figure("p_vco_wall_s", t_sweep + t_vco_bias);
    }
#endif
    return p;
}

}  // namespace rannoch::bench
