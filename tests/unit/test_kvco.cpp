// Unit tests of the tuning-curve measurements (meas/kvco.cpp): curves with known answers (straight
// lines and a known quadratic) tight enough to catch a factor of 2 in a gain and a swapped window
// end or band order; the worst (least) overlap picked from unequal pairs in both orders; missing,
// garbled or out-of-range inputs that must throw; the table on one grid for the model; the drift
// and first-order settling fits of the bias-settling measurement.
#include <cmath>
#include <string>
#include <vector>

#include "rannoch/kvco.hpp"
#include "unit.hpp"

using namespace rannoch::meas;

namespace {

// f = f0 * (1 + k * (v - v0)) sampled at v = 0.2, 0.3, ..., 0.5 (a straight line: Kvco = f0 * k)
TuningCurve line(double f0, double k, double v0 = 0.35) {
    TuningCurve c;
    for (int i = 0; i <= 3; ++i) {
        const double v = 0.2 + 0.1 * i;
        c.v.push_back(v);
        c.f.push_back(f0 * (1 + k * (v - v0)));
    }
    return c;
}

// 16 bands, band b at f_mid(b) = 6 GHz / 1.07^b, each tuning 0.6 f per V over 0.2 .. 0.5 V
std::vector<TuningCurve> bank(double step = 1.07, double k = 0.6) {
    std::vector<TuningCurve> b;
    for (int i = 0; i < 16; ++i) b.push_back(line(6e9 / std::pow(step, i), k));
    return b;
}

}  // namespace

UNIT_CASE(kvco_curve_reading) {
    const TuningCurve c = line(4e9, 0.5);  // 2 GHz/V
    CHECK_NEAR(curve_at(c, 0.35), 4e9, 1);
    CHECK_NEAR(curve_at(c, 0.2), 4e9 * (1 - 0.075), 1);
    CHECK_NEAR(curve_at(c, 0.5), 4e9 * (1 + 0.075), 1);
    CHECK_NEAR(kvco_central(c, 0.35, 0.075), 2e9, 1e3);  // a factor of 2 or a sign would miss by GHz/V
    CHECK_NEAR(kvco_local(c, 0.27), 2e9, 1e3);
    CHECK_NEAR(kvco_local(c, 0.5), 2e9, 1e3);          // the last sample reads the last segment
    CHECK_NEAR(solve_curve(c, 4.1e9), 0.35 + 0.1e9 / 2e9, 1e-9);
    // a quadratic: f = 1e9 (1 + 10 (v - 0.2)^2): the local slope picks the right segment
    TuningCurve q;
    for (double v : {0.2, 0.3, 0.4}) {
        q.v.push_back(v);
        q.f.push_back(1e9 * (1 + 10 * (v - 0.2) * (v - 0.2)));
    }
    CHECK_NEAR(kvco_local(q, 0.25), 1e9, 1);   // (1.1 - 1) GHz / 0.1 V
    CHECK_NEAR(kvco_local(q, 0.35), 3e9, 1);   // (1.4 - 1.1) GHz / 0.1 V
    CHECK_NEAR(kvco_central(q, 0.3, 0.05), 2e9, 1);
}

UNIT_CASE(kvco_curve_bad_input) {
    TuningCurve c = line(4e9, 0.5);
    CHECK_THROWS(curve_at(c, 0.19));
    CHECK_THROWS(curve_at(c, 0.51));
    CHECK_THROWS(kvco_central(c, 0.45, 0.1));  // reaches past the last sample
    CHECK_THROWS(kvco_central(c, 0.35, 0.0));
    CHECK_THROWS(solve_curve(c, 5e9));
    TuningCurve empty;
    CHECK_THROWS(curve_at(empty, 0.3));
    TuningCurve short1;
    short1.v = {0.3};
    short1.f = {1e9};
    CHECK_THROWS(check_curve(short1));
    TuningCurve sizes = c;
    sizes.f.pop_back();
    CHECK_THROWS(curve_at(sizes, 0.3));
    TuningCurve order = c;
    std::swap(order.v[1], order.v[2]);
    CHECK_THROWS(curve_at(order, 0.3));
    TuningCurve nan = c;
    nan.f[2] = std::nan("");
    CHECK_THROWS(curve_at(nan, 0.3));
    TuningCurve neg = c;
    neg.f[0] = -1;
    CHECK_THROWS(curve_at(neg, 0.3));
    TuningCurve down = line(4e9, -0.5);  // decreasing: no inverse
    CHECK_THROWS(solve_curve(down, 4e9));
}

UNIT_CASE(kvco_range_known) {
    const std::vector<TuningCurve> b = bank();
    const Range r = tuning_range(b, 0.2, 0.5);
    CHECK_NEAR(r.f_min, 6e9 / std::pow(1.07, 15) * (1 - 0.09), 1);
    CHECK_NEAR(r.f_max, 6e9 * (1 + 0.09), 1);
    CHECK(r.band_min == 15);
    CHECK(r.band_max == 0);
    // the window's ends swapped must fail, not give the other end's frequency
    CHECK_THROWS(tuning_range(b, 0.5, 0.2));
    CHECK_THROWS(tuning_range({}, 0.2, 0.5));
    // the slowest band need not be the last one: a list in reverse order gives the same range
    std::vector<TuningCurve> rev(b.rbegin(), b.rend());
    const Range q = tuning_range(rev, 0.2, 0.5);
    CHECK_NEAR(q.f_min, r.f_min, 1);
    CHECK_NEAR(q.f_max, r.f_max, 1);
    CHECK(q.band_min == 0 && q.band_max == 15);
}

UNIT_CASE(kvco_overlap_known) {
    // span of each band: 0.6 * 0.3 = 18 % of its f_mid; step 7 %: overlap = top of the slower band
    // (f_mid / 1.07 * 1.09) less the bottom of the faster (f_mid * 0.91), over the faster's span
    const std::vector<TuningCurve> b = bank(1.07, 0.6);
    const Overlaps o = band_overlaps(b, 0.2, 0.5);
    const double expect = 100 * (1.09 / 1.07 - 0.91) / 0.18;
    CHECK(o.pct.size() == 15);
    for (double p : o.pct) CHECK_NEAR(p, expect, 1e-6);
    CHECK_NEAR(o.least, expect, 1e-6);
    // a gap: step 20 % > span 18 %
    const Overlaps g = band_overlaps(bank(1.20, 0.6), 0.2, 0.5);
    CHECK(g.least < 0);
    CHECK_NEAR(g.least, 100 * (1.09 / 1.20 - 0.91) / 0.18, 1e-6);
}

UNIT_CASE(kvco_overlap_worst_both_orders) {
    // bands 0..3: one pair with a larger step; the least overlap must be that pair's, whichever
    // end of the list it sits at
    std::vector<TuningCurve> b = {line(6e9, 0.6), line(6e9 / 1.05, 0.6), line(6e9 / 1.05 / 1.12, 0.6),
                                  line(6e9 / 1.05 / 1.12 / 1.05, 0.6)};
    const Overlaps o = band_overlaps(b, 0.2, 0.5);
    CHECK(o.pair == 1);
    CHECK_NEAR(o.least, o.pct[1], 0);
    CHECK(o.pct[1] < o.pct[0] && o.pct[1] < o.pct[2]);
    std::vector<TuningCurve> r(b.rbegin(), b.rend());
    const Overlaps q = band_overlaps(r, 0.2, 0.5);
    CHECK(q.pair == 1);
    CHECK_NEAR(q.least, o.least, 1e-9);
    // the larger of the two spans is the denominator: a pair of unequal spans
    std::vector<TuningCurve> u = {line(5e9, 0.6), line(5e9, 0.3)};  // same centre: the narrow one lies inside
    const Overlaps w = band_overlaps(u, 0.2, 0.5);
    CHECK_NEAR(w.least, 100 * 0.09 / 0.18, 1e-6);  // overlap = the narrow band's span, half the wide one's
    std::vector<TuningCurve> w2 = {u[1], u[0]};
    CHECK_NEAR(band_overlaps(w2, 0.2, 0.5).least, w.least, 1e-9);
}

UNIT_CASE(kvco_overlap_bad_input) {
    CHECK_THROWS(band_overlaps({line(5e9, 0.5)}, 0.2, 0.5));
    CHECK_THROWS(band_overlaps(bank(), 0.2, 0.6));  // past the curves
    CHECK_THROWS(band_overlaps({line(5e9, 0.0), line(4e9, 0.5)}, 0.2, 0.5));  // no span
}

UNIT_CASE(kvco_choose_band_known) {
    const std::vector<TuningCurve> b = bank(1.07, 0.6);
    // 6 GHz / 1.07^5 sits at the centre of band 5 and inside band 4's and 6's windows off-centre
    const double f5 = 6e9 / std::pow(1.07, 5);
    const BandChoice c = choose_band(b, f5, 0.25, 0.45);
    CHECK(c.found);
    CHECK(c.band == 5);
    CHECK_NEAR(c.v, 0.35, 1e-9);
    CHECK_NEAR(c.margin, 0.1, 1e-9);
    CHECK_NEAR(c.kvco, 0.6 * f5, 1e-3);
    // a target just above band 5's centre: band 5 still nearest the centre (not band 4 near its bottom)
    const BandChoice d = choose_band(b, f5 * 1.01, 0.25, 0.45);
    CHECK(d.band == 5);
    CHECK_NEAR(d.v, 0.35 + 0.01 / 0.6, 1e-9);
    // a band order reversed in the list still picks the same curve
    std::vector<TuningCurve> r(b.rbegin(), b.rend());
    const BandChoice e = choose_band(r, f5, 0.25, 0.45);
    CHECK(e.band == 10);
    // out of every band's reach inside the window
    CHECK(!choose_band(b, 9e9, 0.25, 0.45).found);
    CHECK(!choose_band(b, 1e9, 0.25, 0.45).found);
    CHECK_THROWS(choose_band(b, f5, 0.45, 0.25));
    CHECK_THROWS(choose_band(b, -1, 0.25, 0.45));
    std::vector<TuningCurve> bad = b;
    bad[3].f[2] = bad[3].f[1];  // flat: not strictly increasing
    CHECK_THROWS(choose_band(bad, f5, 0.25, 0.45));
}

UNIT_CASE(kvco_common_grid) {
    // band b at f = 6 GHz / 1.07^b (1 + 0.6 (v - 0.35)), its samples a few mV off the levels; the grid
    // lies inside every band's span and reads each band there
    const std::vector<double> levels = {0.196, 0.273, 0.35, 0.427, 0.504};
    std::vector<TuningCurve> b(16);
    for (int i = 0; i < 16; ++i)
        for (std::size_t j = 0; j < levels.size(); ++j) {
            const double v = levels[j] + 0.001 * static_cast<double>((i + j) % 3) - 0.001;
            b[i].v.push_back(v);
            b[i].f.push_back(6e9 / std::pow(1.07, i) * (1 + 0.6 * (v - 0.35)));
        }
    const CurveTable t = common_grid(b);
    CHECK(t.v.size() == 5 && t.f.size() == 16);
    CHECK_NEAR(t.v.front(), 0.197, 1e-12);  // the highest first sample
    CHECK_NEAR(t.v.back(), 0.503, 1e-12);   // the lowest last sample
    for (int i = 0; i < 16; ++i)
        for (std::size_t j = 0; j < t.v.size(); ++j)
            CHECK_NEAR(t.f[i][j], 6e9 / std::pow(1.07, i) * (1 + 0.6 * (t.v[j] - 0.35)), 1);
    std::vector<TuningCurve> miss = b;
    miss[7].v.pop_back();
    miss[7].f.pop_back();
    CHECK_THROWS(common_grid(miss));
    CHECK_THROWS(common_grid({}));
}

UNIT_CASE(kvco_period_drift_known) {
    // two phases of a clock whose f rises as f0 (1 + r t), r = 1e4 /s (1 % per us), from t = 0
    const double f0 = 3e9, r = 1e4;
    std::vector<std::vector<double>> trains(2);
    for (int ph = 0; ph < 2; ++ph) {
        double t = ph * 0.5 / f0;
        while (t < 40e-9) {
            trains[ph].push_back(t);
            t += 1.0 / (f0 * (1 + r * t));
        }
    }
    const std::vector<PeriodSample> p = phase_periods(trains);
    CHECK(p.size() > 200);
    for (std::size_t k = 1; k < p.size(); ++k) CHECK(p[k].t >= p[k - 1].t);
    const Drift d = period_drift(p, 5e-9, 35e-9, 20e-9, 40);
    CHECK_NEAR(d.f, f0 * (1 + r * 20e-9), f0 * 1e-5);
    CHECK_NEAR(d.rate, r, r * 0.02);  // a factor of 2 or a sign would miss
    // a falling f reads as a negative rate
    std::vector<std::vector<double>> down(1);
    for (double t = 0; t < 40e-9; t += 1.0 / (f0 * (1 - r * t))) down[0].push_back(t);
    CHECK_NEAR(period_drift(phase_periods(down), 5e-9, 35e-9, 0, 20).rate, -r, r * 0.02);
}

UNIT_CASE(kvco_period_drift_bad_input) {
    std::vector<std::vector<double>> e = {{0, 1e-9, 2e-9, 3e-9, 4e-9}};
    const std::vector<PeriodSample> p = phase_periods(e);
    CHECK(p.size() == 4);
    CHECK_THROWS(period_drift(p, 0, 5e-9, 0, 10));      // too few
    CHECK_THROWS(period_drift(p, 5e-9, 0, 0, 3));       // span reversed
    CHECK_THROWS(period_drift(p, 0, 5e-9, 0, 2));       // min_n below 3
    CHECK_THROWS(phase_periods({{0, 2e-9, 1e-9}}));     // not increasing
    CHECK_THROWS(phase_periods({{0, std::nan("")}}));
}

UNIT_CASE(kvco_exp_settling_known) {
    // f = 3 GHz (1 - 0.004 (1 - exp(-t / 2.7 us))), sampled every 50 ns over 5 tau
    std::vector<double> t, f;
    for (int k = 0; k < 270; ++k) {
        t.push_back(k * 50e-9);
        f.push_back(3e9 * (1 - 0.004 * (1 - std::exp(-t.back() / 2.7e-6))));
    }
    const ExpSettling e = exp_settling(t, f);
    CHECK_NEAR(e.f_end, 3e9 * (1 - 0.004), 3e9 * 0.004 * 0.02);
    CHECK_NEAR(e.tau, 2.7e-6, 2.7e-6 * 0.05);
    // a rising settling gives the same tau
    for (double& x : f) x = 6e9 - x;
    CHECK_NEAR(exp_settling(t, f).tau, 2.7e-6, 2.7e-6 * 0.05);
}

UNIT_CASE(kvco_exp_settling_bad_input) {
    std::vector<double> t(30), f(30, 3e9);
    for (int k = 0; k < 30; ++k) t[k] = k * 1e-9;
    CHECK_THROWS(exp_settling(t, f));  // flat: no step to fit
    std::vector<double> grow(30);
    for (int k = 0; k < 30; ++k) grow[k] = 3e9 * (1 + 1e-3 * k);
    CHECK_THROWS(exp_settling(t, grow));  // runs away, never settles to its last tenth
    CHECK_THROWS(exp_settling({0, 1e-9}, {3e9, 3e9}));
    std::vector<double> ts = t;
    ts[5] = ts[4];
    CHECK_THROWS(exp_settling(ts, f));
}
