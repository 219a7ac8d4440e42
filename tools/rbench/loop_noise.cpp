// loop_noise: the loop's own noise sources on transistors (see loop_noise.hpp).
#include "loop_noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <string>

#include "rannoch/jitter.hpp"
#include "rannoch/raw.hpp"
#include "rannoch/tables.hpp"
#include "rannoch/wave.hpp"

namespace rannoch::bench {

using meas::Error;

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr double kBoltzmann = 1.380649e-23;
constexpr double kPumpRh = 10;        // ohm: benches/noise_pump.sp's Rh (the current's sense)
constexpr double kNoiseLo = 1e3;      // Hz: the .noise sweeps' bottom (below the band's 10 kHz)
constexpr double kEdgeNoiseHi = 1e12; // Hz: the edge and pump sweeps' top (past the nodes' poles)
constexpr double kHoldOn = 1e-3, kHoldOff = 1e15;  // ohm: a hold closed and open
constexpr double kRefT0 = 0.5e-9;     // the edge deck's first reference edge
constexpr double kDivLead = 0.19e-9;  // the divider path's edges lie within this before fb's edge
                                      // (111 / 162 / 78 ps at tt / ss / ff, blocks_meas.hpp), and the
                                      // oscillator's previous falling edge before it
// The transient: ref's first edge (0.5 ns and refbuf's 13-22 ps) and the dividers' second ck2 rising
// edge (at about 0.59 ns), fb's first rising edge (the counter starts at its terminal count; at tt
// its stages' slopes matched those of the edge a count later to 0.1 %, and the clock stages' at the
// second ck2 edge, where the first ck2 edge's ckl was 8 % slower: a design-time run of this deck).
constexpr double kTranStop = 0.75e-9;

std::string num(double x) {
    char b[40];
    std::snprintf(b, sizeof b, "%.9g", x);
    return b;
}

// The onoise_spectrum of a noise plot, squared: V^2/Hz.
void spectrum(const meas::Plot& pl, std::vector<double>& f, std::vector<double>& s, const std::string& what) {
    f = pl.scale();
    s.clear();
    for (double v : pl.real("onoise_spectrum")) s.push_back(v * v);
    if (f.size() < 2) throw Error(what + ": the noise sweep holds fewer than two points");
    for (std::size_t k = 0; k < f.size(); ++k)
        if (!(s[k] > 0) || !std::isfinite(s[k])) throw Error(what + ": noise density " + num(s[k]) + " at " + num(f[k]) + " Hz");
}

std::vector<const meas::Plot*> plots_named(const meas::RawFile& r, const std::string& prefix) {
    std::vector<const meas::Plot*> out;
    for (const meas::Plot& p : r.plots) {
        std::string n = p.plotname;
        std::transform(n.begin(), n.end(), n.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
        if (n.rfind(prefix, 0) == 0) out.push_back(&p);
    }
    return out;
}

double reset_on_time(const model::CornerParams& p) {
    // the PFD's on-times at zero phase error: at lock both outputs pulse for the reset pulse
    const double up = model::interp(p.pfd.phi_s, p.pfd.t_up_s, 0.0);
    const double dn = model::interp(p.pfd.phi_s, p.pfd.t_dn_s, 0.0);
    const double on = 0.5 * (up + dn);
    if (!(on > 0) || !(on < 0.5 / p.f_ref_hz)) throw Error("pump noise: the PFD's on-time at zero error is " + num(on * 1e12) + " ps");
    return on;
}

}  // namespace

std::vector<double> source_grid() {
    model::JitterBand b;
    b.points_per_decade = 20;
    return model::band_grid(b);
}

// ---- stages ------------------------------------------------------------------------------

const std::vector<EdgeStage>& refbuf_stages() {
    static const std::vector<EdgeStage> s = {
        {"refbuf.r1", "xrb.r1", "r1", false, "rin", {}},
        {"refbuf.ref", "ref", "ref", true, "r1", {}},
    };
    return s;
}

const std::vector<EdgeStage>& divider_stages() {
    // the oscillator's falling edge (ckp) to fb rising: div2 toggles on ckn rising (qb rises with
    // ck2); fbdiv's state flip-flop 2 takes mb through its slave gate as ckl rises, q = s2 = fb's
    // level. Every other node of the path stays held at its level before the edge (noise_edge.sp:
    // div2's x high, so it evaluates y low; fbdiv's mb low, s2 low), but the earlier stages' outputs,
    // which have switched when a later stage switches (ckn high for qb's stage, ckb low for s's ...).
    static const std::vector<EdgeStage> s = {
        {"div2.ckn", "xd2.ckn", "ckn", true, "ckp", {}},
        {"div2.y", "xd2.y", "y", false, "ckn", {}},
        {"div2.qb", "xd2.qb", "qb", true, "y", {{"ckn", 1.0}}},
        {"div2.qo", "xd2.qo", "qo", false, "qb", {{"ckn", 1.0}, {"y", 0.0}}},
        {"div2.ck2", "ck2", "ck2", true, "qo", {{"ckn", 1.0}, {"y", 0.0}, {"qb", 1.0}}},
        {"fbdiv.ckb", "xfb.ckb", "ckb", false, "ck2", {}},
        {"fbdiv.ckl", "xfb.ckl", "ckl", true, "ckb", {}},
        {"fbdiv.s", "xfb.xf2.s", "s", false, "ckl", {{"ckb", 0.0}}},
        {"fbdiv.q", "xfb.s2", "s2", true, "s", {{"ckb", 0.0}, {"ckl", 1.0}}},
        {"fbdiv.qn", "xfb.s2b", "s2b", false, "s2", {{"ckb", 0.0}, {"ckl", 1.0}, {"s", 0.0}}},
        {"fbdiv.fb", "fb", "fb", true, "s2b", {{"ckb", 0.0}, {"ckl", 1.0}, {"s", 0.0}, {"s2", 1.0}}},
    };
    return s;
}

// ---- pump --------------------------------------------------------------------------------

PumpNoise measure_pump_noise(const Context& cx, const model::CornerParams& p, const model::OperatingPoint& op) {
    const int code = op.icp_code;
    if (code < 1 || code > 15) throw Error("pump noise: code " + std::to_string(code) + " outside 1..15");
    const std::string raw = "noise_pump.raw";
    Vars v = {{"b0", std::to_string(code & 1)},       {"b1", std::to_string((code >> 1) & 1)},
              {"b2", std::to_string((code >> 2) & 1)}, {"b3", std::to_string((code >> 3) & 1)},
              {"vctrl", num(op.vctrl_v)},             {"vdd", num(cx.vdd())},
              {"raw", raw},                           {"noise_top", num(kEdgeNoiseHi)}};
    RunOptions o;
    o.pass_r = false;
    o.raw_name = raw;
    const RunResult r = cx.run("noise_pump", v, "noise_pump", o);
    const auto ops = plots_named(r.data, "operating point");
    const auto ns = plots_named(r.data, "noise spectral");
    if (ops.size() != 2 || ns.size() != 1)
        throw Error("pump noise: " + std::to_string(ops.size()) + " operating points and " + std::to_string(ns.size()) +
                    " noise spectra in " + r.raw + " (2 and 1 expected)");
    PumpNoise out;
    out.seconds = r.seconds;
    out.vbn_v = ops[1]->real("v(xcp.vbn)").at(0);
    out.net_a = ops[1]->real("i(vvc)").at(0);
    if (std::fabs(out.vbn_v - ops[0]->real("v(xcp.vbn)").at(0)) > 1e-3)
        throw Error("pump noise: the sinks' gate moved from " + num(ops[0]->real("v(xcp.vbn)").at(0)) + " V to " + num(out.vbn_v) +
                    " V under its hold");
    std::vector<double> f, s;
    spectrum(*ns[0], f, s, "pump noise");
    for (double& x : s) x /= kPumpRh * kPumpRh;  // V^2/Hz across Rh -> A^2/Hz
    out.on_s = reset_on_time(p);
    const double duty = out.on_s * p.f_ref_hz;
    out.noise_1mhz = std::sqrt(model::loglog_interp(f, s, 1e6));
    out.source.name = "pump";
    out.source.entry = model::NoiseSource::Entry::Reference;
    for (double fg : source_grid()) {
        const double si = model::gated_current_density(f, s, duty, p.f_ref_hz, fg);
        out.source.f_hz.push_back(fg);
        out.source.s_phi.push_back(model::pump_to_reference_phase(si, op.icp_a));
    }
    return out;
}

// ---- filter ------------------------------------------------------------------------------

FilterNoise measure_filter_noise(const Context& cx, const model::CornerParams& p, const model::OperatingPoint& op) {
    const std::string raw = "noise_filter.raw";
    Vars v = {{"vctrl", num(op.vctrl_v)}, {"vmid", num(p.bias.vmid_v)}, {"raw", raw}};
    RunOptions o;
    o.pass_r = false;
    o.raw_name = raw;
    const RunResult r = cx.run("noise_filter", v, "noise_filter", o);
    const auto ns = plots_named(r.data, "noise spectral");
    if (ns.size() != 1) throw Error("filter noise: " + std::to_string(ns.size()) + " noise spectra in " + r.raw + " (1 expected)");
    std::vector<double> f, s;
    spectrum(*ns[0], f, s, "filter noise");
    FilterNoise out;
    out.seconds = r.seconds;
    const double t_k = p.temp_c + 273.15;
    const double expect = 4 * kBoltzmann * t_k * p.filter.r_ohm * model::filter_resistor_transfer(p.filter, 1e5);
    out.check = model::loglog_interp(f, s, 1e5) / expect;
    out.source.name = "filter_r";
    out.source.entry = model::NoiseSource::Entry::Vco;
    for (double fg : source_grid()) {
        out.source.f_hz.push_back(fg);
        out.source.s_phi.push_back(model::vctrl_to_vco_phase(model::loglog_interp(f, s, fg), op.kvco_hz_per_v, fg));
    }
    return out;
}

// ---- edges -------------------------------------------------------------------------------

namespace {

// The holds' resistors, every one closed (all of the path held at its start) or opened.
std::string all_holds(const std::vector<std::string>& names, bool close) {
    std::string s;
    for (const std::string& h : names) s += "alter rh_" + h + " = " + num(close ? kHoldOn : kHoldOff) + "\n";
    return s;
}

// Freeze a stage (every hold closed before): its output's hold opened, the switched inputs moved, its
// swept input at `level` (or left for a DC sweep when level < 0); undo puts them back.
std::string freeze_lines(const EdgeStage& st, double vdd, double level, const std::map<std::string, double>& start, bool undo) {
    std::string s = "alter rh_" + st.out_hold + " = " + num(undo ? kHoldOn : kHoldOff) + "\n";
    for (const auto& [h, frac] : st.fixed) s += "alter vh_" + h + " dc = " + num((undo ? start.at(h) : frac) * vdd) + "\n";
    if (undo) s += "alter vh_" + st.sweep + " dc = " + num(start.at(st.sweep) * vdd) + "\n";
    else if (level >= 0) s += "alter vh_" + st.sweep + " dc = " + num(level) + "\n";
    return s;
}

// noise_edge_op.sp's holds and their levels before the edges (fractions of vdd)
const std::map<std::string, double>& hold_start() {
    static const std::map<std::string, double> m = {
        {"rin", 0}, {"r1", 1}, {"ref", 0}, {"ckp", 1}, {"ckn", 0}, {"x", 1}, {"y", 1}, {"qb", 0}, {"qo", 1},
        {"ck2", 0}, {"ckb", 1}, {"ckl", 0}, {"mb", 0}, {"s", 1}, {"s2", 0}, {"s2b", 1}, {"fb", 0},
        {"m0", 1}, {"mb0", 0}, {"sl0", 1}, {"q0", 0}, {"m1", 1}, {"mb1", 0}, {"sl1", 1}, {"q1", 0}, {"m2", 1}};
    return m;
}

}  // namespace

EdgeNoise measure_edge_noise(const Context& cx, const model::CornerParams& p) {
    const double vdd = cx.vdd(), mid = vdd / 2;
    std::vector<EdgeStage> all = refbuf_stages();
    const std::vector<EdgeStage>& dv = divider_stages();
    all.insert(all.end(), dv.begin(), dv.end());
    const std::size_t n_ref = refbuf_stages().size();

    // (a) the transient with the real loads (the stages' slopes), then each stage's DC sweep (its
    // switching point) on the frozen-stage deck
    const RunResult ra = cx.run("noise_edge", {{"tstop", num(kTranStop)}}, "noise_edge_tran");
    const std::string raw_a = "noise_edge_dc.raw";
    std::string a;
    std::vector<std::string> names;
    for (const auto& [h, lvl] : hold_start()) names.push_back(h);
    for (const EdgeStage& st : all) {
        if (!hold_start().count(st.out_hold) || !hold_start().count(st.sweep)) throw Error("edge noise: stage " + st.name + " names no hold");
        for (const auto& [h, frac] : st.fixed)
            if (!hold_start().count(h)) throw Error("edge noise: stage " + st.name + " names no hold " + h);
    }
    a += all_holds(names, true);
    for (const EdgeStage& st : all) {
        a += freeze_lines(st, vdd, -1, hold_start(), false);
        a += "dc vh_" + st.sweep + " 0 " + num(vdd) + " 1m\nwrite " + raw_a + " v(" + st.out + ")\n";
        a += freeze_lines(st, vdd, -1, hold_start(), true);
    }
    RunOptions o;
    o.pass_r = false;
    o.raw_name = raw_a;
    const RunResult rd = cx.run("noise_edge_op", {{"analyses", a}}, "noise_edge_dc", o);
    const auto trs = plots_named(ra.data, "transient");
    const auto dcs = plots_named(rd.data, "dc transfer");
    if (trs.size() != 1 || dcs.size() != all.size())
        throw Error("edge noise: " + std::to_string(trs.size()) + " transients in " + ra.raw + " and " + std::to_string(dcs.size()) +
                    " DC sweeps in " + rd.raw + " (1 and " + std::to_string(all.size()) + " expected)");
    const meas::Plot& tr = *trs[0];
    // anchors: fb's first rising edge (the stages from the counter's slave on) and ck2's second
    // rising edge (the clock stages, div2 and fbdiv's clock buffer, which switch every ck2 cycle)
    const auto rising_edges = [&](const std::string& node) {
        const auto& t = tr.scale();
        const auto& y = tr.real(node);
        std::vector<double> e;
        for (std::size_t k = 0; k + 1 < t.size(); ++k)
            if (y[k] < mid && y[k + 1] >= mid) e.push_back(t[k]);
        return e;
    };
    const std::vector<double> fb_edges = rising_edges("v(fb)"), ck2_edges = rising_edges("v(ck2)");
    if (fb_edges.empty() || ck2_edges.size() < 2)
        throw Error("edge noise: fb rose " + std::to_string(fb_edges.size()) + " and ck2 " + std::to_string(ck2_edges.size()) +
                    " times in the transient (at least 1 and 2 expected: the dividers do not divide; " + ra.raw + ")");
    const double t_fb = fb_edges[0], t_ck2 = ck2_edges[1];
    EdgeNoise out;
    out.seconds = ra.seconds + rd.seconds;
    std::vector<StageNoise> stages;
    for (std::size_t i = 0; i < all.size(); ++i) {
        const EdgeStage& st = all[i];
        StageNoise sn;
        sn.name = st.name;
        const bool after_fb = st.out_hold == "s" || st.out_hold == "s2" || st.out_hold == "s2b" || st.out_hold == "fb";
        const double t0 = i < n_ref ? kRefT0 - 0.1e-9 : (after_fb ? t_fb : t_ck2) - kDivLead;
        try {
            sn.slope_v_per_s = meas::crossing_slope(tr.scale(), tr.real("v(" + st.out + ")"),
                                                    st.rising ? meas::Slope::Rising : meas::Slope::Falling, mid, t0);
            sn.threshold_v = meas::first_crossing(dcs[i]->scale(), dcs[i]->real("v(" + st.out + ")"), mid);
        } catch (const Error& e) {
            throw Error("edge noise, stage " + st.name + ": " + e.what() + " (" + ra.raw + ", " + rd.raw + ")");
        }
        stages.push_back(sn);
    }

    // (b) each stage frozen at its switching point: its operating point and its output's noise
    const std::string raw_b = "noise_edge_noise.raw";
    std::string b = all_holds(names, true);
    for (std::size_t i = 0; i < all.size(); ++i) {
        const EdgeStage& st = all[i];
        b += freeze_lines(st, vdd, stages[i].threshold_v, hold_start(), false);
        b += "op\nwrite " + raw_b + " v(" + st.out + ")\n";
        b += "noise v(" + st.out + ") vh_" + st.sweep + " dec 10 " + num(kNoiseLo) + " " + num(kEdgeNoiseHi) + "\n";
        // the noise analysis ends in its totals' plot; the spectrum is the plot before it
        b += "setplot previous\nwrite " + raw_b + " onoise_spectrum\n";
        b += freeze_lines(st, vdd, -1, hold_start(), true);
    }
    o.raw_name = raw_b;
    const RunResult rb = cx.run("noise_edge_op", {{"analyses", b}}, "noise_edge_noise", o);
    out.seconds += rb.seconds;
    const auto ops = plots_named(rb.data, "operating point");
    const auto ns = plots_named(rb.data, "noise spectral");
    if (ops.size() != all.size() || ns.size() != all.size())
        throw Error("edge noise: " + std::to_string(ops.size()) + " operating points and " + std::to_string(ns.size()) +
                    " noise spectra in " + rb.raw + " (" + std::to_string(all.size()) + " each expected)");
    for (std::size_t i = 0; i < all.size(); ++i) {
        StageNoise& sn = stages[i];
        sn.v_out_v = ops[i]->real("v(" + all[i].out + ")").at(0);
        // the frozen point must be the switching point: within 10 % of vdd of vdd / 2
        if (std::fabs(sn.v_out_v - mid) > 0.1 * vdd)
            throw Error("edge noise: " + sn.name + " sits at " + num(sn.v_out_v) + " V when frozen, not near " + num(mid) + " V");
        spectrum(*ns[i], sn.f_hz, sn.s_v, "edge noise, " + sn.name);
        sn.sigma_s = std::sqrt(model::integrate_power_law(sn.f_hz, sn.s_v)) / std::fabs(sn.slope_v_per_s);
        (i < n_ref ? out.refbuf_stages : out.divider_stages).push_back(sn);
    }
    // the sources: the stages' sampled timing noise, summed, in rad of the reference
    const auto make = [&](const std::string& name, const std::vector<StageNoise>& st) {
        model::NoiseSource src;
        src.name = name;
        src.entry = model::NoiseSource::Entry::Reference;
        for (double fg : source_grid()) {
            double s_t = 0;
            for (const StageNoise& sn : st) s_t += model::sampled_edge_timing(sn.f_hz, sn.s_v, sn.slope_v_per_s, p.f_ref_hz, fg);
            src.f_hz.push_back(fg);
            src.s_phi.push_back(model::timing_to_reference_phase(s_t, p.f_ref_hz));
        }
        return src;
    };
    out.refbuf = make("refbuf", out.refbuf_stages);
    out.dividers = make("dividers", out.divider_stages);
    return out;
}

}  // namespace rannoch::bench
