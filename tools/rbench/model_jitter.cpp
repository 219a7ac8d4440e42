// The model bench's jitter stage (model_jitter.hpp).
#include "model_jitter.hpp"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <set>
#include <string>
#include <vector>

#include "loop_noise.hpp"
#include "rannoch/jitter.hpp"
#include "rannoch/linear.hpp"
#include "vco_noise.hpp"

namespace rannoch::bench {

using meas::Error;

namespace {

constexpr int kRatio = 3;  // N = 16, 4.8 GHz

double since(std::chrono::steady_clock::time_point t0) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}

double edge_sigma(const std::vector<StageNoise>& st) {
    double v = 0;
    for (const StageNoise& s : st) v += s.sigma_s * s.sigma_s;
    return std::sqrt(v);
}

void write_table(const Context& cx, const model::JitterEstimate& e) {
    const std::string path = cx.dir() + "/phase_noise-" + cx.corner() + ".txt";
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw Error("jitter: cannot write " + path);
    std::fprintf(f,
                 "# rbench model, corner %s: the random-jitter estimate's output phase noise at %.4g GHz (N = 16), by source\n"
                 "# (an estimate from .noise and the oscillator's impulse sensitivity function, tools/rbench/model_jitter.cpp).\n"
                 "# Columns: offset (Hz), then the output's one-sided S_phi (rad^2/Hz) from each source through the loop, and the\n"
                 "# sum; L(f) = 10 log10(S_phi / 2) dBc/Hz (docs/plots/phase-noise.gp).%s\n",
                 cx.corner().c_str(), e.f_out_hz * 1e-9,
                 "");
    std::fprintf(f, "f_hz");
    for (const model::SourceJitter& s : e.sources) std::fprintf(f, " %s", s.name.c_str());
    std::fprintf(f, " total\n");
    for (std::size_t i = 0; i < e.f_hz.size(); ++i) {
        std::fprintf(f, "%.6e", e.f_hz[i]);
        for (const model::SourceJitter& s : e.sources) std::fprintf(f, " %.6e", s.s_out[i]);
        std::fprintf(f, " %.6e\n", e.s_total[i]);
    }
    if (std::fclose(f) != 0) throw Error("jitter: cannot write " + path);
}

}  // namespace

void run_jitter(const Context& cx, const model::CornerParams& p) {
    const auto t0 = std::chrono::steady_clock::now();
    const double c0 = core_seconds();
    const model::OperatingPoint op = model::operating_point(p, kRatio);
    if (!op.in_window)
        std::fprintf(stderr, "rbench %s: jitter: N = 16's operating point lies outside vwin's window (band %d, %.3f V)\n",
                     cx.bench().c_str(), op.band, op.vctrl_v);

    VcoNoiseResult vco;
    PumpNoise pump;
    FilterNoise filter;
    EdgeNoise edges;
    double t_vco = 0;
    std::vector<std::function<void()>> tasks;
    tasks.push_back([&] {
        const auto t = std::chrono::steady_clock::now();
        vco = measure_vco_noise(cx, op.band, op.vctrl_v);
        t_vco = since(t);
    });
    tasks.push_back([&] { edges = measure_edge_noise(cx, p); });
    tasks.push_back([&] { pump = measure_pump_noise(cx, p, op); });
    tasks.push_back([&] { filter = measure_filter_noise(cx, p, op); });
    {
        const int jobs = Context::jobs();  // read before the guard sets it to 1 for the parts inside
        OneJobInside inner;
        run_parallel(tasks, jobs);
    }

    std::vector<model::NoiseSource> sources = {pump.source, filter.source, edges.refbuf, edges.dividers};
    if (vco.sources.empty()) throw Error("jitter: measure_vco_noise returned no source");
    for (const model::NoiseSource& s : vco.sources) {
        if (s.entry != model::NoiseSource::Entry::Vco)
            throw Error("jitter: the oscillator's source '" + s.name + "' does not enter as the oscillator's phase");
        sources.push_back(s);
    }
    const model::JitterEstimate e = model::random_jitter(p, op, sources);
    for (const StageNoise& s : edges.refbuf_stages)
        std::fprintf(stderr, "rbench %s: jitter: refbuf stage %s frozen at %.4f V in (%.4f V out), slope %.3g V/ps, %.3g fs an edge\n",
                     cx.bench().c_str(), s.name.c_str(), s.threshold_v, s.v_out_v, s.slope_v_per_s * 1e-12, s.sigma_s * 1e15);
    for (const StageNoise& s : edges.divider_stages)
        std::fprintf(stderr, "rbench %s: jitter: divider stage %s frozen at %.4f V in (%.4f V out), slope %.3g V/ps, %.3g fs an edge\n",
                     cx.bench().c_str(), s.name.c_str(), s.threshold_v, s.v_out_v, s.slope_v_per_s * 1e-12, s.sigma_s * 1e15);

    for (const model::SourceJitter& s : e.sources) cx.figure("rj_" + s.name + "_ps", s.rj_s * 1e12);
    cx.figure("rj_ps", e.rj_s * 1e12);
    cx.figure("rj_pn_1mhz_dbc_hz", model::ssb_dbc_hz(model::loglog_interp(e.f_hz, e.s_total, 1e6)));
    cx.figure("rj_pump_on_ps", pump.on_s * 1e12);
    cx.figure("rj_pump_noise_pa_rthz", pump.noise_1mhz * 1e12);
    cx.figure("rj_pump_net_na", pump.net_a * 1e9);
    cx.figure("rj_filter_check", filter.check);
    cx.figure("rj_refbuf_edge_fs", edge_sigma(edges.refbuf_stages) * 1e15);
    cx.figure("rj_dividers_edge_fs", edge_sigma(edges.divider_stages) * 1e15);
    write_table(cx, e);
    cx.figure("rj_loop_ngspice_s", pump.seconds + filter.seconds + edges.seconds);
    cx.figure("rj_vco_wall_s", t_vco);
    cx.figure("rj_wall_s", since(t0));
    cx.figure("rj_core_s", core_seconds() - c0);
}

}  // namespace rannoch::bench

// ---- `rbench jitter-params`: the stage alone from a parameter file (design work) -------------
namespace {

void bench_jitter_params(rannoch::bench::Context& cx) {
    const std::string path = rannoch::bench::Context::env("RANNOCH_MODEL_PARAMS");
    const rannoch::model::CornerParams p = rannoch::model::read_params_file(path);
    if (p.corner != cx.corner())
        throw rannoch::meas::Error("jitter-params: the parameter file is corner " + p.corner + ", the bench's " + cx.corner());
    std::fprintf(stderr, "rbench jitter-params: parameters from %s (origin: %s)\n", path.c_str(), p.origin.c_str());
    rannoch::bench::run_jitter(cx, p);
}

}  // namespace

RBENCH_REGISTER("jitter-params",
                "the random-jitter estimate's stage alone at the corner, from the parameter file $RANNOCH_MODEL_PARAMS (not a "
                "sign-off bench)",
                bench_jitter_params);
