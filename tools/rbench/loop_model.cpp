// The model's side of the loop bench's step comparison (loop_parts.hpp: measure_model_side): the loop
// model's parameters at this corner for the settling run's start, each measured in this run on
// transistors or read from the design's files.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "loop_parts.hpp"
#include "pfd_transfer.hpp"
#include "pump_table.hpp"
#include "rannoch/meas.hpp"
#include "rannoch/pfd.hpp"
#include "rannoch/tables.hpp"
#include "rannoch/lock_runs.hpp"
#include "rannoch/param_sources.hpp"

namespace rannoch::bench {

using meas::Error;
using meas::Slope;
using meas::Vec;

namespace {

constexpr double kT = 1.0 / 300e6;
constexpr double kTedge = 25e-12;        // the reference source's edges (benches/loop_pfd.sp)
constexpr double kFbEdge = 20e-12;       // fb's source edges
constexpr double kRefbufGuess = 20e-12;  // for placing fb's edges; the phase errors are measured
constexpr double kFbDriver = 12e-12;     // fb's half edge and its 1 kOhm into the PFD's input
constexpr int kWarm = 1;                 // cycles at zero error before the plan
constexpr double kWindowOffset = 10e-12; // pfd_cycles' window start after each pair's first edge
// the PFD run's charge tolerance: the settling run's 3e-16 C stopped this deck at tt in its second
// cycle (zero error, both outputs pulsing: "Timestep too small"); 1e-16 C ran it (largest step 50 ps
// then; 10 ps now, kLoopTmax)
constexpr double kPfdChgtol = 1e-16;
constexpr int kGrid = 41;                // the model's oscillator table: points over the law's span

// The phase errors at the PFD's pins (targets, s, fb lagging positive): the settling run's span
// (a start near +100 ps, settling through zero to a few ps), both signs and the dead zone. Each
// cycle of this deck costs about as much as a settling cycle (6 s at tt), so the list is short.
const std::vector<double>& pfd_plan() {
    static const std::vector<double> p = {-40e-12, -10e-12, -3e-12, 0.0, 3e-12, 10e-12, 40e-12, 110e-12};
    return p;
}

}  // namespace

LoopPfd measure_loop_pfd(const Context& cx, int icp_code, double vctrl0, double tmax, double chgtol) {
    if (icp_code < 1 || icp_code > 15) throw Error("loop: pump code " + std::to_string(icp_code) + " outside 1..15");
    const double vdd = cx.vdd(), vh = vdd / 2;
    std::vector<double> targets(kWarm, 0.0);
    for (double p : pfd_plan()) targets.push_back(p);
    targets.push_back(0.0);  // the trailing pair closes the last cycle's window
    const std::size_t n = targets.size();
    const double t_ref = 0.25 * kT;
    std::string pwl = "0 0";
    for (std::size_t k = 0; k < n; ++k) {
        const double pin = t_ref + k * kT + kTedge / 2 + kRefbufGuess + targets[k];
        const double r = pin - kFbDriver;
        pwl += " " + num(r) + " 0 " + num(r + kFbEdge) + " {vdd} " + num(r + kT / 2) + " {vdd} " +
               num(r + kT / 2 + kFbEdge) + " 0";
    }
    Vars v;
    for (int b = 0; b < 4; ++b) v["icp" + std::to_string(b)] = (icp_code >> b) & 1 ? "{vdd}" : "0";
    v["t_ref"] = num(t_ref);
    v["t_cpen"] = num(0.4 * t_ref);
    v["fb_pwl"] = pwl;
    v["vctrl0"] = num(vctrl0);
    v["tstop"] = num(t_ref + (n - 1) * kT + 0.5 * kT);
    v["tmax"] = num(tmax);
    v["options"] = "chgtol=" + num(chgtol);
    // KLU first, Sparse when the operating point fails; a 10 ps largest step when the transient
    // stops on "Timestep too small" (pump_table.hpp: run_with_fallback)
    RunResult run = run_with_fallback(cx, "loop_pfd", v, "model_pfd", RunOptions{});
    const auto& tr = run.data.plot("transient");
    const Vec& t = tr.scale();
    const Vec ref = meas::edge_times(t, tr.real("v(ref)"), Slope::Rising, vh, 0.1 * vdd);
    const Vec fb = meas::edge_times(t, tr.real("v(fb)"), Slope::Rising, vh, 0.1 * vdd);
    const Vec src = meas::edge_times(t, tr.real("v(refsrc)"), Slope::Rising, vh, 0.1 * vdd);
    if (ref.size() != n || fb.size() != n || src.size() != n)
        throw Error("loop: the PFD's transfer run shows " + std::to_string(ref.size()) + " reference and " +
                    std::to_string(fb.size()) + " fb edges at the pins, " + std::to_string(n) + " placed");
    LoopPfd out;
    out.seconds = run.seconds;
    out.refbuf_s = ref.front() - src.front();
    const std::vector<meas::PfdCycle> all = meas::pfd_cycles(t, tr.real("v(ref)"), tr.real("v(fb)"), tr.real("v(up)"),
                                                             tr.real("v(dn)"), tr.real("i(vsns)"), vdd, kWindowOffset, n - 1);
    out.cycles.assign(all.begin() + kWarm, all.end());
    out.transfer = pfd_transfer(out.cycles);
    const double tb = t.back() - 0.2 * kT;
    auto mean_end = [&](const char* name) {
        const Vec& y = tr.real(name);
        double s = 0;
        int c = 0;
        for (std::size_t k = 0; k < t.size(); ++k)
            if (t[k] >= tb) {
                s += y[k];
                ++c;
            }
        if (c == 0) throw Error(std::string("loop: no sample of ") + name + " at the end of the PFD's transfer run");
        return s / c;
    };
    out.vmid_v = mean_end("v(vmid)");
    out.vlo_v = mean_end("v(vlo)");
    out.vhi_v = mean_end("v(vhi)");
    return out;
}

ModelSide measure_model_side(const Context& cx, const VcoLaw& law, const Preset& pre, const std::array<int, 4>& icp_codes,
                             const model::Filter& filt, double tmax, double wide_lo, double wide_hi) {
    const int icp = icp_codes[3];
    const double vdd = cx.vdd();
    ModelSide m;
    model::CornerParams& p = m.params;
    p.corner = cx.corner();
    p.origin = "loop bench (tools/rbench/loop_model.cpp), corner " + cx.corner() +
               ": oscillator from the law measured in this run, pump and PFD from this run's decks, filter from the netlist";
    p.vdd = vdd;
    p.temp_c = cx.temp();
    p.f_ref_hz = 1 / kT;

    // oscillator: the law's fits on one grid over the span every measured band shares; bands
    // without a law get 0 Hz (the held logic never leaves the preset band, which has one). Widened
    // (wide_lo < wide_hi): the preset band alone, on [wide_lo, wide_hi]
    const bool wide = wide_lo < wide_hi;
    double lo = -1e9, hi = 1e9;
    for (int b = 0; b < 16; ++b)
        if (law.have[b] && (!wide || b == pre.band)) {
            lo = std::max(lo, law.v_lo[b]);
            hi = std::min(hi, law.v_hi[b]);
        }
    if (!law.have[pre.band] || !(hi > lo)) throw Error("loop: the law gives the model no span of vctrl");
    if (wide && (wide_lo < lo - 1e-9 || wide_hi > hi + 1e-9))
        throw Error("loop: the model's widened span " + num(wide_lo) + " .. " + num(wide_hi) + " V lies outside band " +
                    std::to_string(pre.band) + "'s measured law (" + num(lo) + " .. " + num(hi) + " V)");
    const double g_lo = wide ? wide_lo : lo, g_hi = wide ? wide_hi : hi;
    for (int k = 0; k < kGrid; ++k) p.vco.vctrl.push_back(g_lo + (g_hi - g_lo) * k / (kGrid - 1));
    for (int b = 0; b < 16; ++b)
        for (double v : p.vco.vctrl) p.vco.f_hz[b].push_back(law.have[b] && (!wide || b == pre.band) ? law.fit[b](v) : 0.0);
    p.vco_bias = {};  // the settling run's oscillator is the law with its bias settled

    // pump: the pump bench's function at the preset code, at the window's ends and the preset
    // (widened: six points evenly over the span, and the preset)
    std::vector<double> grid = {lo};
    if (wide)
        for (int k = 1; k < 5; ++k) grid.push_back(lo + (hi - lo) * k / 5);
    grid.push_back(hi);
    if (pre.vctrl - lo > 2e-3 && hi - pre.vctrl > 2e-3) grid.push_back(pre.vctrl);
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end(), [](double a, double b) { return b - a < 2e-3; }), grid.end());
    std::vector<std::pair<int, double>> pts;
    for (double v : grid) pts.emplace_back(icp, v);
    const PumpRun pr = measure_pump(cx, pts, {pre.vctrl}, 0, "model_pump");
    m.pump_seconds = pr.seconds;
    p.pump.vctrl = grid;
    for (int c = 0; c < 16; ++c) {
        p.pump.i_up[c].assign(grid.size(), 0.0);
        p.pump.i_dn[c].assign(grid.size(), 0.0);
    }
    for (std::size_t g = 0; g < grid.size(); ++g) {
        p.pump.i_up[icp][g] = pr.points[g].i_up;
        p.pump.i_dn[icp][g] = pr.points[g].i_dn;
    }
    p.pump.leak_a = pr.leak_a.at(0);
    m.i_up = model::interp(grid, p.pump.i_up[icp], pre.vctrl);
    m.i_dn = model::interp(grid, p.pump.i_dn[icp], pre.vctrl);

    // PFD: its transfer from this run's own deck, with the settling run's loads and step control
    m.pfd = measure_loop_pfd(cx, icp, pre.vctrl, tmax, kPfdChgtol);
    p.pfd = m.pfd.transfer;

    p.filter = filt;
    // delays: refbuf's from the PFD run; the settling run's dividers are its behavioural
    // oscillator, whose edge is fb's (through the same driver as the PFD run's fb), so div_s = 0
    p.delays.refbuf_s = m.pfd.refbuf_s;
    p.delays.div_s = 0;
    // bias: settled from the start and preset off in the comparison (the model's start-up and
    // preset times are not used, so they are 0); vmid and vwin's thresholds from the PFD run
    p.bias.vmid_v = m.pfd.vmid_v;
    p.bias.vlo_v = m.pfd.vlo_v;
    p.bias.vhi_v = m.pfd.vhi_v;
    p.bias.t_settle_s = 0;
    p.bias.t_preset_s = 0;
    // lockwin: the held logic reads no `wide`; 0 is not used
    p.lockwin.tau_s = 0;
    p.icp_code = icp_codes;
    return m;
}

}  // namespace rannoch::bench

// ---- `rbench loop-model`: the model's side alone, for design work (not a sign-off bench): the law,
// the preset and the model's parameters as the loop bench measures them, then the model's response
// to a 100 ps step from the preset, printed cycle by cycle. No settling run, no comparison.
namespace {

void bench_loop_model(rannoch::bench::Context& cx) {
    namespace bench = rannoch::bench;
    namespace model = rannoch::model;
    const double vdd = cx.vdd();
    model::ControllerMaker rtl = model::find_controller("rtl");
    if (!rtl) throw rannoch::meas::Error("loop-model: no controller 'rtl' is linked");
    model::CornerParams none;
    std::unique_ptr<model::Controller> c = rtl(none);
    const std::array<int, 4> codes = model::icp_codes_from_logic(*c);
    const bench::VcoLaw law = bench::measure_vco_law(cx, 16 * 300e6, 0.25, vdd - 0.25);
    const bench::Preset pre = bench::choose_preset(law, 16 * 300e6, 0.25, vdd - 0.25);
    const model::Filter filt = model::filter_from_netlist(cx.root() + "/spice/lpf.sp", cx.root() + "/spice/pll.sp", cx.rfac(),
                                                          cx.cfac(), cx.cwl(), cx.cwx());
    const bench::ModelSide ms = bench::measure_model_side(cx, law, pre, codes, filt, bench::kLoopTmax);
    model::StepStart s;
    s.band = pre.band;
    s.icp_code = codes[3];
    s.vctrl_v = pre.vctrl;
    s.phi0_s = 100e-12;
    const auto rec = model::step_response(ms.params, s, 120);
    cx.figure("band", pre.band);
    cx.figure("vctrl_preset_v", pre.vctrl);
    cx.figure("model_pump_up_ua", ms.i_up * 1e6);
    cx.figure("model_pump_dn_ua", ms.i_dn * 1e6);
    cx.figure("model_refbuf_delay_ps", ms.pfd.refbuf_s * 1e12);
    for (std::size_t k = 0; k < ms.params.pfd.phi_s.size(); ++k)
        std::printf("loop-model: pfd phi %.2f ps: up %.2f ps, dn %.2f ps\n", ms.params.pfd.phi_s[k] * 1e12,
                    ms.params.pfd.t_up_s[k] * 1e12, ms.params.pfd.t_dn_s[k] * 1e12);
    for (const auto& r : rec) std::printf("loop-model: t %.3f ns phase error %.3f ps\n", r.t * 1e9, r.phase_error_s * 1e12);
    cx.figure("model_parts_wall_s", ms.pump_seconds + ms.pfd.seconds);
}

}  // namespace

RBENCH_REGISTER("loop-model", "the loop bench's model side alone, for design work: law, preset, parameters, a 100 ps step",
                bench_loop_model);
