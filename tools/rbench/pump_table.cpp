// pump_table: the charge pump's currents into vctrl on transistors (see pump_table.hpp).
#include "pump_table.hpp"

#include <algorithm>
#include <chrono>

#include <cmath>
#include <cstdio>

#include "rannoch/meas.hpp"
#include "rannoch/spe.hpp"

namespace rannoch::bench {

using meas::Error;

namespace {

// The pulse plan of benches/spe_pump.sp (its .param line): both-pulses at a1, a2 and up-alone pulses
// at a3, a4, of widths w1, w2 (the sources' 20 ps edges add the same to each width).
constexpr double kA1 = 0.15e-9, kA2 = 0.45e-9, kA3 = 0.75e-9, kA4 = 1.05e-9;
constexpr double kW1 = 60e-12, kW2 = 120e-12;
constexpr double kStop = 1.35e-9;  // each point's transient
constexpr double kTmax = 5e-12;    // largest step

std::string num(double x) {
    char b[40];
    std::snprintf(b, sizeof b, "%.9g", x);
    return b;
}

std::string code_lines(int code, double vdd) {
    std::string s;
    for (int b = 0; b < 4; ++b) s += "alter vc" + std::to_string(b) + " dc = " + ((code >> b) & 1 ? num(vdd) : "0") + "\n";
    return s;
}

}  // namespace

RunResult run_with_fallback(const Context& cx, const std::string& deck, Vars vars, const std::string& tag,
                            const RunOptions& opt, bool* retried, bool sparse_first) {
    if (retried) *retried = false;
    const std::string first = sparse_first ? "method=trap sparse" : "method=trap klu";
    const std::string other = sparse_first ? "method=trap klu" : "method=trap sparse";
    vars["numerics"] = first;
    std::string numerics, suffix;
    // the failed attempt's wall time is added to the retry's seconds, so that a bench's ngspice time
    // counts both runs (at ff the pump table's first attempt lost 54-61 s before its retry)
    const auto t0 = std::chrono::steady_clock::now();
    double lost = 0;
    try {
        return cx.run(deck, vars, tag, opt);
    } catch (const Error& e) {
        lost = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        const std::string m = e.what();
        const bool op = m.find("op failed") != std::string::npos || m.find("initial timepoint") != std::string::npos ||
                        m.find("operating point") != std::string::npos;
        const bool step = m.find("imestep too small") != std::string::npos;
        if (op) {
            numerics = other;
            suffix = sparse_first ? "_klu" : "_sparse";
        } else if (step && vars.count("tmax")) {
            numerics = first;
            suffix = "_step2";
            vars["tmax"] = "2e-12";
        } else {
            throw;
        }
        std::fprintf(stderr, "rbench %s: %s: %s; running it again with %s\n", cx.bench().c_str(), tag.c_str(),
                     op ? (sparse_first ? "no operating point with Sparse 1.3" : "no operating point with KLU")
                        : "the transient stopped (timestep too small)",
                     op ? (sparse_first ? "KLU" : "Sparse 1.3") : "a 2 ps largest step");
    }
    vars["numerics"] = numerics;
    RunOptions o2 = opt;
    if (!o2.raw_name.empty()) {
        // the deck writes its raw file itself: point it at the retry's name
        const std::string old_raw = o2.raw_name;
        o2.raw_name = tag + suffix + ".raw";
        for (auto& [k, v] : vars) {
            std::size_t pos = 0;
            while ((pos = v.find(old_raw, pos)) != std::string::npos) {
                v.replace(pos, old_raw.size(), o2.raw_name);
                pos += o2.raw_name.size();
            }
        }
    }
    if (retried) *retried = true;
    RunResult r = cx.run(deck, vars, tag + suffix, o2);
    r.seconds += lost;
    return r;
}

std::vector<double> pump_grid(double vdd, int n) {
    if (n < 2) throw Error("pump_grid: fewer than two points");
    const double lo = 0.2, hi = vdd - 0.2;
    if (!(hi > lo)) throw Error("pump_grid: no control window at vdd = " + num(vdd));
    std::vector<double> g;
    for (int k = 0; k < n; ++k) g.push_back(lo + (hi - lo) * k / (n - 1));
    return g;
}

PumpRun measure_pump(const Context& cx, const std::vector<std::pair<int, double>>& points,
                     const std::vector<double>& leak_vctrl, std::uint64_t seed, const std::string& tag) {
    if (points.empty()) throw Error("measure_pump: no points");
    const double vdd = cx.vdd();
    const std::string raw = tag + ".raw";
    std::string lines;
    for (const auto& [code, v] : points) {
        if (code < 1 || code > 15) throw Error("measure_pump: code " + std::to_string(code) + " outside 1..15");
        lines += code_lines(code, vdd);
        lines += "alter vvc dc = " + num(v) + "\n";
        lines += "tran 1p " + num(kStop) + " 0 " + num(kTmax) + "\n";
        lines += "write " + raw + " i(vvc)\n";
    }
    std::string leak;
    for (double v : leak_vctrl) leak += "alter vvc dc = " + num(v) + "\nop\nwrite " + raw + " i(vvc)\n";
    Vars vars{{"points", lines}, {"leak_points", leak}, {"alters", ""}};
    if (seed > 0) {
        Vars plain_vars = vars;
        plain_vars["numerics"] = "method=trap sparse";
        const std::string plain = cx.render("spe_pump", plain_vars, tag + ".plain.sp");
        vars["alters"] = cx.mismatch_alters(plain, seed);
    }
    RunOptions opt;
    opt.pass_r = false;
    opt.raw_name = raw;
    // Sparse 1.3 first: at ff KLU lost the operating point of one of the 80 analyses (rbench pump),
    // which cost the whole run twice; for this small deck the two take about the same time
    const RunResult run = run_with_fallback(cx, "spe_pump", vars, tag, opt, nullptr, true);

    // plots in order: one transient per point, then one operating point per leakage voltage
    std::vector<const meas::Plot*> tran, op;
    for (const meas::Plot& p : run.data.plots) {
        const std::string name = p.plotname;
        if (name.rfind("Transient", 0) == 0) tran.push_back(&p);
        else if (name.rfind("Operating", 0) == 0) op.push_back(&p);
        else throw Error("measure_pump: unexpected plot '" + name + "' in " + run.raw);
    }
    if (tran.size() != points.size())
        throw Error("measure_pump: " + std::to_string(tran.size()) + " transients for " + std::to_string(points.size()) +
                    " points in " + run.raw);
    if (op.size() != leak_vctrl.size())
        throw Error("measure_pump: " + std::to_string(op.size()) + " operating points for " +
                    std::to_string(leak_vctrl.size()) + " leakage voltages in " + run.raw);

    PumpRun out;
    out.seconds = run.seconds;
    const double dw = kW2 - kW1;
    for (std::size_t k = 0; k < points.size(); ++k) {
        const meas::Plot& p = *tran[k];
        // windows around each pulse: from 0.1 ns before it to 0.1 ns before the next
        const meas::Vec bounds = {kA1 - 0.1e-9, kA2 - 0.1e-9, kA3 - 0.1e-9, kA4 - 0.1e-9, kStop - 0.05e-9};
        const meas::Vec q = meas::window_charges(p.scale(), p.real("i(vvc)"), bounds);
        PumpPoint pt;
        pt.code = points[k].first;
        pt.vctrl = points[k].second;
        const double up_minus_dn = (q[1] - q[0]) / dw;
        pt.i_up = (q[3] - q[2]) / dw;
        pt.i_dn = pt.i_up - up_minus_dn;
        if (!(pt.i_up > 0) || !(pt.i_dn > 0))
            throw Error("measure_pump: code " + std::to_string(pt.code) + " at " + num(pt.vctrl) +
                        " V gives I_up " + num(pt.i_up) + " A, I_dn " + num(pt.i_dn) + " A (" + run.raw + ")");
        out.points.push_back(pt);
    }
    for (std::size_t k = 0; k < leak_vctrl.size(); ++k) {
        const meas::Vec& i = op[k]->real("i(vvc)");
        if (i.size() != 1) throw Error("measure_pump: the leakage operating point holds " + std::to_string(i.size()) + " values");
        out.leak_vctrl.push_back(leak_vctrl[k]);
        out.leak_a.push_back(i[0]);  // current into vctrl (into the holding source's + node)
    }
    return out;
}

namespace {

// The table's measured codes (each in 1..15, in increasing order) on the grid, in one run; every
// other code left at zero. The two measure_pump_table forms below share it.
model::PumpTable measured_table(const Context& cx, const std::vector<double>& grid, const std::vector<int>& codes) {
    if (grid.size() < 2) throw Error("measure_pump_table: fewer than two grid points");
    for (std::size_t k = 1; k < grid.size(); ++k)
        if (!(grid[k] > grid[k - 1])) throw Error("measure_pump_table: the grid does not increase");
    std::vector<std::pair<int, double>> pts;
    for (int code : codes)
        for (double v : grid) pts.emplace_back(code, v);
    const PumpRun run = measure_pump(cx, pts, grid, 0, "pump_table");
    model::PumpTable t;
    t.vctrl = grid;
    for (int code = 0; code < 16; ++code) {
        t.i_up[code].assign(grid.size(), 0.0);
        t.i_dn[code].assign(grid.size(), 0.0);
    }
    std::size_t k = 0;
    for (int code : codes)
        for (std::size_t g = 0; g < grid.size(); ++g, ++k) {
            t.i_up[code][g] = run.points[k].i_up;
            t.i_dn[code][g] = run.points[k].i_dn;
        }
    t.leak_a = meas::worst(run.leak_a);
    return t;
}

}  // namespace

model::PumpTable measure_pump_table(const Context& cx, const std::vector<double>& grid) {
    std::vector<int> all;
    for (int code = 1; code <= 15; ++code) all.push_back(code);
    return measured_table(cx, grid, all);
}

model::PumpTable measure_pump_table(const Context& cx, const std::vector<double>& grid, std::vector<int> codes) {
    for (int c : codes)
        if (c < 1 || c > 15) throw Error("measure_pump_table: code " + std::to_string(c) + " outside 1..15");
    codes.insert(codes.end(), {1, 2, 4, 8});
    std::sort(codes.begin(), codes.end());
    codes.erase(std::unique(codes.begin(), codes.end()), codes.end());
    model::PumpTable t = measured_table(cx, grid, codes);
    t.measured_codes = codes;
    model::pump_codes_from_legs(t);
    return t;
}

}  // namespace rannoch::bench

// ---- `rbench pump`: the table printed, for design and for the planted pump fault -------------
namespace {

void bench_pump(rannoch::bench::Context& cx) {
    using rannoch::bench::measure_pump_table;
    using rannoch::bench::pump_grid;
    const std::vector<double> grid = pump_grid(cx.vdd(), 5);
    const rannoch::model::PumpTable t = measure_pump_table(cx, grid);
    rannoch::meas::Vec mism;
    for (int code = 1; code <= 15; ++code)
        for (std::size_t g = 0; g < grid.size(); ++g) {
            const std::string k = "_c" + std::to_string(code) + "_v" + std::to_string(std::lround(grid[g] * 1e3));
            const rannoch::meas::UpDn ud = rannoch::meas::up_dn(t.i_up[code][g], t.i_dn[code][g]);
            mism.push_back(ud.mismatch_pct);
            if (code == 1 || code == 9 || code == 15) {
                cx.figure("iup_ua" + k, t.i_up[code][g] * 1e6);
                cx.figure("idn_ua" + k, t.i_dn[code][g] * 1e6);
            }
        }
    cx.figure("updn_mismatch_worst_pct", rannoch::meas::worst(mism));
    cx.figure("leak_off_na", t.leak_a * 1e9);
}

}  // namespace

RBENCH_REGISTER("pump", "pump table: I_up, I_dn over the window for every code, off-state leakage (no mismatch)",
                bench_pump);
