// model-long: the long run of `make long` (mk/model.mk): the loop model around the Verilated logic
// ("rtl") at one corner's parameters ($RANNOCH_LONG_PARAMS, a tests/cases/params-CORNER.txt that
// the model bench wrote), locked from cold at N = 16, then 10^6 reference cycles with seeded noise.
// Pass: after lock, the lock flag never drops and |phase error| <= 20 ps at every cycle. The record
// goes to $RANNOCH_LONG_OUT (runs/long-CORNER.txt): the result, the worst error and its cycle, the
// noise levels used, the run's label ($RANNOCH_LONG_RUN: make long gives the date and the commit
// built) and the wall time; a run that cannot be made is recorded as such, and the
// command then exits non-zero, as it does on a fail.
//
// The noise levels are stated here, not estimated: they are not the random-jitter row's estimate
// (that comes from .noise and the impulse sensitivity function). Reference: 0.2 ps rms per edge,
// white. Oscillator: white FM at -95 dBc/Hz and flicker FM at -95 dBc/Hz, both at 1 MHz offset
// from the output carrier (a flicker corner of 1 MHz), the flicker bank over 100 Hz to 100 MHz.
#include <chrono>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "driver.hpp"
#include "rannoch/lock_runs.hpp"

namespace {

using rannoch::bench::Context;
using rannoch::meas::Error;

constexpr long kCycles = 1000000;
constexpr int kRatio = 3;  // N = 16, 4.8 GHz

void bench_model_long(Context&) {
    const std::string params = Context::env("RANNOCH_LONG_PARAMS");
    const std::string out_path = Context::env("RANNOCH_LONG_OUT");
    rannoch::model::LockOptions o;
    o.noise.seed = 1;
    o.noise.ref_jitter_s = 0.2e-12;
    o.noise.vco_white_dbc_hz = -95;
    o.noise.vco_flicker_dbc_hz = -95;
    o.noise.flicker_f_lo = 100;
    o.noise.flicker_f_hi = 100e6;
    std::ostringstream rec;
    rec << "# make long (mk/model.mk, tools/rbench/model_long.cpp): the loop model (model, not transistors) around\n"
           "# the Verilated rannoch_ctrl, locked from cold at N = 16, then "
        << kCycles
        << " reference cycles with seeded noise.\n"
           "# Pass: after lock, no cycle with the lock flag low and |phase error| <= 20 ps at every cycle.\n"
           "# Noise (stated levels, not the random-jitter estimate): seed 1; reference 0.2 ps rms per edge;\n"
           "# oscillator white FM -95 dBc/Hz and flicker FM -95 dBc/Hz at 1 MHz (flicker bank 100 Hz to 100 MHz).\n"
        << "run = " << Context::env_or("RANNOCH_LONG_RUN", "rbench model-long (no label given)") << "\n"
        << "params = " << params << "\n";
    const auto t0 = std::chrono::steady_clock::now();
    std::string result, why;
    rannoch::model::LongRun lr;
    try {
        const rannoch::model::CornerParams p = rannoch::model::read_params_file(params);
        rec << "params_origin = " << p.origin << "\n";
        rec << "corner = " << p.corner << "\n";
        rannoch::model::ControllerMaker rtl = rannoch::model::find_controller("rtl");
        if (!rtl) throw Error("no controller 'rtl' (the Verilated logic) is linked");
        lr = rannoch::model::long_run(p, rtl, kRatio, kCycles, o);
        result = !lr.locked ? "fail (no lock)" : lr.pass ? "pass" : "fail";
        why = lr.why;
    } catch (const std::exception& e) {
        result = "not run";
        why = e.what();
    }
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    rec << "result = " << result << "\n";
    if (!why.empty()) rec << "why = " << why << "\n";
    if (lr.locked) {
        char b[512];
        std::snprintf(b, sizeof b,
                      "lock_time_us = %.4f\ncycles = %ld\nflag_low_cycles = %ld\nover_20ps_cycles = %ld\n"
                      "worst_error_ps = %.4f\nworst_cycle = %ld\nrms_error_ps = %.4f\n",
                      lr.lock_time_s * 1e6, lr.cycles, lr.flag_drops, lr.over_tol, lr.worst_error_s * 1e12, lr.worst_cycle,
                      lr.rms_error_s * 1e12);
        rec << b;
    }
    char w[64];
    std::snprintf(w, sizeof w, "wall_s = %.1f\n", wall);
    rec << w;
    std::ofstream out(out_path, std::ios::trunc);
    out << rec.str();
    out.close();
    std::fputs(rec.str().c_str(), stdout);
    if (!out) throw Error("model-long: cannot write " + out_path);
    if (result != "pass") throw Error("model-long: " + result + (why.empty() ? "" : ": " + why));
}

}  // namespace

RBENCH_REGISTER("model-long", "make long: 10^6 reference cycles of the loop model with noise at one corner", bench_model_long);
