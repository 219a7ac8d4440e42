// osc: the oscillator bench (rows range_low, range_high, band_overlap). Two transients of
// benches/osc.sp at the corner (run_vco_sweep, vco_table.hpp): the vco with the bias block, loaded
// by div2 and outbuf, vctrl through the filter's network; a probe that measures when the filtered
// bias has settled and how fast the ring runs at the window's slow end, then every band over the
// control window 0.2 V .. vdd - 0.2 V in windows sized from the probe.
//
// Figures (transistors, this corner):
//   fmin_ghz, fmax_ghz        the slowest band at 0.2 V, the fastest at vdd - 0.2 V
//   overlap_pct, overlap_pair the least overlap of two adjacent bands as a share of the larger
//                             band's span, and the lower code of that pair
//   per band B: f_lo_ghz_bB, f_vmid_ghz_bB, f_hi_ghz_bB (at 0.2 V, vdd/2, vdd - 0.2 V),
//     kvco_ghz_per_v_bB (central difference over the window's middle half), step_pct_bB (f at vdd/2
//     of band B over band B+1's, less 1), overlap_pct_bB (bands B and B+1)
//   per ratio R (3g0, 3g6, 4g2, 4g8 GHz): band_R, vctrl_R, margin_mv_R, kvco_ghz_per_v_R,
//     kvco_rel_R (Kvco / f, per V): the band the search's nearest-centre rule picks among those
//     that reach R inside vwin's window (0.25 V .. vdd - 0.25 V), where, how far from the window's
//     nearer end, and the gain there; ratios_found counts the ratios that some band reaches
//   p_vco_mw_4g8              the vco's supply power at the 4.8 GHz choice (interpolated)
//   pg_settle_mv              pg's move over the sweep, byp high (the filtered bias's start-up)
//   probe_pg_settle_ns        the probe's settling time of pg to 0.25 mV after the run's start (en
//                             rises at 0.5 ns); the sweep starts 1 ns later
//   probe_f0_ghz, probe_f15_ghz  the probe's f of bands 0 and 15 at the sweep's slow-end level
//   sweep_wall_s, probe_wall_s   ngspice's wall time of the sweep and of the probe
// Every measured point, f(band, vctrl) with byp high, goes to osc_tuning_curves.txt in the run
// folder (write_tuning_table; docs/plots/tuning-curves.gp plots its copy).
#include <cmath>
#include <cstdio>
#include <string>

#include "driver.hpp"
#include "rannoch/kvco.hpp"
#include "vco_table.hpp"

namespace {

using rannoch::bench::Context;
namespace meas = rannoch::meas;

void bench_osc(Context& cx) {
    const rannoch::bench::VcoSweep s = rannoch::bench::run_vco_sweep(cx);
    const std::vector<meas::TuningCurve> c = rannoch::bench::tuning_curves(s);
    rannoch::bench::write_tuning_table(cx.dir() + "/osc_tuning_curves.txt", s,
                                       "rbench osc (tools/rbench/bench_osc.cpp, benches/osc.sp): every band over the control window");
    const double vmid = s.vdd / 2, h = (s.v_hi - s.v_lo) / 4;

    const meas::Range r = meas::tuning_range(c, s.v_lo, s.v_hi);
    const meas::Overlaps o = meas::band_overlaps(c, s.v_lo, s.v_hi);
    cx.figure("fmin_ghz", r.f_min * 1e-9);
    cx.figure("fmax_ghz", r.f_max * 1e-9);
    cx.figure("overlap_pct", o.least);
    cx.figure("overlap_pair", static_cast<double>(o.pair));
    for (std::size_t b = 0; b < c.size(); ++b) {
        const std::string t = "_b" + std::to_string(b);
        cx.figure("f_lo_ghz" + t, meas::curve_at(c[b], s.v_lo) * 1e-9);
        cx.figure("f_vmid_ghz" + t, meas::curve_at(c[b], vmid) * 1e-9);
        cx.figure("f_hi_ghz" + t, meas::curve_at(c[b], s.v_hi) * 1e-9);
        cx.figure("kvco_ghz_per_v" + t, meas::kvco_central(c[b], vmid, h) * 1e-9);
        if (b + 1 < c.size()) {
            cx.figure("step_pct" + t, 100 * (meas::curve_at(c[b], vmid) / meas::curve_at(c[b + 1], vmid) - 1));
            cx.figure("overlap_pct" + t, o.pct[b]);
        }
    }
    // each ratio's frequency: the band the search picks inside vwin's window
    const double w_lo = 0.25, w_hi = s.vdd - 0.25;
    const struct {
        const char* tag;
        double f;
    } ratios[] = {{"3g0", 3.0e9}, {"3g6", 3.6e9}, {"4g2", 4.2e9}, {"4g8", 4.8e9}};
    int found = 0;
    for (const auto& ra : ratios) {
        const meas::BandChoice ch = meas::choose_band(c, ra.f, w_lo, w_hi);
        if (!ch.found) {
            std::fprintf(stderr, "osc: no band reaches %.1f GHz with vctrl inside %.3f .. %.3f V\n", ra.f * 1e-9, w_lo,
                         w_hi);
            continue;
        }
        ++found;
        const std::string t = std::string("_") + ra.tag;
        cx.figure("band" + t, static_cast<double>(ch.band));
        cx.figure("vctrl" + t, ch.v);
        cx.figure("margin_mv" + t, ch.margin * 1e3);
        cx.figure("kvco_ghz_per_v" + t, ch.kvco * 1e-9);
        cx.figure("kvco_rel" + t, ch.kvco / ra.f);
        if (ra.f == 4.8e9) {
            meas::TuningCurve ic;  // the band's supply current against vctrl
            for (const auto& p : s.pts[ch.band]) {
                ic.v.push_back(p.v);
                ic.f.push_back(p.i_vdd);
            }
            cx.figure("p_vco_mw_4g8", s.vdd * meas::curve_at(ic, ch.v) * 1e3);
        }
    }
    cx.figure("ratios_found", found);
    cx.figure("pg_settle_mv", s.pg_error_v * 1e3);
    cx.figure("probe_pg_settle_ns", s.probe_pg_settle * 1e9);
    cx.figure("probe_f0_ghz", s.probe_f0 * 1e-9);
    cx.figure("probe_f15_ghz", s.probe_f15 * 1e-9);
    cx.figure("sweep_wall_s", s.seconds);
    cx.figure("probe_wall_s", s.probe_seconds);
}

// osc-settle: the filtered bias's settling after byp falls (review L3), measure_vco_bias_settling,
// for design runs; not a sign-off bench. RANNOCH_SETTLE_BAND, _VCTRL (V), _BEFORE, _AFTER (s), _TMAX
// (s) override the defaults; f(t) in 1 ns bins goes to $SIGNOFF_DIR/osc_settle_ft.txt.
void bench_osc_settle(Context& cx) {
    rannoch::bench::VcoBiasOptions o;
    const std::string band = Context::env_or("RANNOCH_SETTLE_BAND", "");
    if (!band.empty()) o.band = std::stoi(band);
    if (!Context::env_or("RANNOCH_SETTLE_VCTRL", "").empty()) o.vctrl = Context::env_number("RANNOCH_SETTLE_VCTRL");
    if (!Context::env_or("RANNOCH_SETTLE_BEFORE", "").empty()) o.before = Context::env_number("RANNOCH_SETTLE_BEFORE");
    if (!Context::env_or("RANNOCH_SETTLE_AFTER", "").empty()) o.after = Context::env_number("RANNOCH_SETTLE_AFTER");
    if (!Context::env_or("RANNOCH_SETTLE_TMAX", "").empty()) o.tmax = Context::env_number("RANNOCH_SETTLE_TMAX");
    o.trace = "osc_settle_ft.txt";
    const rannoch::bench::VcoBiasRun r = rannoch::bench::measure_vco_bias_settling(cx, o);
    cx.figure("band", o.band);
    cx.figure("t_byp_ns", r.t_byp * 1e9);
    cx.figure("f_before_ghz", r.f_before * 1e-9);
    cx.figure("jump_pct", r.jump * 100);
    cx.figure("rate_before_pct_per_us", r.rate_before * 1e-6 * 100);
    cx.figure("rate_after_pct_per_us", r.rate_after * 1e-6 * 100);
    cx.figure("rel_step_pct", r.settling.rel_step * 100);
    cx.figure("tau_us", r.settling.tau_s * 1e6);
    cx.figure("pg_pk_before_mv", r.pg_pk_before * 1e3);
    cx.figure("pg_pk_end_mv", r.pg_pk_end * 1e3);
    cx.figure("fit_tau_us", r.fit_tau_s * 1e6);
    cx.figure("fit_step_pct", r.fit_step * 100);
    cx.figure("r10_kohm", r.r10 * 1e-3);
    cx.figure("c10_pf", r.c10 * 1e12);
    cx.figure("wall_s", r.seconds);
}

// osc-bias: the filtered bias's step after byp falls from two operating points (review L3),
// measure_vco_bias_dc, as the model bench takes it; for design runs, not a sign-off bench.
// RANNOCH_SETTLE_BAND and _VCTRL (V) as for osc-settle.
void bench_osc_bias(Context& cx) {
    const std::string band = Context::env_or("RANNOCH_SETTLE_BAND", "");
    const double vctrl = Context::env_or("RANNOCH_SETTLE_VCTRL", "").empty() ? -1 : Context::env_number("RANNOCH_SETTLE_VCTRL");
    const rannoch::bench::VcoBiasDc r = rannoch::bench::measure_vco_bias_dc(cx, band.empty() ? 7 : std::stoi(band), vctrl);
    cx.figure("pg_pk_high_mv", r.pg_pk_hi * 1e3);
    cx.figure("pg_pk_low_mv", r.pg_pk_lo * 1e3);
    cx.figure("header_current_step_pct", (r.i_lo / r.i_hi - 1) * 100);
    cx.figure("ring_supply_step_mv", (r.vr_lo - r.vr_hi) * 1e3);
    cx.figure("rel_step_pct", r.settling.rel_step * 100);
    cx.figure("tau_us", r.settling.tau_s * 1e6);
    cx.figure("wall_s", r.seconds);
}

}  // namespace

RBENCH_REGISTER("osc-bias", "the vco's filtered bias step from two operating points (design runs; not a sign-off bench)",
                bench_osc_bias);
RBENCH_REGISTER("osc-settle", "the vco's filtered bias after byp falls (design runs; not a sign-off bench)",
                bench_osc_settle);
RBENCH_REGISTER("osc", "oscillator: every band over the control window; range, overlap, Kvco, ratio bands", bench_osc);
