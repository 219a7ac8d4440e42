// Unit tests of the measurement library (build/bin/meas_tests, run by `make unit`).
// Synthetic waveforms with known answers, tight enough to catch a factor of 2, a swapped
// rising/falling edge or a swapped sign; worst-value picking in both orders; raw files written
// here (binary and ASCII) read back, and truncated, garbled, NaN-holding or missing-variable inputs
// that must throw; one real ngspice raw file made from a tiny RC deck (fails if ngspice is absent).
// Cases register with UNIT_CASE or unit::Registrar (tests/unit/unit.hpp); tests/unit/main.cpp runs them.
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "driver.hpp"
#include "rannoch/meas.hpp"
#include "grid.hpp"
#include "unit.hpp"

namespace fs = std::filesystem;
using namespace rannoch::meas;

namespace {


// ---- synthetic waveforms ------------------------------------------------------------------

using unit_grid::grid;

// Trapezoidal clock: period T, duty d (high time at mid-level / T), edges of rise time tr, low 0,
// high v, first rising edge's mid-point at t0.
double clock_at(double t, double T, double d, double tr, double v, double t0) {
    double ph = std::fmod(t - t0 + 10 * T, T);  // time since the mid-point of the rising edge
    double up = ph + tr / 2;                      // time since the rising edge began
    if (up < tr) return v * up / tr;
    if (up - T >= 0) return v * std::min(1.0, (up - T) / tr);
    double down = ph - d * T + tr / 2;            // time since the falling edge began
    if (down < 0) return v;
    if (down < tr) return v * (1 - down / tr);
    return 0;
}

Vec sample(const Vec& t, const std::function<double(double)>& f) {
    Vec y;
    for (double x : t) y.push_back(f(x));
    return y;
}

// ---- raw-file writer for tests ---------------------------------------------------------------

struct TPlot {
    std::string plotname;
    bool complex = false;
    std::vector<std::string> names, types;
    std::vector<Vec> re, im;  // [var][point]
};

std::string write_raw_text(const std::vector<TPlot>& plots, bool binary, long points_override = -1) {
    std::string out;
    for (const TPlot& p : plots) {
        const std::size_t n = p.re[0].size();
        std::ostringstream h;
        h << "Title: * test deck\nDate: Thu Jan  1 00:00:00  1970\nCommand: ngspice-45\n";
        h << "Plotname: " << p.plotname << "\nFlags: " << (p.complex ? "complex" : "real") << "\n";
        h << "No. Variables: " << p.names.size() << "\nNo. Points: "
          << (points_override >= 0 ? static_cast<std::size_t>(points_override) : n) << "       \n";
        h << "Variables:\n";
        for (std::size_t v = 0; v < p.names.size(); ++v) h << "\t" << v << "\t" << p.names[v] << "\t" << p.types[v] << "\n";
        h << (binary ? "Binary:\n" : "Values:\n");
        out += h.str();
        for (std::size_t k = 0; k < n; ++k) {
            if (!binary) out += std::to_string(k);
            for (std::size_t v = 0; v < p.names.size(); ++v) {
                double re = p.re[v][k], im = p.complex ? p.im[v][k] : 0.0;
                if (binary) {
                    out.append(reinterpret_cast<const char*>(&re), sizeof re);
                    if (p.complex) out.append(reinterpret_cast<const char*>(&im), sizeof im);
                } else {
                    char b[80];
                    if (p.complex)
                        std::snprintf(b, sizeof b, "\t%.15e,%.15e\n", re, im);
                    else
                        std::snprintf(b, sizeof b, "\t%.15e\n", re);
                    out += b;
                }
            }
        }
    }
    return out;
}

std::string put(const std::string& name, const std::string& bytes) {
    fs::path p = ::unit::tmp() / name;
    std::ofstream f(p, std::ios::binary);
    f << bytes;
    return p.string();
}

// A transient plot (time, v(in), v(out), i(vdd)) and an AC plot (frequency, v(out)).
std::vector<TPlot> sample_plots() {
    TPlot tr;
    tr.plotname = "Transient Analysis";
    tr.names = {"time", "v(in)", "v(out)", "i(vdd)"};
    tr.types = {"time", "voltage", "voltage", "current"};
    tr.re.assign(4, Vec());
    for (int k = 0; k < 50; ++k) {
        double t = k * 1e-12 + (k % 3) * 0.1e-12;
        tr.re[0].push_back(t);
        tr.re[1].push_back(0.7);
        tr.re[2].push_back(0.7 * (1 - std::exp(-t / 10e-12)));
        tr.re[3].push_back(-1e-3 - 1e-6 * k);
    }
    TPlot ac;
    ac.plotname = "AC Analysis";
    ac.complex = true;
    ac.names = {"frequency", "v(out)"};
    ac.types = {"frequency", "voltage"};
    ac.re.assign(2, Vec());
    ac.im.assign(2, Vec());
    for (int k = 0; k < 5; ++k) {
        double f = 1e6 * std::pow(10.0, k);
        std::complex<double> h = 1.0 / std::complex<double>(1.0, f / 1e8);
        ac.re[0].push_back(f);
        ac.im[0].push_back(0.0);
        ac.re[1].push_back(h.real());
        ac.im[1].push_back(h.imag());
    }
    return {tr, ac};
}

void check_sample_read(const RawFile& r) {
    auto ref = sample_plots();
    CHECK(r.plots.size() == 2);
    const Plot& tr = r.plot("transient");
    CHECK(!tr.complex);
    CHECK(tr.points == 50);
    CHECK(tr.variables.size() == 4);
    CHECK(tr.title == "* test deck");
    for (int k = 0; k < 50; ++k) {
        CHECK_NEAR(tr.scale()[k], ref[0].re[0][k], 1e-26);
        CHECK_NEAR(tr.real("v(out)")[k], ref[0].re[2][k], 1e-14);
        CHECK_NEAR(tr.real("I(VDD)")[k], ref[0].re[3][k], 1e-17);
    }
    // Case-insensitive lookup and the two spellings of a node voltage and a branch current.
    CHECK(tr.index("V(OUT)") == 2);
    CHECK(tr.index("out") == 2);
    CHECK(tr.index("vdd#branch") == 3);
    CHECK(tr.index("Time") == 0);
    CHECK(tr.index("v(in)") == 1);
    const Plot& ac = r.plot("AC");
    CHECK(ac.complex);
    CHECK(ac.points == 5);
    auto h = ac.values("v(out)");
    for (int k = 0; k < 5; ++k) {
        CHECK_NEAR(ac.scale()[k], ref[1].re[0][k], 1e-6);
        CHECK_NEAR(h[k].real(), ref[1].re[1][k], 1e-14);
        CHECK_NEAR(h[k].imag(), ref[1].im[1][k], 1e-14);
        CHECK(h[k].imag() < 0);  // a low-pass lags: catches swapped real and imaginary parts
    }
    CHECK_THROWS(tr.imag("v(out)"));
}

// ---- cases ---------------------------------------------------------------------------------

void edges_rising_falling() {
    // 1 GHz sine, threshold 0: rising crossings at k ns, falling at (k + 0.5) ns.
    const double f = 1e9;
    Vec t = grid(10.2e-9, 2e-12);
    Vec y = sample(t, [&](double x) { return 0.35 * std::sin(2 * M_PI * f * x) + 0.35; });
    Edges e = find_edges(t, y, EdgeOptions{0.35, 0.0, 0.5e-9, 1e9});
    CHECK(e.rising.size() == 10);   // 1 ns ... 10 ns
    CHECK(e.falling.size() == 10);  // 0.5 ns ... 9.5 ns
    for (std::size_t k = 0; k < e.rising.size(); ++k) CHECK_NEAR(e.rising[k], (k + 1) * 1e-9, 0.05e-12);
    for (std::size_t k = 0; k < e.falling.size(); ++k) CHECK_NEAR(e.falling[k], (k + 0.5) * 1e-9, 0.05e-12);
    Vec r2 = edge_times(t, y, Slope::Rising, 0.35, 0.0, 0.5e-9);
    Vec f2 = edge_times(t, y, Slope::Falling, 0.35, 0.0, 0.5e-9);
    CHECK(r2 == e.rising);
    CHECK(f2 == e.falling);
}

void edges_interpolation_exact() {
    // Two samples a ramp: crossing of 0.5 between (1 ps, 0) and (3 ps, 2) is at 1.5 ps.
    Vec t = {0, 1e-12, 3e-12, 4e-12, 6e-12};
    Vec y = {0, 0, 2, 2, -2};
    Vec r = edge_times(t, y, Slope::Rising, 0.5);
    Vec f = edge_times(t, y, Slope::Falling, 0.5);
    CHECK(r.size() == 1 && f.size() == 1);
    CHECK_NEAR(r[0], 1.5e-12, 1e-24);
    CHECK_NEAR(f[0], 4.75e-12, 1e-24);
}

void edges_hysteresis_glitch() {
    // Clean square 0/1, with a glitch to 0.4 while high (t = 2.0 ns) and to 0.6 while low (3.5 ns).
    Vec t = {0, 0.99e-9, 1.01e-9, 1.99e-9, 2.0e-9, 2.01e-9, 2.49e-9, 2.51e-9, 3.49e-9, 3.5e-9, 3.51e-9, 4.0e-9};
    Vec y = {0, 0, 1, 1, 0.4, 1, 1, 0, 0, 0.6, 0, 0};
    Edges plain = find_edges(t, y, EdgeOptions{0.5, 0.0});
    CHECK(plain.rising.size() == 3);  // 1 ns, the glitch's return, the low glitch
    CHECK(plain.falling.size() == 3);
    Edges hyst = find_edges(t, y, EdgeOptions{0.5, 0.4});  // band 0.3 .. 0.7
    CHECK(hyst.rising.size() == 1);
    CHECK(hyst.falling.size() == 1);
    CHECK_NEAR(hyst.rising[0], 1.0e-9, 1e-15);
    CHECK_NEAR(hyst.falling[0], 2.5e-9, 1e-15);
}

void edges_start_time_and_unknown_start() {
    Vec t = grid(10e-9, 2e-12);
    Vec y = sample(t, [](double x) { return clock_at(x, 1e-9, 0.5, 20e-12, 0.7, 0.3e-9); });
    Vec all = edge_times(t, y, Slope::Rising, 0.35);
    CHECK(all.size() == 10);
    CHECK_NEAR(all[0], 0.3e-9, 0.05e-12);
    Vec late = edge_times(t, y, Slope::Rising, 0.35, 0.0, 5e-9);
    CHECK(late.size() == 5);
    CHECK_NEAR(late[0], 5.3e-9, 0.05e-12);
    // A waveform that starts high has no rising edge at t = 0.
    Vec y2 = sample(t, [](double x) { return clock_at(x, 1e-9, 0.5, 20e-12, 0.7, -0.2e-9); });
    Vec r2 = edge_times(t, y2, Slope::Rising, 0.35);
    CHECK(r2.size() == 10);
    CHECK_NEAR(r2[0], 0.8e-9, 0.05e-12);
}

void period_4ghz() {
    Vec t = grid(5e-9, 0.5e-12);
    Vec y = sample(t, [](double x) { return clock_at(x, 250e-12, 0.5, 15e-12, 0.7, 20e-12); });
    Periods p = periods(edge_times(t, y, Slope::Rising, 0.35));
    CHECK(p.each.size() == 19);
    CHECK_NEAR(p.mean, 250e-12, 0.01e-12);
    CHECK_NEAR(p.min, 250e-12, 0.05e-12);
    CHECK_NEAR(p.max, 250e-12, 0.05e-12);
    Periods pf = periods(edge_times(t, y, Slope::Falling, 0.35));
    CHECK_NEAR(pf.mean, 250e-12, 0.01e-12);
    CHECK_THROWS(periods(Vec{1e-9}));
    CHECK_THROWS(periods(Vec{2e-9, 1e-9}));
}

void duty_30_percent() {
    Vec t = grid(20e-9, 2e-12);
    Vec y = sample(t, [](double x) { return clock_at(x, 1e-9, 0.3, 30e-12, 0.7, 0.25e-9); });
    Edges e = find_edges(t, y, EdgeOptions{0.35, 0.1});
    Duty d = duty_cycle(e);
    CHECK(d.each.size() == 19);
    for (double x : d.each) CHECK_NEAR(x, 0.30, 1e-4);
    CHECK_NEAR(d.mean, 0.30, 1e-4);
    // Edges swapped (falling given as rising) must give the complement, not 0.3.
    Duty swapped = duty_cycle(e.falling, e.rising);
    CHECK_NEAR(swapped.mean, 0.70, 1e-4);
}

void duty_refuses_two_falls_in_a_cycle() {
    Vec rising = {0, 1e-9, 2e-9};
    Vec falling = {0.3e-9, 0.4e-9, 1.5e-9};
    CHECK_THROWS(duty_cycle(rising, falling));
    CHECK_THROWS(duty_cycle(Vec{0}, Vec{0.5}));  // no complete cycle
}

void phase_error_sign() {
    Vec ref, lag, lead;
    for (int k = 0; k < 20; ++k) {
        ref.push_back(k * 3333.333e-12 + 100e-12);
        lag.push_back(ref.back() + 20e-12);   // feedback 20 ps late
        lead.push_back(ref.back() - 15e-12);  // feedback 15 ps early
    }
    for (double e : phase_errors(ref, lag)) CHECK_NEAR(e, 20e-12, 1e-18);
    for (double e : phase_errors(ref, lead)) CHECK_NEAR(e, -15e-12, 1e-18);
    CHECK_NEAR(worst(phase_errors(ref, lag)), 20e-12, 1e-18);
    CHECK_THROWS(phase_errors(ref, Vec{}));
    CHECK_THROWS(phase_errors(Vec{}, lag));
}

void phase_error_nearest_edge() {
    const double T = 1e-9;
    Vec ref = {1 * T, 2 * T, 3 * T, 4 * T};
    Vec fb04, fb06;
    for (int k = 0; k < 6; ++k) {
        fb04.push_back(k * T + 0.4 * T);
        fb06.push_back(k * T + 0.6 * T);
    }
    for (double e : phase_errors(ref, fb04)) CHECK_NEAR(e, 0.4 * T, 1e-18);
    for (double e : phase_errors(ref, fb06)) CHECK_NEAR(e, -0.4 * T, 1e-18);
    // One slipped feedback edge: only that reference edge sees it.
    Vec fb = {1 * T + 5e-12, 2 * T + 5e-12, 3 * T + 60e-12, 4 * T + 5e-12};
    Vec e = phase_errors(ref, fb);
    CHECK_NEAR(e[2], 60e-12, 1e-18);
    CHECK_NEAR(worst(e), 60e-12, 1e-18);
}

void worst_both_orders() {
    CHECK(worst({-3.0, 2.0}) == -3.0);
    CHECK(worst({2.0, -3.0}) == -3.0);
    CHECK(worst({3.0, -2.0}) == 3.0);
    CHECK(worst({-2.0, 3.0}) == 3.0);
    CHECK(worst({0.1, -0.5, 0.4}) == -0.5);
    CHECK(worst({7.0}) == 7.0);
    CHECK_THROWS(worst({}));
    CHECK_THROWS(worst({1.0, NAN}));
}

void stats_known() {
    Stats s = stats({1.0, 2.0, 3.0, 4.0});
    CHECK_NEAR(s.mean, 2.5, 1e-15);
    CHECK_NEAR(s.stddev, std::sqrt(1.25), 1e-15);
    CHECK(s.min == 1.0 && s.max == 4.0 && s.n == 4);
    CHECK_THROWS(stats({}));
}

void time_mean_nonuniform() {
    // Ramp: exact under the trapezoid rule, window ends between samples.
    Vec t = grid(10e-9, 7e-12);
    Vec ramp = sample(t, [](double x) { return 2 * x / 1e-9; });
    CHECK_NEAR(time_mean(t, ramp, 1.2345e-9, 7.891e-9), (1.2345 + 7.891), 1e-9);
    // Step from 1 to 3 at 1 ns, sampled densely before the step and sparsely after: a plain
    // average of samples would be near 1; the time-weighted mean over [0, 2 ns] is 2.
    Vec ts, ys;
    for (int k = 0; k <= 1000; ++k) ts.push_back(k * 1e-12), ys.push_back(1.0);
    ts.push_back(1.0000001e-9), ys.push_back(3.0);
    for (int k = 1; k <= 10; ++k) ts.push_back(1e-9 + k * 0.1e-9), ys.push_back(3.0);
    CHECK_NEAR(time_mean(ts, ys, 0, 2e-9), 2.0, 1e-6);
    CHECK_THROWS(time_mean(ts, ys, 0, 3e-9));  // outside the data
    CHECK_THROWS(time_mean(ts, ys, 1e-9, 1e-9));
    CHECK_NEAR(value_at(ts, ys, 1.5e-9), 3.0, 1e-12);
    CHECK_THROWS(value_at(ts, ys, -1e-12));
}

void mean_power_sign_and_value() {
    // Supply 0.7 V delivering 1 mA (ngspice's i(vdd) is -1 mA) plus a 1 mA ripple over whole periods.
    Vec t = grid(10.1e-9, 3e-12);
    Vec i = sample(t, [](double x) { return -1e-3 - 1e-3 * std::sin(2 * M_PI * x / 1e-9); });
    Vec v(t.size(), 0.7);
    CHECK_NEAR(mean_power(t, v, i, 1e-9, 9e-9), 0.7e-3, 1e-8);
    CHECK_NEAR(mean_power(t, 0.7, i, 1e-9, 9e-9), 0.7e-3, 1e-8);
    // Current only in the second half: mean over the whole window is half.
    Vec i2 = sample(t, [](double x) { return x < 5e-9 ? 0.0 : -2e-3; });
    CHECK_NEAR(mean_power(t, 0.7, i2, 0, 10e-9), 0.7e-3, 2e-6);
    CHECK_THROWS(mean_power(t, 0.7, Vec(t.size() - 1, 0.0), 0, 1e-9));
}

void input_checks() {
    CHECK_THROWS(edge_times(Vec{0, 1}, Vec{0, 1, 2}, Slope::Rising, 0.5));
    CHECK_THROWS(edge_times(Vec{0, 2, 1}, Vec{0, 1, 2}, Slope::Rising, 0.5));
    CHECK_THROWS(edge_times(Vec{0, 1, 2}, Vec{0, NAN, 2}, Slope::Rising, 0.5));
    CHECK_THROWS(edge_times(Vec{0, 1, 2}, Vec{0, 1, 2}, Slope::Rising, 0.5, -0.1));
}

void spur_from_edges() {
    // 4 GHz clock, edge times modulated at 300 MHz with 0.5 ps amplitude:
    // beta = 2 pi 0.5 / 250 = 0.012566 rad, each sideband 20 log10(beta / 2) = -44.04 dBc.
    auto edges = [](double amp) {
        Vec e;
        for (int k = 0; k < 400; ++k) {
            double tk = 37e-12 + k * 250e-12;
            e.push_back(tk + amp * std::sin(2 * M_PI * 300e6 * tk + 0.3));
        }
        return e;
    };
    const double expect = 20 * std::log10(M_PI * 0.5 / 250);
    CHECK_NEAR(expect, -44.04, 0.01);
    CHECK_NEAR(pm_spur_dbc(edges(0.5e-12), 300e6), expect, 0.02);
    CHECK_NEAR(pm_spur_dbc(edges(1.0e-12), 300e6), expect + 6.0206, 0.02);
    CHECK(pm_spur_dbc(edges(0.5e-12), 170e6) < expect - 20);  // nothing at another frequency
    CHECK_THROWS(pm_spur_dbc(edges(0.5e-12), 3e9));             // above half the clock
}

// ---- raw files ------------------------------------------------------------------------------

void raw_binary_roundtrip() { check_sample_read(read_raw(put("ok.bin.raw", write_raw_text(sample_plots(), true)))); }

void raw_ascii_roundtrip() { check_sample_read(read_raw(put("ok.asc.raw", write_raw_text(sample_plots(), false)))); }

void raw_truncated() {
    std::string bin = write_raw_text(sample_plots(), true);
    CHECK_THROWS(read_raw(put("cut1.raw", bin.substr(0, bin.size() - 8))));   // one value short
    CHECK_THROWS(read_raw(put("cut2.raw", bin.substr(0, bin.size() / 2))));   // mid-run
    CHECK_THROWS(read_raw(put("cut3.raw", bin.substr(0, 150))));              // inside the header
    CHECK_THROWS(read_raw(put("cut4.raw", "")));                              // empty
    std::string asc = write_raw_text(sample_plots(), false);
    CHECK_THROWS(read_raw(put("cut5.raw", asc.substr(0, asc.rfind('\t')))));  // last value gone
    CHECK_THROWS(read_raw(put("cut6.raw", asc.substr(0, asc.size() / 3))));
    // A run killed before ngspice patched No. Points: the header says 0, data follows.
    CHECK_THROWS(read_raw(put("cut7.raw", write_raw_text({sample_plots()[0]}, true, 0))));
    // More points promised than written (header says 60 of 50).
    CHECK_THROWS(read_raw(put("cut8.raw", write_raw_text({sample_plots()[0]}, true, 60))));
    CHECK_THROWS(read_raw(put("cut9.raw", write_raw_text({sample_plots()[0]}, false, 60))));
    // Fewer promised than written: trailing data is refused too.
    CHECK_THROWS(read_raw(put("cut10.raw", write_raw_text({sample_plots()[0]}, true, 40))));
    CHECK_THROWS(read_raw((::unit::tmp() / "does_not_exist.raw").string()));
}

void raw_garbled_header() {
    const std::string good = write_raw_text(sample_plots(), true);
    auto garble = [&](const std::string& from, const std::string& to) {
        std::string s = good;
        std::size_t p = s.find(from);
        if (p == std::string::npos) throw ::unit::Failure{"test setup: '" + from + "' not in the file"};
        s.replace(p, from.size(), to);
        return put("garbled.raw", s);
    };
    CHECK_THROWS(read_raw(garble("No. Variables: 4", "No. Variables: x")));
    CHECK_THROWS(read_raw(garble("No. Points: 50", "No. Points: -50")));
    CHECK_THROWS(read_raw(garble("Flags: real", "Flags: sideways")));
    CHECK_THROWS(read_raw(garble("Flags: real\n", "")));                      // no Flags
    CHECK_THROWS(read_raw(garble("Plotname: Transient Analysis\n", "")));     // no Plotname
    CHECK_THROWS(read_raw(garble("\t2\tv(out)\tvoltage", "\t7\tv(out)\tvoltage")));  // index
    CHECK_THROWS(read_raw(garble("Title:", "Tilte:")));
    CHECK_THROWS(read_raw(garble("Date:", "Garbage here")));
    CHECK_THROWS(read_raw(put("noise.raw", std::string("\x01\x02\x03 binary junk\n", 17))));
    // ASCII: a value that is not a number, and a point index out of order.
    const std::string asc = write_raw_text(sample_plots(), false);
    std::string a1 = asc;
    a1.replace(a1.find("\t7.0"), 4, "\tx.0");
    CHECK_THROWS(read_raw(put("garbled_a1.raw", a1)));
    std::string a2 = asc;
    a2.replace(a2.find("\n1\t"), 3, "\n2\t");
    CHECK_THROWS(read_raw(put("garbled_a2.raw", a2)));
}

void raw_nan_refused() {
    auto plots = sample_plots();
    plots[0].re[2][17] = NAN;
    CHECK_THROWS(read_raw(put("nan.bin.raw", write_raw_text(plots, true))));
    CHECK_THROWS(read_raw(put("nan.asc.raw", write_raw_text(plots, false))));
    auto plots2 = sample_plots();
    plots2[1].im[1][3] = INFINITY;
    CHECK_THROWS(read_raw(put("inf.bin.raw", write_raw_text(plots2, true))));
}

void raw_missing_variable_and_plot() {
    RawFile r = read_raw(put("ok2.raw", write_raw_text(sample_plots(), true)));
    const Plot& tr = r.plot("transient");
    CHECK_THROWS(tr.real("v(nothere)"));
    CHECK_THROWS(tr.index("i(vss)"));
    CHECK(!tr.has("v(nothere)"));
    CHECK(tr.has("V(Out)"));
    CHECK_THROWS(r.plot("noise"));
    CHECK(r.has_plot("ac analysis"));
}

// A real ngspice raw file: tiny RC deck with op, tran, ac and noise, binary and ASCII.
void raw_real_ngspice() {
    if (std::system("command -v ngspice > /dev/null 2>&1") != 0)
        throw ::unit::Failure{"ngspice is not on PATH: this check cannot run, so it fails"};
    fs::path dir = ::unit::tmp() / "ngspice";
    fs::create_directories(dir);
    {
        std::ofstream d(dir / "rc.sp");
        d << "* rc: 1k, 1p, tau 1 ns\n"
             "v1 in 0 dc 0 ac 1 pulse(0 1 1n 1p 1p 20n 40n)\n"
             "r1 in out 1k\n"
             "c1 out 0 1p\n"
             ".options method=trap\n"
             ".op\n"
             ".tran 5p 8n 0 5p\n"
             ".ac dec 5 1meg 10g\n"
             ".noise v(out) v1 dec 5 1meg 10g\n"
             ".end\n";
    }
    const std::string cd = "cd '" + dir.string() + "' && ";
    int rc1 = std::system((cd + "ngspice -b rc.sp -r rc_bin.raw > rc_bin.log 2>&1").c_str());
    int rc2 = std::system((cd + "SPICE_ASCIIRAWFILE=1 ngspice -b rc.sp -r rc_asc.raw > rc_asc.log 2>&1").c_str());
    CHECK(rc1 == 0 && rc2 == 0);
    std::ifstream logf(dir / "rc_bin.log");
    std::stringstream log;
    log << logf.rdbuf();
    CHECK(rannoch::bench::log_error(log.str()).empty());
    RawFile b = read_raw((dir / "rc_bin.raw").string());
    RawFile a = read_raw((dir / "rc_asc.raw").string());
    CHECK(b.plots.size() == 5 && a.plots.size() == 5);  // op, tran, ac, noise spectrum, integrated noise
    for (const RawFile* r : {&b, &a}) {
        const Plot& tr = r->plot("transient");
        // Step at 1 ns through 1k into 1p: tau = (t90 - t10) / ln 9 = 1 ns.
        Vec t10 = edge_times(tr.scale(), tr.real("v(out)"), Slope::Rising, 0.1);
        Vec t90 = edge_times(tr.scale(), tr.real("V(OUT)"), Slope::Rising, 0.9);
        CHECK(t10.size() == 1 && t90.size() == 1);
        CHECK_NEAR((t90[0] - t10[0]) / std::log(9.0), 1e-9, 0.005e-9);
        CHECK_NEAR(value_at(tr.scale(), tr.real("in"), 5e-9), 1.0, 1e-9);
        const Plot& op = r->plot("operating point");
        CHECK(op.points == 1);
        CHECK_NEAR(op.real("v(out)")[0], 0.0, 1e-12);
        const Plot& ac = r->plot("ac analysis");
        CHECK(ac.complex);
        auto h = ac.values("v(out)");
        for (std::size_t k = 0; k < ac.points; ++k) {
            std::complex<double> want = 1.0 / std::complex<double>(1.0, 2 * M_PI * ac.scale()[k] * 1e-9);
            CHECK_NEAR(h[k].real(), want.real(), 1e-6);
            CHECK_NEAR(h[k].imag(), want.imag(), 1e-6);
        }
        CHECK_NEAR(std::abs(ac.values("i(v1)")[0]), 1e-3 * std::abs(1.0 - h[0]), 1e-9);
        // Thermal noise of 1k at 27 C at 1 MHz (below the pole): sqrt(4 k T R) = 4.0714 nV/rtHz.
        const Plot& nz = r->plot("noise spectral");
        CHECK(!nz.complex);
        CHECK_NEAR(nz.real("onoise_spectrum")[0], std::sqrt(4 * 1.380649e-23 * 300.15 * 1e3), 0.004e-9);
    }
    // Binary and ASCII agree point for point.
    const Plot& tb = b.plot("transient");
    const Plot& ta = a.plot("transient");
    CHECK(tb.points == ta.points);
    for (std::size_t k = 0; k < tb.points; ++k) CHECK_NEAR(tb.real("v(out)")[k], ta.real("v(out)")[k], 1e-12);
    // The real file cut short must fail.
    std::ifstream rb(dir / "rc_bin.raw", std::ios::binary);
    std::stringstream bytes;
    bytes << rb.rdbuf();
    std::string s = bytes.str();
    CHECK_THROWS(read_raw(put("real_cut.raw", s.substr(0, s.size() * 2 / 3))));
    CHECK_THROWS(read_raw(put("real_cut2.raw", s.substr(0, s.size() - 3))));
}

// ---- driver helpers (tools/rbench/driver.cpp) -------------------------------------------------

void driver_log_check() {
    using rannoch::bench::log_error;
    CHECK(log_error("Circuit: * x\nWarning: Model issue on line 99 :\nNo. of Data Rows : 20\n").empty());
    CHECK(!log_error("ok\nError: unknown subckt: x1 a b foo\n").empty());
    CHECK(!log_error("Error on line 12 or its substitute:\n").empty());
    CHECK(!log_error("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n").empty());
    CHECK(!log_error("run simulation(s) aborted\n").empty());
    CHECK(!log_error("tran simulation aborted\n").empty());
    CHECK(!log_error("Unable to open input file x.sp\n").empty());
    CHECK(log_error("errfoo = 1.0\n").empty());
}

void driver_render() {
    using rannoch::bench::render_text;
    const std::string deck = ".include $SIGNOFF_HEADER\n.param cp={{cp}}\n* $ROOT/spice\n";
    std::string out = render_text(deck, {{"$SIGNOFF_HEADER", "/r/h.spice"}, {"$ROOT", "/p"}}, {{"cp", "2f"}}, "t");
    CHECK(out == ".include /r/h.spice\n.param cp=2f\n* /p/spice\n");
    CHECK_THROWS(render_text(deck, {}, {}, "t"));                                // {{cp}} without a value
    CHECK_THROWS(render_text(deck, {}, {{"cp", "1"}, {"cq", "2"}}, "t"));        // value never used
}

}  // namespace

static ::unit::Registrar reg_edges_rising_falling("edges_rising_falling", edges_rising_falling);
static ::unit::Registrar reg_edges_interpolation_exact("edges_interpolation_exact", edges_interpolation_exact);
static ::unit::Registrar reg_edges_hysteresis_glitch("edges_hysteresis_glitch", edges_hysteresis_glitch);
static ::unit::Registrar reg_edges_start_time_and_unknown_start("edges_start_time_and_unknown_start", edges_start_time_and_unknown_start);
static ::unit::Registrar reg_period_4ghz("period_4ghz", period_4ghz);
static ::unit::Registrar reg_duty_30_percent("duty_30_percent", duty_30_percent);
static ::unit::Registrar reg_duty_refuses_two_falls_in_a_cycle("duty_refuses_two_falls_in_a_cycle", duty_refuses_two_falls_in_a_cycle);
static ::unit::Registrar reg_phase_error_sign("phase_error_sign", phase_error_sign);
static ::unit::Registrar reg_phase_error_nearest_edge("phase_error_nearest_edge", phase_error_nearest_edge);
static ::unit::Registrar reg_worst_both_orders("worst_both_orders", worst_both_orders);
static ::unit::Registrar reg_stats_known("stats_known", stats_known);
static ::unit::Registrar reg_time_mean_nonuniform("time_mean_nonuniform", time_mean_nonuniform);
static ::unit::Registrar reg_mean_power_sign_and_value("mean_power_sign_and_value", mean_power_sign_and_value);
static ::unit::Registrar reg_input_checks("input_checks", input_checks);
static ::unit::Registrar reg_spur_from_edges("spur_from_edges", spur_from_edges);
static ::unit::Registrar reg_raw_binary_roundtrip("raw_binary_roundtrip", raw_binary_roundtrip);
static ::unit::Registrar reg_raw_ascii_roundtrip("raw_ascii_roundtrip", raw_ascii_roundtrip);
static ::unit::Registrar reg_raw_truncated("raw_truncated", raw_truncated);
static ::unit::Registrar reg_raw_garbled_header("raw_garbled_header", raw_garbled_header);
static ::unit::Registrar reg_raw_nan_refused("raw_nan_refused", raw_nan_refused);
static ::unit::Registrar reg_raw_missing_variable_and_plot("raw_missing_variable_and_plot", raw_missing_variable_and_plot);
static ::unit::Registrar reg_raw_real_ngspice("raw_real_ngspice", raw_real_ngspice);
static ::unit::Registrar reg_driver_log_check("driver_log_check", driver_log_check);
static ::unit::Registrar reg_driver_render("driver_render", driver_render);
