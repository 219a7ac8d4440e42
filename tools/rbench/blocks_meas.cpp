// blocks_meas: block measurements for the loop model (see blocks_meas.hpp for each definition),
// and the `blocks` bench that prints them at the corner.
#include "blocks_meas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "rannoch/delay.hpp"
#include "rannoch/meas.hpp"

namespace rannoch::bench {

namespace {

using meas::Error;
using meas::Slope;
using meas::Vec;

constexpr double kTref = 1.0 / 300e6;

std::string num(double x) {
    char b[64];
    std::snprintf(b, sizeof b, "%.9g", x);
    return b;
}

double mean(const Vec& v) {
    if (v.empty()) throw Error("blocks: mean of no values");
    double s = 0;
    for (double x : v) s += x;
    return s / static_cast<double>(v.size());
}

// ---- (a) delays --------------------------------------------------------------------------

struct DivRun {
    double div = 0, div2 = 0, fbdiv = 0, refbuf = 0, rise = 0, fall = 0, seconds = 0;
};

DivRun delay_run(const Context& cx, int n, double fvco) {
    const double vdd = cx.vdd();
    const int sel = n / 2 - 5;  // N = 2 (5 + sel)
    if (sel < 0 || sel > 3 || n % 2) throw Error("blocks delay: no divider setting for N = " + std::to_string(n));
    // the counter loads at the first ck2 rise: fb's first edge and the next (one whole count), and
    // the reference's first rising and falling edges (deterministic: one edge each serves)
    const double tstop = std::max((n + 5.0) / fvco, 0.5e-9 + 0.6 * kTref);
    Vars v = {{"fvco", num(fvco)}, {"sel0", sel & 1 ? "1" : "0"}, {"sel1", sel & 2 ? "1" : "0"},
              {"tstop", num(tstop)}};
    auto run = cx.run("blocks_delay", v, "blocks_delay_n" + std::to_string(n));
    const auto& tr = run.data.plot("transient");
    const auto& t = tr.scale();
    const double th = vdd / 2, hy = 0.1 * vdd;
    const Vec ckf = meas::edge_times(t, tr.real("v(ckp)"), Slope::Falling, th, hy);
    const Vec ck2 = meas::edge_times(t, tr.real("v(ck2)"), Slope::Rising, th, hy);
    const Vec fb_all = meas::edge_times(t, tr.real("v(fb)"), Slope::Rising, th, hy);
    if (fb_all.size() < 2)
        throw Error("blocks delay: " + std::to_string(fb_all.size()) + " fb edges at N = " + std::to_string(n) +
                    ", fewer than 2 (the dividers do not divide)");
    // fb's period must be N oscillator periods (0.2 %)
    const double per = meas::periods(fb_all).mean;
    if (std::fabs(per * fvco / n - 1) > 2e-3)
        throw Error("blocks delay: fb's period is " + num(per * fvco) + " oscillator periods, not " + std::to_string(n));
    // the first fb edge comes from the start state: measure the later ones
    const Vec fb(fb_all.begin() + 1, fb_all.end());
    const double tv = 1 / fvco;
    // each link's delay stays under its input's period (else the pairing would be wrong): bounds
    const Vec d = meas::chain_delays({ckf, ck2, fb}, Vec{0.9 * tv, 1.8 * tv});
    const meas::EdgePairs l2 = meas::pair_edges(ck2, fb, 1.8 * tv);
    const meas::EdgePairs l1 = meas::pair_edges(ckf, l2.cause, 0.9 * tv);
    DivRun r;
    r.div = mean(d);
    r.div2 = mean(l1.delay);
    r.fbdiv = mean(l2.delay);
    // the reference: source's 50 % point to ref's rising edge
    const Vec src = meas::edge_times(t, tr.real("v(refsrc)"), Slope::Rising, th, hy);
    const Vec ref = meas::edge_times(t, tr.real("v(ref)"), Slope::Rising, th, hy);
    r.refbuf = mean(meas::edge_delays(src, ref, 0.3 * kTref));
    r.rise = mean(meas::transition_times(t, tr.real("v(ref)"), Slope::Rising, 0.1 * vdd, 0.9 * vdd));
    r.fall = mean(meas::transition_times(t, tr.real("v(ref)"), Slope::Falling, 0.1 * vdd, 0.9 * vdd));
    r.seconds = run.seconds;
    return r;
}

// ---- (b) bias ----------------------------------------------------------------------------

struct BiasRun {
    double t_settle = 0, t_preset = 0, t_preset_from0 = 0, t_preset_fromvdd = 0;
    std::vector<std::string> slowest;
    double i_cp = 0, i_vco = 0, i_dd = 0, vmid = 0, vlo = 0, vhi = 0, power = 0, seconds = 0;
};

constexpr double kPresetOn = 150e-9;  // preset rises here (after the bias has settled), C1 at 0 V
constexpr double kBiasStop = kPresetOn + 500e-9;  // preset again at +300 ns, C1 near vdd

// the part of a waveform in [t0, t1]
void slice(const Vec& t, const Vec& y, double t0, double t1, Vec& ts, Vec& ys) {
    ts.clear();
    ys.clear();
    for (std::size_t k = 0; k < t.size(); ++k)
        if (t[k] >= t0 && t[k] <= t1) ts.push_back(t[k]), ys.push_back(y[k]);
    if (ts.size() < 2) throw Error("blocks bias: no samples in [" + num(t0) + ", " + num(t1) + "]");
}

BiasRun bias_run(const Context& cx) {
    const double vdd = cx.vdd();
    Vars v = {{"t_preset", num(kPresetOn)}, {"tstop", num(kBiasStop)}};
    auto run = cx.run("blocks_bias", v, "blocks_bias");
    const auto& tr = run.data.plot("transient");
    const auto& t = tr.scale();
    const Vec en = meas::edge_times(t, tr.real("v(en)"), Slope::Rising, vdd / 2);
    const Vec pre = meas::edge_times(t, tr.real("v(preset)"), Slope::Rising, vdd / 2);
    if (en.size() != 1 || pre.size() != 2) throw Error("blocks bias: en did not rise once, or preset twice");
    const double t_en = en[0];
    // final values: the mean over the 20 ns before preset first turns on
    const double f0 = pre[0] - 20e-9, f1 = pre[0] - 0.1e-9;
    BiasRun r;
    struct Out {
        const char* name;
        const char* vec;
        double* final_value;
    };
    const Out outs[] = {{"ibias_cp", "i(vmcp)", &r.i_cp}, {"ibias_vco", "i(vmvco)", &r.i_vco},
                        {"ibias_dd", "i(vmdd)", &r.i_dd}, {"vmid", "v(vmid)", &r.vmid},
                        {"vlo", "v(vlo)", &r.vlo},        {"vhi", "v(vhi)", &r.vhi}};
    Vec tw, yw;
    for (const Out& o : outs) {
        const Vec& y = tr.real(o.vec);
        const double fin = meas::time_mean(t, y, f0, f1);
        *o.final_value = fin;
        if (!(std::fabs(fin) > 0)) throw Error(std::string("blocks bias: ") + o.name + " is zero once settled");
        // settled within 1 % over the window that ends where preset turns on
        slice(t, y, t.front(), f1, tw, yw);
        const double ts = meas::settle_time(tw, yw, t_en, fin, 0.01 * std::fabs(fin));
        if (ts > r.t_settle + 1e-12) r.slowest.clear();
        if (ts >= r.t_settle - 1e-12) r.slowest.push_back(o.name);
        r.t_settle = std::max(r.t_settle, ts);
    }
    if (t_en + r.t_settle > f0)
        throw Error("blocks bias: the outputs had not settled 20 ns before preset turned on (" +
                    num(r.t_settle * 1e9) + " ns after en)");
    // preset: C1's node within 1 mV of vmid (vmid's mean over the last 10 ns of each preset)
    const Vec& vm = tr.real("v(vmid)");
    const Vec& c1 = tr.real("v(xlpf.nc1)");
    const double end1 = pre[0] + 195e-9;  // preset falls at +200 ns
    const double vm1 = meas::time_mean(t, vm, end1 - 10e-9, end1);
    slice(t, c1, pre[0] - 1e-9, end1, tw, yw);
    r.t_preset_from0 = meas::settle_time(tw, yw, pre[0], vm1, 1e-3);
    const double c1_start = meas::value_at(t, c1, pre[1]);
    if (c1_start < 0.8 * vdd) throw Error("blocks bias: C1's node reached only " + num(c1_start) + " V before the second preset");
    const double vm2 = meas::time_mean(t, vm, t.back() - 10e-9, t.back());
    slice(t, c1, pre[1] - 1e-9, t.back(), tw, yw);
    r.t_preset_fromvdd = meas::settle_time(tw, yw, pre[1], vm2, 1e-3);
    r.t_preset = std::max(r.t_preset_from0, r.t_preset_fromvdd);
    r.power = meas::mean_power(t, vdd, tr.real("i(vdd)"), f0, f1);
    r.seconds = run.seconds;
    return r;
}

// ---- (c) vwin ----------------------------------------------------------------------------

constexpr double kVwinT0 = 0.5e-9;      // the reference source's first edge
constexpr int kVwinStartCycles = 1;     // a cycle before the first ramp (the bias block runs from the operating point)

}  // namespace

model::Delays measure_delays(const Context& cx, DelayDetail* detail) {
    const DivRun b = delay_run(cx, 16, 4.8e9);
    model::Delays d;
    d.div_s = b.div;
    d.refbuf_s = b.refbuf;
    if (detail) {
        detail->div2_s = b.div2;
        detail->fbdiv_s = b.fbdiv;
        detail->ref_rise_s = b.rise;
        detail->ref_fall_s = b.fall;
        detail->seconds = b.seconds;
    }
    return d;
}

model::Bias measure_bias(const Context& cx, BiasDetail* detail) {
    const BiasRun a = bias_run(cx);
    model::Bias out;
    out.t_settle_s = a.t_settle;
    out.vmid_v = a.vmid;
    out.vlo_v = a.vlo;
    out.vhi_v = a.vhi;
    out.t_preset_s = a.t_preset;
    if (detail) {
        detail->i_cp_a = a.i_cp;
        detail->i_vco_a = a.i_vco;
        detail->i_dd_a = a.i_dd;
        detail->slowest = a.slowest;
        detail->t_preset_from0_s = a.t_preset_from0;
        detail->t_preset_fromvdd_s = a.t_preset_fromvdd;
        detail->power_w = a.power;
        detail->seconds = a.seconds;
    }
    return out;
}

double VwinTrips::offset_lo_v() const {
    const double a = lo_up_v - vlo_v, b = lo_down_v - vlo_v;
    return std::fabs(a) >= std::fabs(b) ? a : b;
}
double VwinTrips::offset_hi_v() const {
    const double a = hi_up_v - vhi_v, b = hi_down_v - vhi_v;
    return std::fabs(a) >= std::fabs(b) ? a : b;
}
double VwinTrips::worst_offset_v() const {
    return meas::worst(Vec{offset_lo_v(), offset_hi_v()});
}

VwinTrips measure_vwin(const Context& cx, std::uint64_t seed, double step_v) {
    const double vdd = cx.vdd();
    // the divider's nominal thresholds; the ramps span +-range around them
    const double vlo0 = 0.357 * vdd, vhi0 = 0.643 * vdd;
    if (step_v < 0) throw Error("vwin: a negative ramp step");
    const double step = step_v > 0 ? step_v : seed ? 4e-3 : 1e-3;  // per reference cycle
    const double range = seed ? 48e-3 : 8e-3;   // each side of the nominal threshold
    const int nramp = static_cast<int>(std::lround(2 * range / step));
    // ramps: A up through vlo, B up through vhi, C down through vhi, D down through vlo; each starts
    // with 2 cycles held at its first value (the jump settles), then nramp cycles. The value at a
    // decision is read from the waveform at ref's edge, so the PWL's own timing needs no care.
    std::ostringstream pwl;
    double t = 0;
    auto point = [&](double tt, double vv) { pwl << " " << num(tt) << " " << num(vv); };
    const double ramps[4][2] = {{vlo0 - range, vlo0 + range},
                                {vhi0 - range, vhi0 + range},
                                {vhi0 + range, vhi0 - range},
                                {vlo0 + range, vlo0 - range}};
    point(0, ramps[0][0]);
    t = kVwinStartCycles * kTref;
    for (int r = 0; r < 4; ++r) {
        if (r > 0) point(t + 20e-12, ramps[r][0]);
        t += 2 * kTref;
        point(t, ramps[r][0]);
        t += nramp * kTref;
        point(t, ramps[r][1]);
    }
    const double tstop = t + kVwinT0 + kTref;
    const std::string tag = "blocks_vwin_s" + std::to_string(seed);
    Vars v = {{"vctrl_pwl", pwl.str().substr(1)}, {"tstop", num(tstop)}, {"raw", tag + ".raw"}, {"alters", ""}};
    if (seed) {
        // the alter lines need the deck's flattened transistors: render it once without them
        const std::string path = cx.render("blocks_vwin", v, tag + ".probe.sp");
        v["alters"] = cx.mismatch_alters(path, seed);
    }
    RunOptions opt;
    opt.pass_r = false;
    opt.raw_name = tag + ".raw";
    auto run = cx.run("blocks_vwin", v, tag, opt);
    const auto& tr = run.data.plot("transient");
    const auto& tt = tr.scale();
    const Vec ref = meas::edge_times(tt, tr.real("v(ref)"), Slope::Rising, vdd / 2, 0.1 * vdd);
    const Vec& vc = tr.real("v(vctrl)");
    const Vec& lo = tr.real("v(lo)");
    const Vec& hi = tr.real("v(hi)");
    VwinTrips out;
    // the thresholds over the ramps: their mean, and settled (the means over the first and the last
    // reference cycle of the ramps differ by less than 1 mV; each decision kicks them for a moment)
    const double ts = kVwinStartCycles * kTref;
    for (const char* name : {"v(vlo)", "v(vhi)"}) {
        const Vec& y = tr.real(name);
        const double a = meas::time_mean(tt, y, ts, ts + kTref);
        const double b = meas::time_mean(tt, y, tt.back() - kTref, tt.back());
        if (std::fabs(a - b) > 1e-3)
            throw Error(std::string("vwin: ") + name + " moves by " + num((b - a) * 1e3) +
                        " mV during the ramps (the bias block has not settled)");
        (name[3] == 'l' ? out.vlo_v : out.vhi_v) = meas::time_mean(tt, y, ts, tt.back());
    }
    // decisions: vctrl at each ref edge, the output half a period later; ramp r covers the edges
    // after its 2 held cycles
    auto trip = [&](int r, const Vec& q, bool q_before) {
        const double r0 = ts + kVwinT0 + (r * (nramp + 2) + 2) * kTref;
        const double r1 = r0 + nramp * kTref;
        Vec vin, dec;
        for (double e : ref) {
            if (e < r0 || e > r1 - 0.5 * kTref || e + 0.5 * kTref > tt.back()) continue;
            vin.push_back(meas::value_at(tt, vc, e));
            dec.push_back(meas::value_at(tt, q, e + 0.5 * kTref) > vdd / 2 ? 1 : 0);
        }
        if (vin.size() < 4) throw Error("vwin: too few decisions in ramp " + std::to_string(r));
        // exactly one flip, from q_before to its opposite
        int flips = 0;
        double at = 0;
        for (std::size_t k = 1; k < dec.size(); ++k)
            if (dec[k] != dec[k - 1]) {
                ++flips;
                at = 0.5 * (vin[k - 1] + vin[k]);
                if ((dec[k - 1] == 1) != q_before)
                    throw Error("vwin: ramp " + std::to_string(r) + " flips the wrong way at " + num(at) + " V");
            }
        if (flips != 1)
            throw Error("vwin: ramp " + std::to_string(r) + " from " + num(vin.front()) + " to " + num(vin.back()) +
                        " V shows " + std::to_string(flips) + " flips, not one (seed " + std::to_string(seed) + ")");
        return at;
    };
    out.lo_up_v = trip(0, lo, true);     // lo high below vlo, falls
    out.hi_up_v = trip(1, hi, false);    // hi low below vhi, rises
    out.hi_down_v = trip(2, hi, true);   // hi falls
    out.lo_down_v = trip(3, lo, false);  // lo rises
    out.seconds = run.seconds;
    return out;
}

// ---- the `blocks` bench ------------------------------------------------------------------

namespace {

void print_delays(Context& cx) {
    DelayDetail dd;
    const model::Delays d = measure_delays(cx, &dd);
    cx.figure("div_delay_ps", d.div_s * 1e12);
    cx.figure("div2_delay_ps", dd.div2_s * 1e12);
    cx.figure("fbdiv_delay_ps", dd.fbdiv_s * 1e12);
    cx.figure("refbuf_delay_ps", d.refbuf_s * 1e12);
    cx.figure("ref_rise_ps", dd.ref_rise_s * 1e12);
    cx.figure("ref_fall_ps", dd.ref_fall_s * 1e12);
    cx.figure("delay_wall_s", dd.seconds);
}

void print_bias(Context& cx) {
    BiasDetail bd;
    const model::Bias b = measure_bias(cx, &bd);
    cx.figure("bias_settle_ns", b.t_settle_s * 1e9);
    cx.figure("preset_settle_ns", b.t_preset_s * 1e9);
    cx.figure("preset_from0_ns", bd.t_preset_from0_s * 1e9);
    cx.figure("preset_fromvdd_ns", bd.t_preset_fromvdd_s * 1e9);
    cx.figure("ibias_cp_ua", bd.i_cp_a * 1e6);
    cx.figure("ibias_vco_ua", bd.i_vco_a * 1e6);
    cx.figure("ibias_dd_ua", bd.i_dd_a * 1e6);
    cx.figure("vmid_v", b.vmid_v);
    cx.figure("vlo_v", b.vlo_v);
    cx.figure("vhi_v", b.vhi_v);
    cx.figure("bias_power_uw", bd.power_w * 1e6);
    cx.figure("bias_wall_s", bd.seconds);
    std::string slow;
    for (const auto& s : bd.slowest) slow += " " + s;
    std::fprintf(stderr, "rbench %s: slowest bias output:%s\n", cx.bench().c_str(), slow.c_str());
}

void print_vwin(Context& cx, std::uint64_t seed) {
    const VwinTrips v = measure_vwin(cx, seed);
    const std::string sfx = seed ? "_s" + std::to_string(seed) : "";
    cx.figure("vwin_lo_up_mv" + sfx, v.lo_up_v * 1e3);
    cx.figure("vwin_lo_down_mv" + sfx, v.lo_down_v * 1e3);
    cx.figure("vwin_hi_up_mv" + sfx, v.hi_up_v * 1e3);
    cx.figure("vwin_hi_down_mv" + sfx, v.hi_down_v * 1e3);
    cx.figure("vwin_vlo_mv" + sfx, v.vlo_v * 1e3);
    cx.figure("vwin_vhi_mv" + sfx, v.vhi_v * 1e3);
    cx.figure("vwin_offset_mv" + sfx, v.worst_offset_v() * 1e3);
    cx.figure("vwin_wall_s" + sfx, v.seconds);
}

// Every measurement of this file at the corner (schematic); vwin without mismatch.
void bench_blocks(Context& cx) {
    print_delays(cx);
    print_bias(cx);
    print_vwin(cx, 0);
}

// vwin's trip points for seeds 1..10 and the worst offset over them (for the logic's bench, case C4).
void bench_vwin_seeds(Context& cx) {
    double worst = 0;
    for (std::uint64_t seed = 1; seed <= 10; ++seed) {
        const VwinTrips v = measure_vwin(cx, seed);
        cx.figure("vwin_offset_lo_mv_s" + std::to_string(seed), v.offset_lo_v() * 1e3);
        cx.figure("vwin_offset_hi_mv_s" + std::to_string(seed), v.offset_hi_v() * 1e3);
        if (std::fabs(v.worst_offset_v()) > std::fabs(worst)) worst = v.worst_offset_v();
    }
    cx.figure("vwin_worst_offset_mv", worst * 1e3);
}

}  // namespace

RBENCH_REGISTER("blocks", "block measurements for the model at the corner: divider and refbuf delays, bias settling, vwin trips",
                bench_blocks);
RBENCH_REGISTER("blocks_delay", "the dividers' and refbuf's delays for the model (measure_delays)", print_delays);
RBENCH_REGISTER("blocks_bias", "the bias block's settling from en and the preset (measure_bias)", print_bias);
RBENCH_REGISTER("blocks_vwin", "vwin's trip points without mismatch (measure_vwin)", [](Context& cx) { print_vwin(cx, 0); });
RBENCH_REGISTER("vwin_seeds", "vwin's trip points and offsets for mismatch seeds 1..10, the worst offset", bench_vwin_seeds);

}  // namespace rannoch::bench
