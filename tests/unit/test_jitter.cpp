// Unit tests of the random-jitter estimate (model/jitter.cpp): integrals with a closed form (power
// laws, read through log-log tables), the single-sideband density against the one-sided S_phi (a
// factor of exactly 2), the two entries' transfers against G at the crossover (a swapped sign or
// entry misses by a large factor), the conversions of the loop's sources (white and slow noise
// through a gate, a sampled edge's folding), and missing or garbled tables, which must throw. The
// loop is the analytic test parameters of test_model_standin.hpp (nothing measured).
#include <cmath>
#include <limits>
#include <vector>

#include "rannoch/jitter.hpp"
#include "rannoch/linear.hpp"
#include "rannoch/wave.hpp"
#include "test_model_standin.hpp"
#include "unit.hpp"

using namespace rannoch::model;

namespace {

constexpr double kPi = 3.14159265358979323846;

NoiseSource table(const std::string& name, NoiseSource::Entry e, double f0, double f1, int per_decade, double a, double k) {
    NoiseSource s;
    s.name = name;
    s.entry = e;
    const int n = static_cast<int>(std::ceil(std::log10(f1 / f0) * per_decade));
    for (int i = 0; i <= n; ++i) {
        const double f = f0 * std::pow(f1 / f0, static_cast<double>(i) / n);
        s.f_hz.push_back(f);
        s.s_phi.push_back(a * std::pow(f, k));
    }
    return s;
}

}  // namespace

UNIT_CASE(jitter_power_law_integrals) {
    // A / f^2 from f1 to f2: A (1/f1 - 1/f2), on a coarse grid (a power law is exact between points)
    const double a = 1e-2, f1 = 1e4, f2 = 1.5e8;
    const NoiseSource s = table("x", NoiseSource::Entry::Vco, f1, f2, 2, a, -2);
    CHECK_NEAR(integrate_power_law(s.f_hz, s.s_phi) / (a * (1 / f1 - 1 / f2)), 1, 1e-12);
    // A / f: A ln(f2 / f1) (the k = -1 case); flat: A (f2 - f1)
    const NoiseSource s1 = table("y", NoiseSource::Entry::Vco, f1, f2, 3, a, -1);
    CHECK_NEAR(integrate_power_law(s1.f_hz, s1.s_phi) / (a * std::log(f2 / f1)), 1, 1e-12);
    const NoiseSource s0 = table("z", NoiseSource::Entry::Vco, f1, f2, 1, a, 0);
    CHECK_NEAR(integrate_power_law(s0.f_hz, s0.s_phi) / (a * (f2 - f1)), 1, 1e-12);
    // read through the log-log table onto the band's grid: still exact
    std::vector<double> g = band_grid(JitterBand{}), v;
    CHECK_NEAR(g.front(), 1e4, 1e-9);
    CHECK_NEAR(g.back(), 1.5e8, 1e-3);
    for (double f : g) v.push_back(source_density(s, f));
    CHECK_NEAR(integrate_power_law(g, v) / (a * (1 / f1 - 1 / f2)), 1, 1e-9);
    CHECK_NEAR(source_density(s, 3.3e5) / (a / (3.3e5 * 3.3e5)), 1, 1e-12);
}

UNIT_CASE(jitter_ssb_and_seconds) {
    // L = S_phi / 2: 2e-10 rad^2/Hz is -100 dBc/Hz, not -97 (a factor of 2 is 3.01 dB)
    CHECK_NEAR(ssb_dbc_hz(2e-10), -100, 1e-9);
    CHECK_NEAR(std::pow(10, ssb_dbc_hz(3.7e-9) / 10) * 2, 3.7e-9, 1e-20);
    // 1e-4 rad^2 at 4.8 GHz: 0.01 rad / (2 pi 4.8e9) = 0.3316 ps
    CHECK_NEAR(jitter_s(1e-4, 4.8e9) * 1e12, 0.01 / (2 * kPi * 4.8e9) * 1e12, 1e-12);
    CHECK_THROWS(ssb_dbc_hz(0));
    CHECK_THROWS(ssb_dbc_hz(std::numeric_limits<double>::quiet_NaN()));
    CHECK_THROWS(jitter_s(-1e-6, 4.8e9));
    CHECK_THROWS(jitter_s(1e-6, 0));
}

UNIT_CASE(jitter_entries_and_transfer) {
    const CornerParams p = standin::params();
    const OperatingPoint op = operating_point(p, 3);
    CHECK(op.n == 16);
    const LinearFigures lf = linear_figures(p, op);
    // at the crossover |G| = 1 and arg G = pm - 180: |1 + G|^2 = 2 - 2 cos(pm); a sign swapped
    // (1 - G) would give 2 + 2 cos(pm), a factor of about 7 at 60 deg
    const double pm = lf.pm_deg * kPi / 180, d2 = 2 - 2 * std::cos(pm);
    CHECK_NEAR(noise_transfer(p, op, NoiseSource::Entry::Vco, lf.fc_hz) * d2, 1, 1e-3);
    CHECK_NEAR(noise_transfer(p, op, NoiseSource::Entry::Reference, lf.fc_hz) * d2 / 256, 1, 1e-3);
    // far inside the loop: the reference gains N^2 = 256, the oscillator is suppressed
    CHECK_NEAR(noise_transfer(p, op, NoiseSource::Entry::Reference, 1e4), 256, 0.5);
    CHECK(noise_transfer(p, op, NoiseSource::Entry::Vco, 1e4) < 1e-4);
    // far outside: the oscillator passes, the reference falls
    CHECK_NEAR(noise_transfer(p, op, NoiseSource::Entry::Vco, 1e9), 1, 0.05);
    CHECK(noise_transfer(p, op, NoiseSource::Entry::Reference, 1e9) < 1);
    // the estimate: one source's variance is its output density's integral; two equal independent
    // sources give sqrt(2) times one's jitter; a source's entry changes its figure
    const NoiseSource v = table("osc", NoiseSource::Entry::Vco, 1e3, 1e9, 10, 1e3, -2);
    NoiseSource r = v;
    r.name = "ref";
    r.entry = NoiseSource::Entry::Reference;
    const JitterEstimate e1 = random_jitter(p, op, {v});
    CHECK_NEAR(e1.f_out_hz, 4.8e9, 1);
    CHECK_NEAR(e1.rj_s, jitter_s(integrate_power_law(e1.f_hz, e1.sources[0].s_out), 4.8e9), 1e-18);
    NoiseSource v2 = v;
    v2.name = "osc2";
    const JitterEstimate e2 = random_jitter(p, op, {v, v2});
    CHECK_NEAR(e2.rj_s / e1.rj_s, std::sqrt(2.0), 1e-9);
    const JitterEstimate er = random_jitter(p, op, {r});
    CHECK(er.rj_s > 3 * e1.rj_s);  // the same table as the reference's phase: gained by N in band
    const JitterEstimate both = random_jitter(p, op, {v, r});
    CHECK_NEAR(both.rj_s, std::hypot(e1.rj_s, er.rj_s), 1e-18);
    CHECK(both.sources[0].name == "osc" && both.sources[1].name == "ref");
    CHECK_NEAR(both.s_total[5], both.sources[0].s_out[5] + both.sources[1].s_out[5], 1e-30);
}

UNIT_CASE(jitter_bad_tables) {
    const CornerParams p = standin::params();
    const OperatingPoint op = operating_point(p, 3);
    const NoiseSource good = table("a", NoiseSource::Entry::Vco, 1e3, 1e9, 10, 1, -2);
    CHECK(random_jitter(p, op, {good}).rj_s > 0);
    CHECK_THROWS(random_jitter(p, op, {}));
    NoiseSource s = good;
    s.f_hz.clear();
    s.s_phi.clear();
    CHECK_THROWS(random_jitter(p, op, {s}));  // empty
    // the band's ends not covered: from 20 kHz, or up to 100 MHz
    CHECK_THROWS(random_jitter(p, op, {table("b", NoiseSource::Entry::Vco, 2e4, 1e9, 10, 1, -2)}));
    CHECK_THROWS(random_jitter(p, op, {table("c", NoiseSource::Entry::Vco, 1e3, 1e8, 10, 1, -2)}));
    s = good;
    s.s_phi[7] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(random_jitter(p, op, {s}));
    s = good;
    s.s_phi[7] = std::numeric_limits<double>::infinity();
    CHECK_THROWS(random_jitter(p, op, {s}));
    s = good;
    s.s_phi[7] = -1e-12;
    CHECK_THROWS(random_jitter(p, op, {s}));
    s = good;
    std::swap(s.f_hz[3], s.f_hz[4]);
    CHECK_THROWS(random_jitter(p, op, {s}));  // not increasing
    s = good;
    s.s_phi.pop_back();
    CHECK_THROWS(random_jitter(p, op, {s}));  // unequal sizes
    s = good;
    s.name = "";
    CHECK_THROWS(random_jitter(p, op, {s}));
    CHECK_THROWS(random_jitter(p, op, {good, good}));  // one name twice
    CHECK_THROWS(source_density(good, 2e9));           // outside the table: no extrapolation
    CHECK_THROWS(integrate_power_law({1e3}, {1.0}));
}

UNIT_CASE(jitter_conversions) {
    // timing to rad of a 300 MHz reference
    CHECK_NEAR(timing_to_reference_phase(1e-24, 3e8) / (std::pow(2 * kPi * 3e8, 2) * 1e-24), 1, 1e-12);
    // the pump: 1e-24 A^2/Hz at Icp = 15 uA: / (15e-6 / 2 pi)^2
    CHECK_NEAR(pump_to_reference_phase(1e-24, 15e-6) / (1e-24 / std::pow(15e-6 / (2 * kPi), 2)), 1, 1e-12);
    // vctrl to the oscillator's phase: (K / f)^2
    CHECK_NEAR(vctrl_to_vco_phase(1e-16, 2e9, 1e6), 1e-16 * 4e6, 1e-20);
    // the filter's resistor: (C1 / (C1 + C2))^2 at low offsets, half of it at the pole
    Filter flt{11e3, 8.2e-12, 0.45e-12};
    const double a = 8.2 / 8.65, fp = 1 / (2 * kPi * 11e3 * 8.2e-12 * 0.45e-12 / 8.65e-12);
    CHECK_NEAR(filter_resistor_transfer(flt, 1), a * a, 1e-9);
    CHECK_NEAR(filter_resistor_transfer(flt, fp), a * a / 2, 1e-9);
    // a sampled edge on white noise to 30 GHz: 1 + 100 + 99 images at 1 MHz, 300 MHz sampling
    const std::vector<double> f = {1e3, 1e6, 1e9, 3e10}, w = {2e-12, 2e-12, 2e-12, 2e-12};
    CHECK_NEAR(sampled_edge_timing(f, w, 1e10, 3e8, 1e6) / (200 * 2e-12 / 1e20), 1, 1e-9);
    CHECK_THROWS(sampled_edge_timing(f, w, 0, 3e8, 1e6));
    CHECK_THROWS(sampled_edge_timing(f, w, 1e10, 3e8, 2e8));  // above f_s / 2
    CHECK_THROWS(sampled_edge_timing(f, w, 1e10, 3e8, 5e2));  // below the table
    // a gated current: white noise gives d S (not d^2 S); slow noise gives d^2 S (not d S)
    const std::vector<double> fw = {1e3, 1e13}, sw = {4e-24, 4e-24};
    CHECK_NEAR(gated_current_density(fw, sw, 0.01, 3e8, 1e6) / (0.01 * 4e-24), 1, 1e-6);
    std::vector<double> fs, ss;
    for (double x = 1e3; x <= 1.0001e13; x *= 10) fs.push_back(x), ss.push_back(1e-12 / (x * x * x));
    CHECK_NEAR(gated_current_density(fs, ss, 0.01, 3e8, 1e4) / (1e-4 * 1e-12 / 1e12), 1, 1e-6);
    CHECK_THROWS(gated_current_density(fw, sw, 0, 3e8, 1e6));
    CHECK_THROWS(gated_current_density(fw, sw, 1, 3e8, 1e6));
    CHECK_THROWS(gated_current_density({}, {}, 0.01, 3e8, 1e6));
}

UNIT_CASE(jitter_edge_crossings) {
    using rannoch::meas::Slope;
    // a triangle: up at 0.05 V/ps from 0 to 14 ps, down at -0.035 V/ps to 34 ps, up again at 0.07 V/ps
    std::vector<double> t, y;
    for (int k = 0; k <= 60; ++k) {
        const double ps = k;
        t.push_back(ps * 1e-12);
        y.push_back(ps <= 14 ? 0.05 * ps : ps <= 34 ? 0.7 - 0.035 * (ps - 14) : 0.07 * (ps - 34));
    }
    double when = 0;
    CHECK_NEAR(rannoch::meas::crossing_slope(t, y, Slope::Rising, 0.35, 0, &when), 0.05e12, 1e3);
    CHECK_NEAR(when, 7e-12, 1e-16);
    CHECK_NEAR(rannoch::meas::crossing_slope(t, y, Slope::Falling, 0.35, 0, &when), -0.035e12, 1e3);
    CHECK_NEAR(when, 24e-12, 1e-16);
    // after t0 the first rising crossing is the second edge, at its own slope
    CHECK_NEAR(rannoch::meas::crossing_slope(t, y, Slope::Rising, 0.35, 10e-12, &when), 0.07e12, 1e3);
    CHECK_NEAR(when, 39e-12, 1e-16);
    CHECK_THROWS(rannoch::meas::crossing_slope(t, y, Slope::Falling, 0.35, 30e-12));  // none after
    CHECK_THROWS(rannoch::meas::crossing_slope(t, y, Slope::Rising, 2.0, 0));         // never reached (top 1.82 V)
    std::vector<double> short_y(y.begin(), y.end() - 1);
    CHECK_THROWS(rannoch::meas::crossing_slope(t, short_y, Slope::Rising, 0.35, 0));
    // a sweep's switching point: an inverter-like fall from 0.7 to 0 between 0.30 and 0.40 V in
    CHECK_NEAR(rannoch::meas::first_crossing({0.2, 0.3, 0.4, 0.5}, {0.7, 0.7, 0.0, 0.0}, 0.35), 0.35, 1e-12);
    CHECK_NEAR(rannoch::meas::first_crossing({0.2, 0.3, 0.4, 0.5}, {0.0, 0.1, 0.5, 0.7}, 0.35), 0.3625, 1e-12);
    CHECK_THROWS(rannoch::meas::first_crossing({0.2, 0.3}, {0.7, 0.6}, 0.35));
    CHECK_THROWS(rannoch::meas::first_crossing({0.2}, {0.7}, 0.35));
    CHECK_THROWS(rannoch::meas::first_crossing({0.2, 0.3}, {0.7, std::numeric_limits<double>::quiet_NaN()}, 0.35));
}
