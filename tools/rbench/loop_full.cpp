// loopfull: the whole closed loop on transistors from preset at N = 16 (4.8 GHz), every analog
// block of spice/pll.sp, from benches/loop_full.sp. With 35 closed cycles it took 28-35 minutes a corner
// (runs/loop-ci.txt); at 3 R C1 it takes about twice to three times that (not run since), so it stays
// outside CI: no row of the limits file names its figures, so `signoff run` leaves it out, and
// `make loop-tt` runs it at the typical corner. The CI's closed-loop bench is `loop`
// (bench_loop.cpp), the specification's two-run form.
//
// 1. Preset (open-loop probes, pump disabled): the oscillator's frequency at a preset control
//    voltage, band by band from a middle code, until a band reaches 4.8 GHz inside the control
//    window; then the oscillator's gain from a second voltage, and the voltage that gives 4.8 GHz.
//    These probes are the whole transistor deck with cp_en low and vctrl held by its .ic.
// 2. Start: the last probe, at the preset voltage, gives fb's edges and the reference buffer's
//    delay; the closed run places the reference's first edge so that fb lags ref by phi0 at the
//    PFD's inputs, and enables the pump between two edges.
// 3. Closed run: the same deck with the pump enabled (the logic's ICP16 reset code), for 3 R C1 (R, C1 at the
//    corner from the netlist), at least 35 reference periods.
//
// Figures (all from transistors, this corner): lock_error_ps (largest |phase error| at the PFD's
// inputs over the last 10 reference cycles), power_mw (mean supply power of the IP over those
// cycles), settle_ns (from the first edge to the last cycle with |phase error| > 20 ps),
// start_error_ps, static_error_ps (mean over the last 10 cycles), preset_error_mv (preset control
// voltage less the mean at lock), vctrl_lock_v, fout_ghz, fb_count_last10, band, icp_code,
// kvco_ghz_per_v, refbuf_delay_ps, and the wall times of the probes and of the closed run.
#include <algorithm>
#include <cmath>
#include <memory>
#include <cstdio>
#include <string>
#include <vector>

#include "driver.hpp"
#include "rannoch/param_sources.hpp"

namespace {

using rannoch::bench::Context;
using rannoch::bench::RunOptions;
using rannoch::bench::Vars;
using rannoch::meas::Error;
using rannoch::meas::Slope;
using rannoch::meas::Vec;
namespace meas = rannoch::meas;
namespace model = rannoch::model;

constexpr double kTref = 1.0 / 300e6;  // reference period
constexpr double kTedge = 25e-12;      // the reference source's edges (as in benches/loop_full.sp)
constexpr int kN = 16;                 // N = 2 x 8: sel = 11
constexpr double kFout = 4.8e9;        // target output
constexpr double kPhi0 = 100e-12;      // starting phase error, fb lagging
constexpr int kFirstBand = 7;          // a middle band to start the preset search
constexpr double kBandStep = 1.075;    // the band bank's near-geometric step
constexpr double kSettleRc = 3.0;      // closed run length: this many R C1 (at the corner) ...
constexpr int kMinCycles = 35;         // ... and at least this many reference periods
constexpr int kLastCycles = 10;        // cycles judged at the end
constexpr double kProbeStop = 4e-9;    // open-loop frequency probe length
constexpr double kStartStop = 9e-9;    // the start probe's length: two fb edges at least
constexpr double kProbeFrom = 1.5e-9;  // probe measurements start here (the ring starts at once)
constexpr double kTmax = 3e-12;        // largest time step: about 70 a cycle at 4.8 GHz (4 ps aborted)

std::string num(double x) {
    char b[64];
    std::snprintf(b, sizeof b, "%.9g", x);
    return b;
}

struct Probe {
    double f_vco = 0;     // oscillator frequency, from ckp's rising edges
    Vec fb_rise;          // fb's rising edges after kProbeFrom
    double ref_delay = 0; // reference buffer: source's 50 % point to ref's 50 % point
    double seconds = 0;
};

// Deck fields shared by probes and the closed run.
Vars deck_vars(const Context& cx, int band, int icp_code, double vctrl0, double t_ref, double t_cpen, double tstop) {
    const std::string hi = "{vdd}", lo = "0";
    Vars v;
    for (int b = 0; b < 4; ++b) v["band" + std::to_string(b)] = (band >> b) & 1 ? hi : lo;
    for (int b = 0; b < 4; ++b) v["icp" + std::to_string(b)] = (icp_code >> b) & 1 ? hi : lo;
    v["vctrl0"] = num(vctrl0);
    // C1 holds the preset voltage too; one ring pair starts apart so that the ring starts at once
    v["ic_extra"] = "v(xpll.xlpf.nc1)=" + num(vctrl0) + " v(xpll.xvco.a1r)=0 v(xpll.xvco.b1r)=0.5";
    v["t_ref"] = num(t_ref);
    v["t_cpen"] = num(t_cpen);
    v["tstop"] = num(tstop);
    v["tstep"] = "1p";
    v["tmax"] = num(kTmax);
    v["save_extra"] = "v(xpll.ckp)";
    (void)cx;
    return v;
}

// An open-loop run of the whole deck with the pump never enabled (its enable edge lies after the
// stop time). A frequency probe (start = false) measures the oscillator alone; the start probe
// also gives fb's edges, checks the division by N and measures the reference buffer's delay.
Probe probe(const Context& cx, int band, int icp_code, double vctrl0, const std::string& tag, bool start) {
    const double vdd = cx.vdd();
    const double t_ref = 1e-9;
    auto run = cx.run("loop_full", deck_vars(cx, band, icp_code, vctrl0, t_ref, 1.0, start ? kStartStop : kProbeStop), tag);
    const auto& tr = run.data.plot("transient");
    const auto& t = tr.scale();
    Probe p;
    p.seconds = run.seconds;
    Vec ck = meas::edge_times(t, tr.real("v(xpll.ckp)"), Slope::Rising, vdd / 2, 0.1 * vdd, kProbeFrom);
    p.f_vco = 1.0 / meas::periods(ck).mean;
    if (!start) return p;
    p.fb_rise = meas::edge_times(t, tr.real("v(fb)"), Slope::Rising, vdd / 2, 0.1 * vdd, kProbeFrom);
    Vec ref = meas::edge_times(t, tr.real("v(ref)"), Slope::Rising, vdd / 2, 0.1 * vdd, t_ref);
    if (ref.empty()) throw Error("loopfull: no reference edge at the PFD's input in probe " + tag);
    p.ref_delay = ref[0] - (t_ref + kTedge / 2);
    if (p.fb_rise.size() < 2) throw Error("loopfull: fewer than two fb edges in probe " + tag);
    const double f_fb = 1.0 / meas::periods(p.fb_rise).mean;
    // the divider must divide by N: fb's frequency times N equals the oscillator's within 0.5 %
    if (std::fabs(f_fb * kN / p.f_vco - 1) > 5e-3)
        throw Error("loopfull: fb is not the oscillator divided by 16 in probe " + tag + " (f_vco " + num(p.f_vco) +
                    ", f_fb " + num(f_fb) + ")");
    return p;
}

void bench_loopfull(Context& cx) {
    const double vdd = cx.vdd();
    const double vlo = 0.25, vhi = vdd - 0.25;  // the window comparators' thresholds
    const double v0 = vdd / 2;                   // preset voltage of the band search
    // the pump code for N = 16: the logic's ICP16 reset value
    model::ControllerMaker rtl = model::find_controller("rtl");
    if (!rtl) throw Error("loopfull: the pump code is the logic's; no controller 'rtl' is linked");
    int icp_code = 0;
    {
        model::CornerParams none;
        std::unique_ptr<model::Controller> c = rtl(none);
        icp_code = model::icp_codes_from_logic(*c)[3];
    }
    double probe_seconds = 0;
    int nprobe = 0;
    auto do_probe = [&](int band, double v, bool start = false) {
        Probe p = probe(cx, band, icp_code, v, "probe" + std::to_string(nprobe++), start);
        probe_seconds += p.seconds;
        return p;
    };

    // 1. band: start in the middle, step by the predicted number of codes (code up = slower)
    int band = kFirstBand;
    Probe p = do_probe(band, v0);
    for (int iter = 0; iter < 4; ++iter) {
        int step = static_cast<int>(std::lround(std::log(p.f_vco / kFout) / std::log(kBandStep)));
        if (step == 0) break;
        int nb = std::min(15, std::max(0, band + step));
        if (nb == band) break;
        band = nb;
        p = do_probe(band, v0);
    }
    // control voltage for 4.8 GHz from this band's gain, measured between two points; a band
    // whose voltage would fall outside the comparators' window is left for its neighbour
    double kvco = 0, vstar = 0;
    for (int iter = 0; iter < 3; ++iter) {
        const double vb = v0 + 0.05;
        const Probe pb = do_probe(band, vb);
        kvco = (pb.f_vco - p.f_vco) / (vb - v0);
        if (!(kvco > 0)) throw Error("loopfull: the oscillator's gain is not positive (" + num(kvco) + " Hz/V)");
        vstar = vb + (kFout - pb.f_vco) / kvco;
        if (vstar >= vlo && vstar <= vhi) break;
        band += vstar > vhi ? -1 : 1;
        if (band < 0 || band > 15) throw Error("loopfull: no band reaches 4.8 GHz inside the control window");
        p = do_probe(band, v0);
    }
    if (vstar < vlo || vstar > vhi)
        throw Error("loopfull: the preset control voltage " + num(vstar) + " V is outside the window");
    const Probe ps = do_probe(band, vstar, true);  // the start: fb's edges at the preset voltage
    const double f_err = ps.f_vco / kFout - 1;

    // 2. start: fb's last edge in the start probe is the one the reference leads by phi0 at the PFD
    const double t_fb = ps.fb_rise.back();
    const double t_ref = t_fb - kPhi0 - ps.ref_delay - kTedge / 2;
    const double t_cpen = t_fb - 0.3 * kTref;  // fb and ref both low here
    const model::Filter filt = model::filter_from_netlist(cx.root() + "/spice/lpf.sp", cx.root() + "/spice/pll.sp", cx.rfac(),
                                                          cx.cfac(), cx.cwl(), cx.cwx());
    const int n_cycles = std::max(kMinCycles, static_cast<int>(std::ceil(kSettleRc * filt.r_ohm * filt.c1_f / kTref)));
    const double tstop = t_ref + (n_cycles + 0.5) * kTref;

    // 3. closed run
    auto run = cx.run("loop_full", deck_vars(cx, band, icp_code, vstar, t_ref, t_cpen, tstop), "closed");
    const auto& tr = run.data.plot("transient");
    const auto& t = tr.scale();
    Vec ref = meas::edge_times(t, tr.real("v(ref)"), Slope::Rising, vdd / 2, 0.1 * vdd, t_cpen);
    Vec fb = meas::edge_times(t, tr.real("v(fb)"), Slope::Rising, vdd / 2, 0.1 * vdd, t_cpen);
    if (ref.size() < static_cast<std::size_t>(n_cycles))
        throw Error("loopfull: only " + std::to_string(ref.size()) + " reference edges in the closed run");
    Vec pe = meas::phase_errors(ref, fb);
    const std::size_t n = pe.size();
    Vec last(pe.end() - kLastCycles, pe.end());
    double lock_err = 0;
    for (double e : last) lock_err = std::max(lock_err, std::fabs(e));
    std::size_t settled = 0;  // first index from which |pe| stays within 20 ps
    for (std::size_t k = 0; k < n; ++k)
        if (std::fabs(pe[k]) > 20e-12) settled = k + 1;
    const double t0 = ref[n - kLastCycles - 1], t1 = ref[n - 1];
    const double power = meas::mean_power(t, vdd, tr.real("i(vdd)"), t0, t1);
    const double vlock = meas::time_mean(t, tr.real("v(vctrl)"), t0, t1);
    Vec fb_last = meas::window(fb, t0 + 0.5 * kTref, t1 + 0.5 * kTref);
    Vec fb_span = meas::window(fb, t0 - 0.5 * kTref, t1 + 0.5 * kTref);
    const double fout = kN / meas::periods(fb_span).mean;
    const double settle = settled >= n ? (t1 - ref[0]) : (ref[settled] - ref[0]);

    cx.figure("lock_error_ps", lock_err * 1e12);
    cx.figure("power_mw", power * 1e3);
    cx.figure("settle_ns", settle * 1e9);
    cx.figure("settled", settled < n - kLastCycles ? 1 : 0);
    cx.figure("start_error_ps", pe[0] * 1e12);
    cx.figure("static_error_ps", meas::stats(last).mean * 1e12);
    cx.figure("preset_error_mv", (vstar - vlock) * 1e3);
    cx.figure("preset_freq_error_pct", f_err * 100);
    cx.figure("vctrl_lock_v", vlock);
    cx.figure("fout_ghz", fout * 1e-9);
    cx.figure("fb_count_last10", static_cast<double>(fb_last.size()));
    cx.figure("band", band);
    cx.figure("icp_code", icp_code);
    cx.figure("kvco_ghz_per_v", kvco * 1e-9);
    cx.figure("refbuf_delay_ps", ps.ref_delay * 1e12);
    cx.figure("probes", nprobe);
    cx.figure("probe_wall_s", probe_seconds);
    cx.figure("closed_wall_s", run.seconds);
    // the phase error of every reference cycle, for the lock-transient plot (docs/plots)
    std::FILE* f = std::fopen((cx.dir() + "/loopfull_phase_error.txt").c_str(), "w");
    if (!f) throw Error("loopfull: cannot write loop_phase_error.txt");
    std::fprintf(f, "# closed loop on transistors, corner %s: t_ns phase_error_ps (fb lagging positive)\n",
                 cx.corner().c_str());
    for (std::size_t k = 0; k < n; ++k) std::fprintf(f, "%.4f %.3f\n", (ref[k] - ref[0]) * 1e9, pe[k] * 1e12);
    std::fclose(f);
}

}  // namespace

RBENCH_REGISTER("loopfull", "whole closed loop on transistors from preset at N = 16 (outside CI: make loop-tt)",
                bench_loopfull);
