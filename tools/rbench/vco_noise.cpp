// vco_noise.cpp: the oscillator's free-running phase noise by source (vco_noise.hpp). An estimate
// from simulated sensitivities and .noise (never a noiseless run's jitter), in five ngspice runs:
// the supply deck's operating point first (about a second: the filter's node pk, where the
// transients start pg), the sensitivity run (its f spaces the kicks over the cycle, its vr is what
// the supply noise run holds), then the kick run and the supply noise run side by side
// (run_parallel), then the ring noise run.
//
//   sensitivity run (benches/vco_isf.sp, 3 ps largest step: 50 steps a cycle are enough for f)
//                                      the vco with the bias block at the band and vctrl, started
//                                      with en low (as the osc bench: with en high there is no
//                                      operating point at ff), measured from 12 ns on; byp high
//                                      (pg equals pk; with byp low the ring runs about 0.3 % slower,
//                                      which leaves its sensitivities as they are); f0, then
//                                      +-opt.i_step into vr: K_I = df / dI
//   kick run (benches/vco_isf.sp)      the same circuit, largest step opt.tmax; opt.kicks charge
//                                      kicks of opt.kick_q into ring node a2r, kick k at phase
//                                      k s / N of the cycle (s = the odd number nearest N/2 coprime
//                                      to N: a permutation of k / N), (2 + s / N) periods of f0
//                                      apart; each read from 1.25 periods after it (the ring's
//                                      amplitude has settled by then: design runs of 2026-12-21, a
//                                      kick's shift read from 1.0 to 2.5 periods after it agreed to
//                                      1e-5 rad) against the line before it (meas::kick_shifts over
//                                      the ring's 16 edge trains)
//   supply noise run (benches/vco_supply_noise.sp)
//                                      vr held at the running ring's mean (sensitivity run), byp low:
//                                      the noise current into vr by device; the header's and the V-I
//                                      mirror's parts
//   ring noise run (benches/vco_noise.sp)
//                                      stage 2 frozen at opt.cycle_points points of one unkicked cycle
//                                      (node voltages from the kick run), .noise of the current into
//                                      a2r at each, every device's part (white, 1/f)
//
// Equations (one-sided densities; rannoch/isf.hpp for the ring's):
//   vco_ring         S_phi(f) = 8 sum_dev [ mean(h_d^2 S_w,dev) + (mean(h_d sqrt(S_fl,dev(f))))^2 ] / (2 pi f)^2
//                    h = dphi/dq of node a2r; h_d = h for the NMOS devices (sources on vss), h - h_vr
//                    for the PMOS devices (sources on vr: their current leaves vr as it enters a2r);
//                    h_vr = 2 pi K_I, the supply's ISF taken as its DC value (a charge q into vr
//                    moves the phase by 2 pi K_I q; its variation over the cycle is not measured).
//                    The kicks show why it matters: while a2r is high its PMOS passes a kick's charge
//                    on to vr, and h there sits near h_vr (tt: 0.4-0.5 of q_max against 0.47). The
//                    ring's 8 nodes are alike (a pseudo-differential ring of 4 equal stages: each
//                    node's waveform is a2r's shifted in time) and their devices independent, so
//                    one node's figure times 8
//   vco_bias_header  S_phi(f) = K_I^2 S_i,header(f) / f^2
//   vco_vi_mirror    S_phi(f) = K_I^2 S_i,mirror(f) / f^2
// where S_i,x is the sum over x's devices of their noise current into vr with vr held (their Norton
// current), and K_I the frequency's sensitivity to a current into vr with vr free.
#include "vco_noise.hpp"

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <numeric>
#include <set>
#include <string>

#include "rannoch/netlist.hpp"
#include "rannoch/wave.hpp"

namespace rannoch::bench {

using meas::Error;
using meas::Vec;

namespace {

constexpr double kTwoPi = 6.283185307179586;
constexpr double kStart = 40e-9;        // the ring has started and its period settled (first window):
                                        // benches/vco_isf.sp starts with en low, pg at its operating
                                        // value; the ring's start lifts vr, whose kick on pg (12 mV at
                                        // tt) the replica takes back through the bypass with tau =
                                        // 3.3 ns at tt with C10 = 15.9 pF (1.1 ns with 5.3 pF, when 12 ns
                                        // was enough: the period drifted by under 0.001 ps a cycle; a
                                        // drift of 0.002 ps a cycle moved a kick's shift by 3e-4 rad,
                                        // 10 % of the largest). At 12 ns with 15.9 pF pg was 0.5 mV
                                        // off and f 0.57 % low (docs/notes/vco-header-noise.md)
constexpr double kFirstWindow = 2.6;    // periods before the first kick: one whole cycle of a2r for
                                        // the noise points, and the first kick's line
constexpr double kSettle = 1.25;        // periods from a kick to its after-window
constexpr double kKickWidth = 2e-12;    // the kick's pulse: 0.25 ps edges, 1.75 ps of charge at full
constexpr double kKickEdge = 0.25e-12;
constexpr double kNodeLevel = 0.2;      // V: the ring nodes' crossing level (they swing 0 .. vr)
constexpr double kNodeHyst = 0.04;      // V: its hysteresis
constexpr double kSensTmax = 3e-12;     // the sensitivity run's largest step
constexpr double kSensWindow = 2e-9;    // each of its three windows
constexpr double kSensSettle = 0.7e-9;  // after each step of the current
constexpr int kRingNodes = 8;
const char* const kRingNodeNames[kRingNodes] = {"v(xvco.a1r)", "v(xvco.b1r)", "v(xvco.a2r)", "v(xvco.b2r)",
                                                "v(xvco.a3r)", "v(xvco.b3r)", "v(xvco.a4)",  "v(xvco.b4)"};
// The V-I stage (spice/vco.sp): both halves' inputs, degeneration, switches, diodes and mirrors.
const std::set<std::string> kViDevices = {"n.xvco.n20", "n.xvco.n21", "n.xvco.n22", "n.xvco.n24", "n.xvco.n33",
                                          "r.xvco.r20", "n.xvco.n26", "n.xvco.n27", "n.xvco.n28", "n.xvco.n29",
                                          "n.xvco.n32", "r.xvco.r21", "n.xvco.n36", "n.xvco.n37"};

std::string num(double x) {
    char b[40];
    std::snprintf(b, sizeof b, "%.9g", x);
    return b;
}

std::string band_level(const Context& cx, int band, int bit) { return num((band >> bit) & 1 ? cx.vdd() : 0.0); }

// Every ring node's edges, rising and falling: 16 trains, a2r rising first (the cycle's reference).
std::vector<Vec> ring_trains(const meas::Plot& tr, double t_start) {
    const Vec& time = tr.scale();
    meas::EdgeOptions eo;
    eo.threshold = kNodeLevel;
    eo.hysteresis = kNodeHyst;
    eo.t_start = t_start;
    std::vector<Vec> out;
    const meas::Edges ref = meas::find_edges(time, tr.real("v(xvco.a2r)"), eo);
    out.push_back(ref.rising);
    out.push_back(ref.falling);
    for (const char* n : kRingNodeNames) {
        if (std::string(n) == "v(xvco.a2r)") continue;
        const meas::Edges e = meas::find_edges(time, tr.real(n), eo);
        out.push_back(e.rising);
        out.push_back(e.falling);
    }
    return out;
}

// A device's total and 1/f parts in a noise plot: "onoise_DEV" and "onoise_DEV_1overf" (V/rtHz of
// the sense, = A/rtHz). The totals are the names with no further '_' after the prefix.
std::vector<std::string> device_names(const meas::Plot& p) {
    std::vector<std::string> out;
    for (const meas::Variable& v : p.variables) {
        const std::string& n = v.name;
        if (n.rfind("onoise_", 0) != 0 || n == "onoise_spectrum") continue;
        if (n.find('_', 7) != std::string::npos) continue;
        out.push_back(n.substr(7));
    }
    return out;
}

// The multiplier m of a device of the vco subcircuit (spice/vco.sp): a device's [ids] is one unit's.
double multiplier(const Context& cx, const std::string& device) {
    const meas::Netlist net = meas::parse_netlist_files({cx.root() + "/spice/vco.sp"}, false);
    auto it = net.subckts.find("vco");
    if (it == net.subckts.end()) throw Error("spice/vco.sp defines no subcircuit vco");
    for (const meas::Element& e : it->second.elements) {
        std::string n = e.name;
        for (char& ch : n) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
        if (n != device) continue;
        for (const auto& p : e.params)
            if (p.first == "m") return meas::eval_value(p.second, {}, {});
        return 1;
    }
    throw Error("spice/vco.sp: device " + device + " of the vco not found");
}

struct KickRun {
    std::vector<meas::KickShift> shifts;
    double f = 0, vr = 0, i_ring = 0;
    double t_noise0 = 0, period0 = 0;      // the unkicked cycle for the noise points
    std::vector<std::vector<double>> pts;  // [k] = {a1r, b1r, a2r, b2r, a3r, b3r, vr}
    double seconds = 0;
};

// The kicks' step through the cycle, s / N: s odd, coprime to N, nearest N / 2.
int phase_step(int n) {
    for (int d = 0; d < n; ++d)
        for (int s : {n / 2 - d, n / 2 + d})
            if (s > 0 && s < n && std::gcd(s, n) == 1) return s;
    throw Error("vco noise: no phase step for " + std::to_string(n) + " kicks");
}

KickRun run_kicks(const Context& cx, int band, double vctrl, double f0, double pg_ic, const VcoNoiseOptions& o) {
    const double th = 1 / f0;
    const double spacing = 2.0 + static_cast<double>(phase_step(o.kicks)) / o.kicks;  // periods
    const double t0 = kStart + kFirstWindow * th;
    std::vector<double> tk;
    for (int k = 0; k < o.kicks; ++k) tk.push_back(t0 + k * spacing * th);
    const double t_end = tk.back() + spacing * th;
    const double amp = o.kick_q / (kKickWidth - kKickEdge);
    std::string pwl = "0 0";
    for (double t : tk) {
        const double a = t - kKickWidth / 2;
        pwl += " " + num(a) + " 0 " + num(a + kKickEdge) + " " + num(amp) + " " + num(a + kKickWidth - kKickEdge) + " " +
               num(amp) + " " + num(a + kKickWidth) + " 0";
    }
    Vars v;
    for (int i = 0; i < 4; ++i) v["b" + std::to_string(i)] = band_level(cx, band, i);
    v["vctrl"] = num(vctrl);
    v["kick_pwl"] = pwl;
    v["pg_ic"] = num(pg_ic);
    if (o.kick_node != "a2r" && o.kick_node != "vr") throw Error("vco noise: kicks go into a2r or vr");
    v["kick_node"] = o.kick_node;
    v["istep_pwl"] = "0 0";
    v["save_extra"] = "";
    v["tstop"] = num(t_end + 20e-12);
    v["tmax"] = num(o.tmax);
    RunResult run = cx.run("vco_isf", v, o.tag + "_kicks");
    KickRun r;
    r.seconds = run.seconds;
    const meas::Plot& tr = run.data.plot("transient");
    const Vec& time = tr.scale();
    if (time.empty() || time.back() < t_end) throw Error("vco noise: the kick run ends early at " + num(time.empty() ? 0 : time.back()) + " s");
    const std::vector<Vec> trains = ring_trains(tr, kStart);
    r.shifts = meas::kick_shifts(trains, 0, tk, kSettle * th, kStart, t_end);
    // the unkicked window: f, the supply and its current, the cycle for the noise points
    r.f = 1 / meas::fit_period(trains, kStart, tk.front());
    r.vr = meas::time_mean(time, tr.real("v(xvco.vr)"), kStart, tk.front());
    // [ids] is one unit's: times each device's m
    const double i14 = multiplier(cx, "n14") * std::fabs(meas::time_mean(time, tr.real("i(@n.xvco.n14[ids])"), kStart, tk.front()));
    const double i24 = multiplier(cx, "n24") * std::fabs(meas::time_mean(time, tr.real("i(@n.xvco.n24[ids])"), kStart, tk.front()));
    const double i29 = multiplier(cx, "n29") * std::fabs(meas::time_mean(time, tr.real("i(@n.xvco.n29[ids])"), kStart, tk.front()));
    r.i_ring = i14 + i24 - i29;
    if (!(r.i_ring > 0) || !(r.vr > 0)) throw Error("vco noise: no ring current or supply in the kick run");
    const Vec ref = meas::window(trains[0], kStart, tk.front() - kKickWidth);
    if (ref.size() < 2) throw Error("vco noise: no whole cycle of a2r before the first kick");
    r.t_noise0 = ref[ref.size() - 2];
    r.period0 = ref.back() - r.t_noise0;
    const char* names[7] = {"v(xvco.a1r)", "v(xvco.b1r)", "v(xvco.a2r)", "v(xvco.b2r)", "v(xvco.a3r)", "v(xvco.b3r)", "v(xvco.vr)"};
    for (int k = 0; k < o.cycle_points; ++k) {
        const double t = r.t_noise0 + r.period0 * k / o.cycle_points;
        std::vector<double> p;
        for (const char* n : names) p.push_back(meas::value_at(time, tr.real(n), t));
        r.pts.push_back(p);
    }
    return r;
}

// The ring's noise generators at the cycle's points: one .noise a point, in one ngspice run.
std::vector<meas::CycleNoise> run_ring_noise(const Context& cx, int band, const KickRun& kr, const VcoNoiseOptions& o,
                                             Vec& f_hz, std::vector<std::string>& names, double& seconds) {
    const std::string raw = o.tag + "_ring.raw";
    std::remove((cx.dir() + "/" + raw).c_str());  // the deck appends
    std::string ctl;
    const char* src[7] = {"via", "vib", "voa", "vob", "vna", "vnb", "vvr"};
    for (const auto& p : kr.pts) {
        // a1r b1r a2r b2r a3r b3r vr -> ia ib oa ob na nb vr
        for (int i = 0; i < 7; ++i) ctl += std::string("alter ") + src[i] + " dc = " + num(p[i]) + "\n";
        ctl += "noise v(hs) via dec 10 1k 1g 1\nsetplot previous\nwrite " + raw + "\n";
    }
    Vars v;
    for (int i = 0; i < 4; ++i) v["l" + std::to_string(i)] = band_level(cx, band, i);
    v["points"] = ctl;
    RunOptions ro;
    ro.pass_r = false;
    ro.read_raw = false;
    RunResult run = cx.run("vco_noise", v, o.tag + "_ring", ro);
    seconds = run.seconds;
    const meas::RawFile rf = meas::read_raw(cx.dir() + "/" + raw);
    std::vector<const meas::Plot*> plots;
    for (const meas::Plot& p : rf.plots)
        if (p.plotname.rfind("Noise Spectral", 0) == 0) plots.push_back(&p);
    if (static_cast<int>(plots.size()) != o.cycle_points)
        throw Error("vco noise: the ring noise run wrote " + std::to_string(plots.size()) + " spectra, expected " +
                    std::to_string(o.cycle_points));
    f_hz = plots[0]->scale();
    const std::vector<std::string> devs = device_names(*plots[0]);
    if (devs.empty()) throw Error("vco noise: the ring noise run lists no device's noise");
    names = devs;
    std::vector<meas::CycleNoise> gens(devs.size());
    for (std::size_t d = 0; d < devs.size(); ++d) {
        for (int k = 0; k < o.cycle_points; ++k) gens[d].theta.push_back(kTwoPi * k / o.cycle_points);
        gens[d].s_white.resize(o.cycle_points);
        gens[d].s_flicker.resize(o.cycle_points);
    }
    for (int k = 0; k < o.cycle_points; ++k) {
        const meas::Plot& p = *plots[k];
        if (p.scale() != f_hz) throw Error("vco noise: the ring noise spectra have different offsets");
        for (std::size_t d = 0; d < devs.size(); ++d) {
            const Vec& tot = p.real("onoise_" + devs[d]);
            const std::string fl_name = "onoise_" + devs[d] + "_1overf";
            const bool has_fl = p.has(fl_name);
            for (std::size_t i = 0; i < f_hz.size(); ++i) {
                const double s_tot = tot[i] * tot[i];
                const double s_fl = has_fl ? p.real(fl_name)[i] * p.real(fl_name)[i] : 0.0;
                gens[d].s_flicker[k].push_back(std::min(s_fl, s_tot));
                gens[d].s_white[k].push_back(std::max(0.0, s_tot - s_fl));
            }
        }
    }
    return gens;
}

struct SensRun {
    double f0 = 0, fp = 0, fm = 0, k_i = 0, vr = 0;
    double seconds = 0;
};

SensRun run_sensitivity(const Context& cx, int band, double vctrl, double pg_ic, const VcoNoiseOptions& o) {
    const double t1 = kStart + kSensWindow, t2 = t1 + kSensSettle + kSensWindow, t_end = t2 + kSensSettle + kSensWindow;
    const double e = 20e-12;
    Vars v;
    for (int i = 0; i < 4; ++i) v["b" + std::to_string(i)] = band_level(cx, band, i);
    v["vctrl"] = num(vctrl);
    v["kick_pwl"] = "0 0";
    v["kick_node"] = "a2r";
    v["pg_ic"] = num(pg_ic);
    v["istep_pwl"] = "0 0 " + num(t1) + " 0 " + num(t1 + e) + " " + num(o.i_step) + " " + num(t2) + " " + num(o.i_step) + " " +
                     num(t2 + e) + " " + num(-o.i_step);
    v["save_extra"] = "";
    v["tstop"] = num(t_end + 20e-12);
    v["tmax"] = num(kSensTmax);
    RunResult run = cx.run("vco_isf", v, o.tag + "_sens");
    SensRun r;
    r.seconds = run.seconds;
    const meas::Plot& tr = run.data.plot("transient");
    const Vec& time = tr.scale();
    if (time.empty() || time.back() < t_end) throw Error("vco noise: the sensitivity run ends early");
    const std::vector<Vec> trains = ring_trains(tr, kStart);
    r.f0 = 1 / meas::fit_period(trains, kStart, t1);
    r.fp = 1 / meas::fit_period(trains, t1 + kSensSettle, t2);
    r.fm = 1 / meas::fit_period(trains, t2 + kSensSettle, t_end);
    r.k_i = (r.fp - r.fm) / (2 * o.i_step);
    r.vr = meas::time_mean(time, tr.real("v(xvco.vr)"), kStart, t1);
    if (!(r.k_i > 0)) throw Error("vco noise: the ring's frequency does not rise with its supply current (K_I = " + num(r.k_i) + " Hz/A)");
    return r;
}

struct SupplyNoise {
    Vec f_hz, s_header, s_vi;
    double pk = 0, pg = 0;  // V, the operating point's filter input and header gate
    double seconds = 0;
};

SupplyNoise run_supply_noise(const Context& cx, int band, double vctrl, double vr, const VcoNoiseOptions& o,
                             const std::string& tag) {
    Vars v;
    for (int i = 0; i < 4; ++i) v["b" + std::to_string(i)] = band_level(cx, band, i);
    v["vctrl"] = num(vctrl);
    v["vr"] = num(vr);
    v["vnode"] = num(vr / 2);
    const std::string raw = tag + ".raw", raw_op = tag + "_op.raw";
    v["raw"] = raw;
    v["raw_op"] = raw_op;
    RunOptions ro;
    ro.pass_r = false;
    ro.read_raw = false;
    std::remove((cx.dir() + "/" + raw).c_str());
    std::remove((cx.dir() + "/" + raw_op).c_str());
    RunResult run = cx.run("vco_supply_noise", v, tag, ro);
    SupplyNoise r;
    r.seconds = run.seconds;
    const meas::RawFile ro_f = meas::read_raw(cx.dir() + "/" + raw_op);
    const meas::Plot& op = ro_f.plot("Operating Point");
    r.pk = op.real("v(xvco.pk)").at(0);
    r.pg = op.real("v(xvco.pg)").at(0);
    if (!(r.pk > 0 && r.pk < cx.vdd())) throw Error("vco noise: the supply run's operating point has pk = " + num(r.pk) + " V");
    const meas::RawFile rf = meas::read_raw(cx.dir() + "/" + raw);
    const meas::Plot& p = rf.plot("Noise Spectral");
    r.f_hz = p.scale();
    r.s_header.assign(r.f_hz.size(), 0.0);
    r.s_vi.assign(r.f_hz.size(), 0.0);
    int n_vi = 0, n_header = 0;
    for (const std::string& d : device_names(p)) {
        if (d.rfind("n.xvco.xs", 0) == 0 || d.rfind("n.xvco.xb", 0) == 0) continue;  // the ring: its own source
        const bool vi = kViDevices.count(d) > 0;
        (vi ? n_vi : n_header)++;
        const Vec& s = p.real("onoise_" + d);
        for (std::size_t i = 0; i < r.f_hz.size(); ++i) (vi ? r.s_vi : r.s_header)[i] += s[i] * s[i];
    }
    if (n_vi != static_cast<int>(kViDevices.size()))
        throw Error("vco noise: the supply noise run lists " + std::to_string(n_vi) + " of the V-I stage's " +
                    std::to_string(kViDevices.size()) + " devices (spice/vco.sp changed?)");
    if (n_header < 10) throw Error("vco noise: the supply noise run lists too few of the bias path's devices");
    return r;
}

}  // namespace

VcoNoiseResult measure_vco_noise(const Context& cx, int band, double vctrl_v) {
    return measure_vco_noise(cx, band, vctrl_v, VcoNoiseOptions{});
}

VcoNoiseResult measure_vco_noise(const Context& cx, int band, double vctrl_v, const VcoNoiseOptions& o) {
    if (band < 0 || band > 15) throw Error("vco noise: band out of range");
    if (o.kicks < 20 || o.kicks > 50) throw Error("vco noise: 20 to 50 kicks");
    if (o.cycle_points < 8) throw Error("vco noise: at least 8 points of the cycle");
    const auto w0 = std::chrono::steady_clock::now();
    const double c0 = core_seconds();

    KickRun kr;
    SensRun sr;
    SupplyNoise sn;
    std::vector<meas::CycleNoise> gens;
    std::vector<std::string> gen_names;
    Vec f_ring;
    double ring_s = 0;
    // the filter's operating point first (vr at a guess: pk does not depend on it), so that the
    // transients start pg there; then the sensitivity run, whose f spaces the kicks and whose vr
    // the supply noise run holds
    const SupplyNoise pre = run_supply_noise(cx, band, vctrl_v, 0.57 * cx.vdd(), o, o.tag + "_supply_op");
    sr = run_sensitivity(cx, band, vctrl_v, pre.pk, o);
    const std::vector<std::function<void()>> tasks = {
        [&] {
            kr = run_kicks(cx, band, vctrl_v, sr.f0, pre.pk, o);
            gens = run_ring_noise(cx, band, kr, o, f_ring, gen_names, ring_s);
        },
        [&] { sn = run_supply_noise(cx, band, vctrl_v, sr.vr, o, o.tag + "_supply"); }};
    run_parallel(tasks, Context::jobs());
    if (f_ring != sn.f_hz) throw Error("vco noise: the ring's and the supply's noise runs have different offsets");

    VcoNoiseResult r;
    r.band = band;
    r.vctrl_v = vctrl_v;
    r.f_osc_hz = kr.f;
    r.vr_v = kr.vr;
    r.i_ring_a = kr.i_ring;
    r.q_max_c = kr.i_ring / (kRingNodes * kr.f);
    r.kick_q_c = o.kick_q;
    r.kicks = kr.shifts;
    r.isf = meas::isf_from_kicks(kr.shifts, o.kick_q);
    r.gamma_rms = meas::cycle_rms(r.isf) * r.q_max_c;
    r.gamma_dc = meas::cycle_mean(r.isf) * r.q_max_c;
    r.k_i_hz_per_a = sr.k_i;
    r.f_sens_hz = sr.f0;
    r.sens_curvature = 0.5 * (sr.fp + sr.fm) / sr.f0 - 1;
    r.cycle_points = o.cycle_points;

    model::NoiseSource ring, header, vi;
    ring.name = "vco_ring";
    header.name = "vco_bias_header";
    vi.name = "vco_vi_mirror";
    for (model::NoiseSource* s : {&ring, &header, &vi}) {
        s->entry = model::NoiseSource::Entry::Vco;
        s->f_hz = f_ring;
    }
    // the PMOS devices of the stages (sources on vr): their current returns through vr, whose ISF is
    // taken as its DC value 2 pi K_I; the NMOS devices' sources and the banks' lines are fixed rails
    for (std::size_t d = 0; d < gens.size(); ++d) {
        const std::string& n = gen_names[d];
        const bool stage = n.rfind("n.xst.", 0) == 0 || n.rfind("n.xnx.", 0) == 0;
        const std::string dev = n.substr(n.rfind('.') + 1);
        if (stage && (dev == "n1" || dev == "n3" || dev == "n5" || dev == "n7")) gens[d].h_return = kTwoPi * sr.k_i;
    }
    r.h_vr = kTwoPi * sr.k_i;
    ring.s_phi = meas::ring_s_phi(r.isf, gens, f_ring, kRingNodes);
    header.s_phi = meas::current_s_phi(sr.k_i, sn.s_header, f_ring);
    vi.s_phi = meas::current_s_phi(sr.k_i, sn.s_vi, f_ring);
    r.sources = {ring, header, vi};
    r.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - w0).count();
    r.core_s = core_seconds() - c0;
    return r;
}

}  // namespace rannoch::bench
