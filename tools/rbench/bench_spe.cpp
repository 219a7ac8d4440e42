// spe: static phase error at N = 16 with mismatch, untrimmed: refbuf, pfd, cp, lpf and bias on
// transistors, closed through the oscillator's gain measured on transistors in the same run at
// this corner; the reference spur from the control voltage's ripple at lock.
//
// 1. Oscillator (benches/spe_vco.sp): vco with the bias block, loaded by div2 and outbuf's input
//    stage, two control voltages a run (byp low: the filtered bias at its operating point, as in
//    lock); from band 2 (the 4.8 GHz band of the osc bench's table at tt and ff; 1 at ss), step
//    bands until 4.8 GHz falls inside vwin's window (0.25 V .. vdd - 0.25 V), then measure the gain
//    kvco and the control voltage v0 of 4.8 GHz from a pair of voltages 40 mV apart whose centre
//    lies within 40 mV of it. The oscillator bench's sweep (vco_table.hpp, run_vco_sweep) would
//    give the same gain but sweeps every band over the window: 160-200 s a corner (runs/osc-ci.txt)
//    against 7-25 s for these one to three probes, which the bench's 5-minute budget can't spare.
// 2. The pump code for N = 16 is the logic's reset value (its registers, read through the Verilated
//    controller, rannoch/param_sources.hpp); the filter is spice/lpf.sp with the parameters of its
//    instance in spice/pll.sp.
// 3. For each seed 1..kSeeds (every transistor's delvtrand drawn by Context::mismatch_alters), and
//    first for the nominal seed 0 (no mismatch) when the environment sets RANNOCH_SPE_NOMINAL=1 (a
//    design-time run; the bench's five minutes a corner don't hold an eleventh seed at this
//    machine's load):
//    a. the pump's I_up and I_dn at v0 and the pump code (benches/spe_pump.sp, pump_table.cpp);
//    b. open-loop search (benches/spe_search.sp): vctrl held at v0, fb's phase stepped cycle by
//       cycle (a warm-up cycle, then two phases 24 ps apart); the zero of the net pump charge per
//       cycle against fb's phase gives the equilibrium. The first seed's search is centred on the
//       nominal seed's zero when it ran, else on zero phase; every other seed's on the mean of the
//       seeds' zeros so far; a search is made again, centred on its result, when the zero lies
//       outside its two steps (+-12 ps);
//    c. closed run (benches/spe_loop.sp): lpf in, fb from the behavioural oscillator and divider
//       (gain kvco, 4.8 GHz at v0), started at that equilibrium with vctrl and C1 at v0; the phase
//       error at the PFD's inputs must hold (span and drift over the judged cycles); its mean is the
//       seed's static phase error, and the ripple of vctrl at 300 MHz over those cycles gives the
//       reference spur with kvco. A run that does not hold is made once more from its own mean
//       phase error (the open-loop zero can be a few ps off the closed equilibrium); when that one
//       does not hold either, a third from the equilibrium that the two give by a secant (see
//       run_seed), and the last run is judged.
//    Largest time step 10 ps in b and c, as in every deck with the PFD or the pump on transistors
//    (40 ps before: a coarse step can stop ngspice where a 10 ps step runs through, and a stop is a
//    fact about the deck, not the circuit; runs/spe-times.txt holds the cost of each), and 2 ps over
//    the 250 ps of the PFD's delay chains' run after each falling reference edge (the decks' step
//    window, benches/step_window.va: at ff a coarser step there stopped the runs of several seeds,
//    docs/notes/spe-ff-closed-stop.md).
//    The seeds' runs go at once, at most $RANNOCH_JOBS ngspice runs (when unset half the cores, 1 to 3; driver.hpp,
//    run_parallel): the searches one after another (each needs the zeros before it), each seed's
//    closed run as soon as its search has ended, the pumps at any time; the figures are printed
//    after the runs in the serial order, so RANNOCH_JOBS=1 and 3 print the same.
// Figures: static_error_ps (|mean|, once per seed 1..kSeeds), spur_dbc (once per seed 1..kSeeds),
// static_error_nominal_ps (seed 0, when run; signed: the offset that mismatch does not explain), and
// per seed sK: static_error_signed_ps_sK (fb lagging positive), pump_share_ps_sK (up's high
// pulse width minus dnb's low pulse width at the pump's pins, which drive its vctrl switches, over
// the judged cycles: the width difference the pump needs for zero net charge, zero for an ideal
// pump), pfd_share_ps_sK (the rest: the PFD's and its input edges' skew), hold_span_ps_sK,
// hold_drift_ps_per_cycle_sK, zero_charge_phase_ps_sK, search_gain_ua_sK, closed_restarts_sK,
// iup_ua_sK, idn_ua_sK, updn_mismatch_pct_sK, ripple_uv_sK, seed_wall_s_sK; and band, vctrl_lock_v,
// kvco_ghz_per_v, icp_code, vco_wall_s, numerics_retries (decks run again with Sparse 1.3 or a 10 ps
// step, pump_table.hpp), wall_s.
#include <algorithm>
#include <atomic>
#include <cctype>
#include <chrono>
#include <exception>
#include <functional>
#include <future>
#include <memory>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "driver.hpp"
#include "pump_table.hpp"
#include "rannoch/controller.hpp"
#include "rannoch/meas.hpp"
#include "rannoch/netlist.hpp"
#include "rannoch/param_sources.hpp"
#include "rannoch/spe.hpp"

namespace {

using rannoch::bench::Context;
using rannoch::bench::RunOptions;
using rannoch::bench::run_parallel;
using rannoch::bench::Vars;
using rannoch::meas::Error;
using rannoch::meas::Slope;
using rannoch::meas::Vec;
namespace meas = rannoch::meas;
namespace bench = rannoch::bench;

constexpr double kFref = 300e6;
constexpr double kTref = 1.0 / kFref;
constexpr int kN = 16;
constexpr double kFout = kN * kFref;  // 4.8 GHz
constexpr int kSeeds = 10;
constexpr int kFirstBand = 2;         // 4.8 GHz's band in the osc bench's table at tt and ff (1 at ss)
constexpr double kBandStep = 1.075;   // the band bank's near-geometric step (code up = slower)
constexpr double kVwinMargin = 0.25;  // vwin's thresholds: 0.25 V and vdd - 0.25 V
constexpr double kProbeHalf = 0.02;   // half the voltage step of the gain probe
constexpr double kTen = 0.35e-9;      // cp_en rises (before the first reference edge at tref/4)
constexpr double kTmax = 10e-12;      // largest step of the PFD decks outside their step window (see the header)
constexpr double kSearchStep = 12e-12; // the search's phase steps, seconds of fb's edge: inside the
                                       // PFD's dead zone (both outputs pulse; 20-40 ps wide at ff, more
                                       // elsewhere) around a zero within the seeds' spread
constexpr int kClosedCycles = 7;      // reference edges in the closed run
constexpr int kClosedCyclesLong = 21; // the last closed run, when three short ones did not hold: about
                                      // one R C1 at ff (docs/notes/spe-ff-closed-stop.md, "Hold")
constexpr int kJudged = 5;            // the last cycles judged for the hold and the mean
constexpr double kHoldSpan = 1.5e-12; // the phase error must stay within this span over them ...
constexpr double kHoldDrift = 0.15e-12;  // ... and drift less than this a cycle

std::atomic<int> g_retries{0};  // decks run a second time with other numerics (pump_table.hpp; counted from every task)
int g_icp_code = 0; // the logic's pump code for N = 16
std::string g_lpf_params;  // the lpf instance's parameters in spice/pll.sp ("name=value ...")

std::string num(double x) {
    char b[40];
    std::snprintf(b, sizeof b, "%.9g", x);
    return b;
}

// ---- 1. the oscillator's gain near 4.8 GHz --------------------------------------------------

struct VcoProbe {
    double fa = 0, fb = 0;  // Hz at va, vb
    double seconds = 0;
};

VcoProbe vco_probe(const Context& cx, int band, double va, double vb, const std::string& tag) {
    const double vdd = cx.vdd();
    Vars v;
    for (int b = 0; b < 4; ++b) v["band" + std::to_string(b)] = (band >> b) & 1 ? "{vdd}" : "0";
    v["va"] = num(va);
    v["vb"] = num(vb);
    v["raw"] = tag + ".raw";
    RunOptions opt;
    opt.pass_r = false;
    opt.raw_name = tag + ".raw";
    const auto run = cx.run("spe_vco", v, tag, opt);
    const auto& tr = run.data.plot("transient");
    const Vec ck = meas::edge_times(tr.scale(), tr.real("v(ckp)"), Slope::Rising, vdd / 2, 0.1 * vdd);
    // the control voltage steps at 1.2 ns (deck); windows leave the ring's start and the step
    const Vec a = meas::window(ck, 0.5e-9, 1.2e-9), b = meas::window(ck, 1.5e-9, 2.4e-9);
    // one whole period in each window at least (0.7 ns: about 3.4 periods at 4.8 GHz, 2 at 2.9 GHz)
    if (a.size() < 2 || b.size() < 2)
        throw Error("spe: the oscillator gave too few edges in probe " + tag + " (band " + std::to_string(band) + ")");
    VcoProbe p;
    p.fa = 1.0 / meas::periods(a).mean;
    p.fb = 1.0 / meas::periods(b).mean;
    p.seconds = run.seconds;
    return p;
}

struct VcoPoint {
    int band = 0;
    double v0 = 0;    // control voltage of 4.8 GHz
    double kvco = 0;  // Hz/V at v0
    double seconds = 0;
};

VcoPoint find_vco_point(const Context& cx) {
    const double vdd = cx.vdd();
    const double vlo = kVwinMargin, vhi = vdd - kVwinMargin, vmid = vdd / 2;
    VcoPoint out;
    int band = kFirstBand, nprobe = 0;
    double va = vmid - kProbeHalf, vb = vmid + kProbeHalf;
    for (int iter = 0; iter < 8; ++iter) {
        const VcoProbe p = vco_probe(cx, band, va, vb, "vco" + std::to_string(nprobe++));
        out.seconds += p.seconds;
        const double k = (p.fb - p.fa) / (vb - va);
        if (!(k > 0)) throw Error("spe: the oscillator's gain is not positive (" + num(k) + " Hz/V, band " + std::to_string(band) + ")");
        const double v0 = va + (kFout - p.fa) / k;
        // near enough: the 4.8 GHz point within twice the half-step of the pair's centre (the gain
        // read up to 40 mV from it: a few % of kvco, which sets only the closed run's dynamics
        // and the spur's estimate; v0 from the line, about 1 mV off by the curve's bend)
        const bool near = std::fabs(v0 - 0.5 * (va + vb)) <= 2 * kProbeHalf;
        if (v0 >= vlo && v0 <= vhi) {
            if (near) {
                out.band = band;
                out.v0 = v0;
                out.kvco = k;
                return out;
            }
            va = v0 - kProbeHalf;  // re-centre the pair on the 4.8 GHz point
            vb = v0 + kProbeHalf;
            continue;
        }
        // outside the window: step bands by the predicted number of codes (code up = slower)
        const double fmid = 0.5 * (p.fa + p.fb);
        int step = static_cast<int>(std::lround(std::log(fmid / kFout) / std::log(kBandStep)));
        if (step == 0) step = v0 > vhi ? -1 : 1;
        const int nb = std::min(15, std::max(0, band + step));
        if (nb == band)
            throw Error("spe: no band reaches 4.8 GHz inside the control window at this corner (band " +
                        std::to_string(band) + ": " + num(p.fa * 1e-9) + " GHz at " + num(va) + " V, " +
                        num(p.fb * 1e-9) + " GHz at " + num(vb) + " V)");
        band = nb;
        va = vmid - kProbeHalf;
        vb = vmid + kProbeHalf;
    }
    throw Error("spe: the search for the oscillator's 4.8 GHz point did not converge in 8 probes");
}

// ---- 2. per seed ---------------------------------------------------------------------------

Vars code_vars() {
    Vars v;
    for (int b = 0; b < 4; ++b) v["icp" + std::to_string(b)] = (g_icp_code >> b) & 1 ? "{vdd}" : "0";
    return v;
}

// Runs a deck with the seed's mismatch alters in its control block and the raw file it writes.
rannoch::bench::RunResult run_seeded(const Context& cx, const std::string& deck, Vars vars, std::uint64_t seed,
                                     const std::string& tag) {
    vars["raw"] = tag + ".raw";
    vars["alters"] = "";
    vars["numerics"] = "method=trap klu";
    const std::string plain = cx.render(deck, vars, tag + ".plain.sp");
    vars.erase("numerics");
    vars["alters"] = cx.mismatch_alters(plain, seed);
    RunOptions opt;
    opt.pass_r = false;
    opt.raw_name = tag + ".raw";
    bool retried = false;
    auto run = bench::run_with_fallback(cx, deck, vars, tag, opt, &retried);
    if (retried) ++g_retries;
    return run;
}

// Phase errors at the PFD's inputs, one per reference edge after t_from (fb lagging positive).
Vec pfd_phase_errors(const meas::Plot& tr, double vdd, double t_from, Vec* ref_out = nullptr) {
    const Vec& t = tr.scale();
    const Vec ref = meas::edge_times(t, tr.real("v(ref)"), Slope::Rising, vdd / 2, 0.1 * vdd, t_from);
    const Vec fb = meas::edge_times(t, tr.real("v(fb)"), Slope::Rising, vdd / 2, 0.1 * vdd, t_from - 0.5 * kTref);
    if (ref.empty() || fb.empty()) throw Error("spe: no reference or fb edge at the PFD's inputs");
    if (ref_out) *ref_out = ref;
    return meas::phase_errors(ref, fb);
}

struct Search {
    double theta0 = 0;   // fb's phase offset (cycles) of zero net charge
    double phi0 = 0;     // the phase error at the PFD there (s)
    double gain = 0;     // net charge's slope against the phase error (A)
    double dphi_dtheta = 0;  // the phase error's slope against theta (s a cycle; about -tref)
    double seconds = 0;
};

// One search run: cycle 0 at theta_c (warm-up), then theta_c - d and theta_c + d.
Search search_once(const Context& cx, double v0, double theta_c, std::uint64_t seed, const std::string& tag) {
    const double vdd = cx.vdd();
    const double d = kSearchStep / kTref;
    const std::vector<double> th = {theta_c, theta_c - d, theta_c + d};
    // theta for fb's edge k (at about (k + 1/4) tref) changes in the middle of fb's low half before
    // it, at k tref, over 40 ps
    std::string pwl = "0 " + num(th[0]);
    for (std::size_t k = 1; k < th.size(); ++k) {
        const double tk = k * kTref;
        pwl += " " + num(tk - 20e-12) + " " + num(th[k - 1]) + " " + num(tk + 20e-12) + " " + num(th[k]);
    }
    // the last reference edge near (n - 1 + 1/4) tref plus refbuf's delay; its window ends 0.3 tref
    // later, long after its pulses (about 0.15 ns)
    const double tstop = (th.size() - 1 + 0.25 + 0.4) * kTref;
    Vars v = code_vars();
    v["vctrl"] = num(v0);
    v["t_en"] = num(kTen);
    v["t_ref_shift"] = "0";
    v["theta_pwl"] = pwl;
    v["tstop"] = num(tstop);
    v["tmax"] = num(kTmax);
    const auto run = run_seeded(cx, "spe_search", v, seed, tag);
    const auto& tr = run.data.plot("transient");
    Vec ref;
    const Vec pe = pfd_phase_errors(tr, vdd, 0.5 * kTref / 4, &ref);
    if (pe.size() != th.size())
        throw Error("spe: " + std::to_string(pe.size()) + " reference edges in search " + tag + ", expected " +
                    std::to_string(th.size()));
    // the charge of each cycle: from half a period before its reference edge to half after
    Vec bounds;
    for (double r : ref) bounds.push_back(std::max(tr.scale().front(), r - 0.5 * kTref));
    bounds.push_back(ref.back() + 0.3 * kTref);
    // on sample times: the holding source's current rings from step to step after each pulse
    // (trapezoidal integration), and a bound interpolated inside that ringing was off by up to
    // 0.13 fC at ff (docs/notes/cp-spe-real-vco.md)
    const Vec q = meas::window_charges(tr.scale(), tr.real("i(vvc)"), meas::snap_to_samples(tr.scale(), bounds));
    const Vec x_th(th.begin() + 1, th.end()), x_pe(pe.begin() + 1, pe.end()), y_q(q.begin() + 1, q.end());
    Search s;
    // a later fb (larger phase error) gives more up charge; a larger theta moves fb earlier
    s.theta0 = meas::zero_crossing(x_th, y_q, -1);
    s.gain = meas::line_fit(x_pe, y_q).slope;
    const meas::LineFit pe_of_theta = meas::line_fit(x_th, x_pe);
    s.phi0 = pe_of_theta.intercept + pe_of_theta.slope * s.theta0;
    s.dphi_dtheta = pe_of_theta.slope;
    if (!(s.dphi_dtheta < 0)) throw Error("spe: fb's phase does not move earlier with theta in search " + tag);
    s.seconds = run.seconds;
    return s;
}

struct Closed {
    meas::Hold hold{};
    double width_diff = 0;  // s, up's pulse width minus dn's at the pump's pins, mean over the judged cycles
    double ripple = 0;   // V, peak at 300 MHz
    double seconds = 0;
    Vec pe;
};

Closed closed_run(const Context& cx, double v0, double kvco, double theta0, std::uint64_t seed, const std::string& tag,
                  int cycles = kClosedCycles) {
    const double vdd = cx.vdd();
    Vars v = code_vars();
    v["t_en"] = num(kTen);
    v["t_ref_shift"] = "0";
    v["v0"] = num(v0);
    v["kvn"] = num(kvco / kN);
    v["theta0"] = num(theta0);
    v["lpf_params"] = g_lpf_params;
    v["tstop"] = num((cycles - 1 + 0.25 + 0.35) * kTref);  // the last edge's pulses end about 0.15 ns after it
    v["tmax"] = num(kTmax);
    const auto run = run_seeded(cx, "spe_loop", v, seed, tag);
    const auto& tr = run.data.plot("transient");
    Vec ref;
    Closed c;
    c.pe = pfd_phase_errors(tr, vdd, 0.5 * kTref / 4, &ref);
    if (c.pe.size() != static_cast<std::size_t>(cycles))
        throw Error("spe: " + std::to_string(c.pe.size()) + " reference edges in closed run " + tag + ", expected " +
                    std::to_string(cycles));
    const Vec judged(c.pe.end() - kJudged, c.pe.end());
    c.hold = meas::hold_stats(judged);
    // vctrl's ripple over the judged cycles: a whole number of periods, from half a period before
    // the first judged reference edge
    const double t0 = ref[ref.size() - kJudged] - 0.5 * kTref;
    const double t1 = t0 + (kJudged - 1) * kTref;
    c.ripple = meas::tone_amplitude(tr.scale(), tr.real("v(vctrl)"), kFref, t0, t1);
    // the PFD's pulses at the pump's pins over the judged cycles: up (the gate of the pump's up
    // switch driver) high and dnb (the dn switch driver's) low; their width difference is what the
    // pump needs for zero net charge (its share of the static error)
    const auto pu = meas::pulses(tr.scale(), tr.real("v(up)"), vdd / 2, 0.1 * vdd);
    Vec dn_on = tr.real("v(dnb)");
    for (double& x : dn_on) x = vdd - x;
    const auto pd = meas::pulses(tr.scale(), dn_on, vdd / 2, 0.1 * vdd);
    const Vec judged_ref(ref.end() - kJudged, ref.end());
    c.width_diff = meas::stats(meas::width_differences(judged_ref, pu, pd, 0.25 * kTref, 0.5 * kTref)).mean;
    c.seconds = run.seconds;
    return c;
}

// The pump code for N = 16 as the logic holds it after reset.
int logic_icp_code() {
    rannoch::model::ControllerMaker rtl = rannoch::model::find_controller("rtl");
    if (!rtl) throw Error("spe: the pump code is the logic's; no controller 'rtl' is linked");
    rannoch::model::CornerParams none;
    std::unique_ptr<rannoch::model::Controller> c = rtl(none);
    return rannoch::model::icp_codes_from_logic(*c)[3];
}

// The parameters of the one lpf instance in spice/pll.sp, as written there ("" when it has none).
std::string pll_lpf_params(const Context& cx) {
    const meas::Netlist net = meas::parse_netlist_files({cx.root() + "/spice/pll.sp"}, false);
    auto it = net.subckts.find("pll");
    if (it == net.subckts.end()) throw Error("spe: spice/pll.sp defines no subcircuit pll");
    std::string out;
    int found = 0;
    for (const meas::Element& e : it->second.elements) {
        std::string m = e.model;
        for (char& ch : m) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
        if ((e.name.empty() || (e.name[0] != 'X' && e.name[0] != 'x')) || m != "lpf") continue;
        ++found;
        for (const auto& kv : e.params) out += " " + kv.first + "=" + kv.second;
    }
    if (found != 1) throw Error("spe: spice/pll.sp has " + std::to_string(found) + " lpf instances, expected one");
    return out;
}

// A seed's three stages (0: nominal), each its own task: the pump's currents at the lock point, the
// open-loop search, and the closed run from the search's zero. Only the search depends on other
// seeds (its centre is the mean of the earlier seeds' zeros), and the closed run on its own seed's
// search; the pump depends on nothing but the oscillator's point.
struct SeedPump {
    bench::PumpRun run;
    meas::UpDn ud{};
};

struct SeedSearch {
    Search se;
    double seconds = 0;  // both searches when the second ran
};

struct SeedClosed {
    Closed c;
    int restarts = 0;
    bool held = false;
};

// a. pump currents at the lock point
SeedPump seed_pump(const Context& cx, const VcoPoint& vp, int s) {
    SeedPump r;
    r.run = bench::measure_pump(cx, {{g_icp_code, vp.v0}}, {}, s, "pump_s" + std::to_string(s));
    r.ud = meas::up_dn(r.run.points[0].i_up, r.run.points[0].i_dn);
    return r;
}

// b. open-loop search (again, centred on its result, when the zero lies outside its steps)
SeedSearch seed_search(const Context& cx, const VcoPoint& vp, int s, double theta_c) {
    const std::string sk = "_s" + std::to_string(s);
    SeedSearch r;
    r.se = search_once(cx, vp.v0, theta_c, s, "search" + sk);
    r.seconds += r.se.seconds;
    if (std::fabs(r.se.theta0 - theta_c) * kTref > kSearchStep) {
        r.se = search_once(cx, vp.v0, r.se.theta0, s, "search2" + sk);
        r.seconds += r.se.seconds;
    }
    return r;
}

bool holds(const Closed& x) { return !(x.hold.span > kHoldSpan || std::fabs(x.hold.drift_per_cycle) > kHoldDrift); }

// c. closed run from that equilibrium. The open-loop zero can lie a few ps from the closed
//    run's equilibrium (the per-cycle charges carry some 0.02 fC of numerical noise, and vctrl
//    rides on the filter), and seven cycles hold only part of the loop's settling from there
//    (its slow pole is R C1), so the judged cycles may still drift: when the phase error does
//    not hold, the run is made once more from its own mean phase error. When that one does not
//    hold either, the two runs give the equilibrium by a secant: every run starts with the
//    oscillator on frequency and only the phase differs, so the judged mean is, to first
//    order, eq + a (p - eq) for a start p (the first cycle's phase error) with one a; the
//    third run starts at that eq and is judged. When that one does not hold either (the loop's
//    slow settling runs on past seven cycles: ff seed 3 drifted 0.25 ps a cycle after its three
//    runs), a last run of kClosedCyclesLong cycles from the last run's start is judged on its
//    last kJudged cycles.
SeedClosed seed_closed(const Context& cx, const VcoPoint& vp, int s, const Search& se) {
    const std::string sk = "_s" + std::to_string(s);
    SeedClosed r;
    Closed& c = r.c;
    c = closed_run(cx, vp.v0, vp.kvco, se.theta0, s, "closed" + sk);
    double seconds = c.seconds;
    if (!holds(c)) {
        const Closed c1 = c;
        const double theta1 = se.theta0 + (c1.hold.mean - c1.pe.front()) / se.dphi_dtheta;
        c = closed_run(cx, vp.v0, vp.kvco, theta1, s, "closed2" + sk);
        seconds += c.seconds;
        r.restarts = 1;
        double theta_last = theta1;
        const double dp = c.pe.front() - c1.pe.front();
        if (!holds(c) && std::fabs(dp) > 0.1e-12) {
            const double a = (c.hold.mean - c1.hold.mean) / dp;
            if (std::isfinite(a) && a < 0.9) {
                const double eq = (c1.hold.mean - a * c1.pe.front()) / (1 - a);
                const double theta2 = theta1 + (eq - c.pe.front()) / se.dphi_dtheta;
                c = closed_run(cx, vp.v0, vp.kvco, theta2, s, "closed3" + sk);
                seconds += c.seconds;
                r.restarts = 2;
                theta_last = theta2;
            }
        }
        if (!holds(c)) {
            c = closed_run(cx, vp.v0, vp.kvco, theta_last, s, "closed4" + sk, kClosedCyclesLong);
            seconds += c.seconds;
            r.restarts = 3;
        }
    }
    c.seconds = seconds;  // every closed run of the seed
    r.held = holds(c);
    return r;
}

// One seed's figures, in the order of the stages; a run that did not hold prints no static error
// (and the phase errors per cycle on stderr). Returns whether it held.
bool print_seed(const Context& cx, int s, const SeedPump& pu, const SeedSearch& sr, const SeedClosed& cl) {
    const std::string sk = "_s" + std::to_string(s);
    cx.figure("iup_ua" + sk, pu.run.points[0].i_up * 1e6);
    cx.figure("idn_ua" + sk, pu.run.points[0].i_dn * 1e6);
    cx.figure("updn_mismatch_pct" + sk, pu.ud.mismatch_pct);
    cx.figure("zero_charge_phase_ps" + sk, sr.se.phi0 * 1e12);
    cx.figure("search_gain_ua" + sk, sr.se.gain * 1e6);
    const Closed& c = cl.c;
    cx.figure("closed_restarts" + sk, cl.restarts);
    cx.figure("hold_span_ps" + sk, c.hold.span * 1e12);
    cx.figure("hold_drift_ps_per_cycle" + sk, c.hold.drift_per_cycle * 1e12);
    cx.figure("ripple_uv" + sk, c.ripple * 1e6);
    cx.figure("seed_wall_s" + sk, pu.run.seconds + sr.seconds + c.seconds);  // its ngspice runs' time
    if (!cl.held) {
        std::string errs;
        for (double e : c.pe) errs += " " + num(e * 1e12);
        std::fprintf(stderr, "spe: seed %d: the phase error did not hold (ps, per cycle):%s\n", s, errs.c_str());
        return false;  // no static error for a run that did not settle
    }
    cx.figure("static_error_signed_ps" + sk, c.hold.mean * 1e12);
    // static error = pump's share + PFD's share: the pulses' width difference at the pump's pins,
    // and the rest (the PFD's and its input edges' skew between its two paths)
    cx.figure("pump_share_ps" + sk, c.width_diff * 1e12);
    cx.figure("pfd_share_ps" + sk, (c.hold.mean - c.width_diff) * 1e12);
    return true;
}

void bench_spe(Context& cx) {
    const auto t_start = std::chrono::steady_clock::now();
    g_icp_code = logic_icp_code();
    g_lpf_params = pll_lpf_params(cx);
    // 1. the oscillator
    const VcoPoint vp = find_vco_point(cx);
    cx.figure("band", vp.band);
    cx.figure("vctrl_lock_v", vp.v0);
    cx.figure("kvco_ghz_per_v", vp.kvco * 1e-9);
    cx.figure("icp_code", g_icp_code);
    cx.figure("vco_wall_s", vp.seconds);

    // 2. the seeds with mismatch, each search centred on the mean of the zeros so far; first the nominal
    //    seed 0 when RANNOCH_SPE_NOMINAL=1 (a design-time run: it costs a seed's time, and the
    //    bench's five minutes a corner do not hold it at this machine's load)
    const char* nom = std::getenv("RANNOCH_SPE_NOMINAL");
    const bool nominal = nom && std::string(nom) == "1";
    if (nom && *nom && !nominal && std::string(nom) != "0")
        throw Error("spe: RANNOCH_SPE_NOMINAL must be 0 or 1, not '" + std::string(nom) + "'");
    std::vector<int> seeds;
    if (nominal) seeds.push_back(0);
    for (int s = 1; s <= kSeeds; ++s) seeds.push_back(s);
    const std::size_t n = seeds.size();

    // The stages run as tasks (run_parallel, at most Context::jobs() ngspice runs at once), listed
    // so that a task waits only for tasks listed before it (which have then started, so the wait
    // always ends): the first search, every pump, then each search followed by the closed run of
    // the seed before. The searches stay one after another, each centred as in a serial run (the
    // nominal seed's zero for seed 1 when it ran, else zero; then the mean of the zeros of seeds
    // 1..k-1), while the closed runs and pumps fill the other jobs. Every figure is printed after
    // the runs, seed by seed, in the serial run's order.
    std::vector<SeedPump> pumps(n);
    std::vector<SeedSearch> searches(n);
    std::vector<SeedClosed> closed(n);
    std::vector<char> pumps_ok(n, 0), closed_ok(n, 0);  // set by each task as its last step
    std::vector<std::promise<void>> searched(n);
    std::vector<std::shared_future<void>> search_done;
    for (auto& pr : searched) search_done.push_back(pr.get_future().share());
    auto search_task = [&](std::size_t i) {
        return [&, i] {
            try {
                double theta_c = 0;
                if (i > 0) {
                    search_done[i - 1].get();  // rethrows the earlier search's failure
                    if (seeds[i - 1] == 0) {
                        theta_c = searches[i - 1].se.theta0;  // after the nominal seed: its zero
                    } else {
                        std::vector<double> zeros;  // the seeds' zeros so far, nominal seed excluded
                        for (std::size_t j = 0; j < i; ++j)
                            if (seeds[j] != 0) zeros.push_back(searches[j].se.theta0);
                        for (double z : zeros) theta_c += z / zeros.size();
                    }
                }
                searches[i] = seed_search(cx, vp, seeds[i], theta_c);
                searched[i].set_value();
            } catch (...) {
                searched[i].set_exception(std::current_exception());
                throw;
            }
        };
    };
    auto closed_task = [&](std::size_t i) {
        return [&, i] {
            search_done[i].get();
            closed[i] = seed_closed(cx, vp, seeds[i], searches[i].se);
            closed_ok[i] = 1;
        };
    };
    std::vector<std::function<void()>> tasks;
    tasks.push_back(search_task(0));
    for (std::size_t i = 0; i < n; ++i) tasks.push_back([&, i] {
            pumps[i] = seed_pump(cx, vp, seeds[i]);
            pumps_ok[i] = 1;
        });
    for (std::size_t i = 1; i < n; ++i) {
        tasks.push_back(search_task(i));
        tasks.push_back(closed_task(i - 1));
    }
    tasks.push_back(closed_task(n - 1));
    const int jobs = Context::jobs();
    std::fprintf(stderr, "spe: %zu seeds' runs, at most %d ngspice runs at once (RANNOCH_JOBS)\n", n, jobs);

    // the seeds' figures in order, up to the first seed with a failed task (as a serial run prints
    // them before it stops), then the failure
    std::exception_ptr failure;
    try {
        run_parallel(tasks, jobs);
    } catch (...) {
        failure = std::current_exception();
    }
    std::vector<std::string> unsettled;
    for (std::size_t i = 0; i < n; ++i) {
        if (!pumps_ok[i] || !closed_ok[i]) break;
        const int s = seeds[i];
        const bool held = print_seed(cx, s, pumps[i], searches[i], closed[i]);
        if (!held) {
            unsettled.push_back(std::to_string(s));
            continue;
        }
        if (s == 0) {
            cx.figure("static_error_nominal_ps", closed[i].c.hold.mean * 1e12);
            continue;
        }
        cx.figure("static_error_ps", std::fabs(closed[i].c.hold.mean) * 1e12);
        cx.figure("spur_dbc", meas::ripple_spur_dbc(closed[i].c.ripple, vp.kvco, kFref));
    }
    if (failure) std::rethrow_exception(failure);
    cx.figure("numerics_retries", g_retries.load());
    cx.figure("wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count());
    if (!unsettled.empty()) {
        std::string list;
        for (const auto& u : unsettled) list += " " + u;
        throw Error("spe: the closed run did not hold its phase error for seed(s)" + list +
                    " (span > " + num(kHoldSpan * 1e12) + " ps or drift > " + num(kHoldDrift * 1e12) + " ps a cycle)");
    }
}

}  // namespace

RBENCH_REGISTER("spe", "static phase error with mismatch seeds, closed through the measured oscillator gain; reference spur",
                bench_spe);
