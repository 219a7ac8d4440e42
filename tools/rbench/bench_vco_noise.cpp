// vco-noise: the oscillator's free-running phase noise by source at 4.8 GHz (design-time bench; no
// row names its figures, and the model bench calls the same measurement, measure_vco_noise). An
// estimate from the impulse sensitivity function and .noise (vco_noise.cpp), on transistors at the
// bench's corner, schematic with wire loads, no mismatch.
//
// The operating point: the band that the search's nearest-centre rule picks for 4.8 GHz inside
// vwin's window (0.25 V .. vdd - 0.25 V) and the vctrl there, from one sweep of every band over the
// control window (run_vco_sweep on benches/osc_byp.sp, byp high, as the osc bench's ratio figures).
// RANNOCH_VCO_NOISE_BAND and RANNOCH_VCO_NOISE_VCTRL (both) skip the sweep; RANNOCH_VCO_NOISE_Q (C)
// sets the kick charge and RANNOCH_VCO_NOISE_KICKS their count (the linearity check's design runs);
// RANNOCH_VCO_NOISE_KICK_NODE=vr kicks the ring supply in place of a2r (a design run that checks the
// supply's ISF against 2 pi K_I: its gamma figures are then vr's, and the noise figures mean nothing).
//
// Figures:
//   f_osc_ghz, band, vctrl_v      the kick run's unkicked f at the operating point (byp high)
//   sweep_wall_s                  the sweep's ngspice wall time (when it ran)
//   gamma_rms, gamma_dc           the ISF of a ring node normalised by q_max (rms and mean over the
//                                 cycle); q_max_fc = i_ring / (8 f), a node's charge a cycle
//   kick_fc, kicks, isf_gap       each kick's charge, their count, the largest gap between kick
//                                 phases as a share of the cycle
//   i_ring_ua, vr_v               the ring's supply current and voltage
//   gamma_vr                      the supply vr's ISF (2 pi K_I, its DC value) normalised as gamma
//   k_i_mhz_per_ua, sens_curv_ppm the frequency's sensitivity to a current into vr, and how far the
//                                 mean of +-10 uA lies from f0 (ppm)
//   l1m_SOURCE_dbc, l10m_SOURCE_dbc   L(f) = S_phi / 2 at 1 MHz and 10 MHz, free-running
//   rj_free_SOURCE_ps             the FREE-RUNNING oscillator's jitter of each source, S_phi integrated
//                                 10 kHz .. 150 MHz (no loop: far above what the locked loop leaves)
//   rj_hp8m_SOURCE_ps             the same through a second-order high-pass at 8 MHz,
//                                 x^4 / (1 + x^4) with x = f / 8 MHz: a rough stand-in for a type-II
//                                 loop's |1 / (1 + G)|^2 (no peaking), to judge a source against its
//                                 budget; the model's noise transfer gives the row's figure
//   SOURCE: vco_ring, vco_bias_header, vco_vi_mirror, vco_total (their sum)
//   wall_s, core_s                measure_vco_noise's wall time and core seconds (its ngspice runs)
// The spectra go to $SIGNOFF_DIR/vco_noise_spectrum.txt (f, S_phi of each source).
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "driver.hpp"
#include "rannoch/isf.hpp"
#include "rannoch/kvco.hpp"
#include "vco_noise.hpp"
#include "vco_table.hpp"

namespace {

using rannoch::bench::Context;
namespace meas = rannoch::meas;

constexpr double kF = 4.8e9;
constexpr double kBand1 = 10e3, kBand2 = 150e6;  // the specification's integration band
constexpr double kHp = 8e6;                      // the rough loop's bandwidth

void bench_vco_noise(Context& cx) {
    rannoch::bench::VcoNoiseOptions o;
    int band = -1;
    double vctrl = 0;
    if (!Context::env_or("RANNOCH_VCO_NOISE_BAND", "").empty() || !Context::env_or("RANNOCH_VCO_NOISE_VCTRL", "").empty()) {
        band = std::stoi(Context::env("RANNOCH_VCO_NOISE_BAND"));
        vctrl = Context::env_number("RANNOCH_VCO_NOISE_VCTRL");
    } else {
        rannoch::bench::VcoSweepOptions so;
        so.deck = "osc_byp";
        so.tag = "vco_noise_sweep";
        const rannoch::bench::VcoSweep s = rannoch::bench::run_vco_sweep(cx, so);
        const meas::BandChoice ch = meas::choose_band(rannoch::bench::tuning_curves(s), kF, 0.25, s.vdd - 0.25);
        if (!ch.found) throw meas::Error("vco-noise: no band reaches 4.8 GHz inside vwin's window");
        band = ch.band;
        vctrl = ch.v;
        cx.figure("sweep_wall_s", s.seconds);
    }
    if (!Context::env_or("RANNOCH_VCO_NOISE_Q", "").empty()) o.kick_q = Context::env_number("RANNOCH_VCO_NOISE_Q");
    if (!Context::env_or("RANNOCH_VCO_NOISE_KICK_NODE", "").empty()) o.kick_node = Context::env("RANNOCH_VCO_NOISE_KICK_NODE");
    if (!Context::env_or("RANNOCH_VCO_NOISE_KICKS", "").empty()) o.kicks = std::stoi(Context::env("RANNOCH_VCO_NOISE_KICKS"));

    const rannoch::bench::VcoNoiseResult r = rannoch::bench::measure_vco_noise(cx, band, vctrl, o);
    cx.figure("f_osc_ghz", r.f_osc_hz * 1e-9);
    cx.figure("band", r.band);
    cx.figure("vctrl_v", r.vctrl_v);
    cx.figure("gamma_rms", r.gamma_rms);
    cx.figure("gamma_dc", r.gamma_dc);
    cx.figure("q_max_fc", r.q_max_c * 1e15);
    cx.figure("kick_fc", r.kick_q_c * 1e15);
    cx.figure("kicks", static_cast<double>(r.kicks.size()));
    double gap = r.isf.theta.front() + 2 * M_PI - r.isf.theta.back();
    for (std::size_t i = 1; i < r.isf.theta.size(); ++i) gap = std::max(gap, r.isf.theta[i] - r.isf.theta[i - 1]);
    cx.figure("isf_gap", gap / (2 * M_PI));
    cx.figure("i_ring_ua", r.i_ring_a * 1e6);
    cx.figure("vr_v", r.vr_v);
    cx.figure("k_i_mhz_per_ua", r.k_i_hz_per_a * 1e-12);
    cx.figure("gamma_vr", r.h_vr * r.q_max_c);
    cx.figure("sens_curv_ppm", r.sens_curvature * 1e6);
    cx.figure("cycle_points", r.cycle_points);

    // the sum of the three, and the rough high-pass
    rannoch::model::NoiseSource total = r.sources.at(0);
    total.name = "vco_total";
    for (std::size_t i = 0; i < total.f_hz.size(); ++i) total.s_phi[i] = 0;
    for (const auto& s : r.sources)
        for (std::size_t i = 0; i < total.f_hz.size(); ++i) total.s_phi[i] += s.s_phi[i];
    std::vector<rannoch::model::NoiseSource> all = r.sources;
    all.push_back(total);
    for (const auto& s : all) {
        std::vector<double> hp(s.f_hz.size());
        for (std::size_t i = 0; i < hp.size(); ++i) {
            const double x = s.f_hz[i] / kHp;
            hp[i] = s.s_phi[i] * x * x * x * x / (1 + x * x * x * x);
        }
        cx.figure("l1m_" + s.name + "_dbc", meas::l_dbc(s.f_hz, s.s_phi, 1e6));
        cx.figure("l10m_" + s.name + "_dbc", meas::l_dbc(s.f_hz, s.s_phi, 10e6));
        cx.figure("rj_free_" + s.name + "_ps", meas::integrated_jitter_s(s.f_hz, s.s_phi, kBand1, kBand2, r.f_osc_hz) * 1e12);
        cx.figure("rj_hp8m_" + s.name + "_ps", meas::integrated_jitter_s(s.f_hz, hp, kBand1, kBand2, r.f_osc_hz) * 1e12);
    }
    // the spectra and the ISF, for plots
    const std::string path = cx.dir() + "/vco_noise_spectrum.txt";
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) throw meas::Error("vco-noise: cannot write " + path);
    std::fprintf(f, "# vco free-running S_phi (rad^2/Hz, one-sided) by source, corner %s, band %d, vctrl %.4f V, f %.6g Hz\n",
                 cx.corner().c_str(), r.band, r.vctrl_v, r.f_osc_hz);
    std::fprintf(f, "# f_hz vco_ring vco_bias_header vco_vi_mirror\n");
    for (std::size_t i = 0; i < total.f_hz.size(); ++i)
        std::fprintf(f, "%.6e %.6e %.6e %.6e\n", total.f_hz[i], r.sources[0].s_phi[i], r.sources[1].s_phi[i], r.sources[2].s_phi[i]);
    std::fprintf(f, "\n# isf of node a2r: theta_rad gamma (h q_max) dphi_rad t_kick_s\n");
    for (const auto& k : r.kicks)
        std::fprintf(f, "# %.6f %.6f %.6e %.6e\n", k.theta, k.dphi / r.kick_q_c * r.q_max_c, k.dphi, k.t_kick);
    std::fclose(f);
    cx.figure("wall_s", r.wall_s);
    cx.figure("core_s", r.core_s);
}

}  // namespace

RBENCH_REGISTER("vco-noise",
                "the oscillator's free-running phase noise by source at 4.8 GHz: ISF from kicks, .noise at the cycle's "
                "points, the bias header and V-I mirror (design runs; not a sign-off bench)",
                bench_vco_noise);
