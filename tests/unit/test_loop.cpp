// Unit tests of the loop measurements (meas/loop.cpp): analytic loops with known crossover,
// margin and bandwidth, tight enough to catch a factor of 2; lock-time traces whose answer is known
// by construction, with the flag and the settling each the later one; step-mismatch traces on
// unequal grids, both ways round; worst-picking in both orders; bad inputs that must throw.
#include <cmath>
#include <complex>
#include <limits>
#include <vector>

#include "rannoch/loop.hpp"
#include "unit.hpp"

using namespace rannoch::meas;
using cd = std::complex<double>;

namespace {

constexpr double kPi = 3.14159265358979323846;

// Type-II second-order loop: G = wn^2 (1 + 2 zeta s / wn) / s^2, H = G / (1 + G).
// Known answers: crossover wc = wn sqrt(2 zeta^2 + sqrt(4 zeta^4 + 1)), margin atan(2 zeta wc / wn);
// -3 dB bandwidth w3 = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)).
struct SecondOrder {
    double fn, zeta;
    cd g(double f) const {
        const double wn = 2 * kPi * fn;
        const cd s(0, 2 * kPi * f);
        return wn * wn * (1.0 + 2 * zeta * s / wn) / (s * s);
    }
    cd h(double f) const {
        const cd x = g(f);
        return x / (1.0 + x);
    }
    double fc() const { return fn * std::sqrt(2 * zeta * zeta + std::sqrt(4 * std::pow(zeta, 4) + 1)); }
    double pm() const { return std::atan(2 * zeta * fc() / fn) * 180 / kPi; }
    double f3() const {
        const double a = 1 + 2 * zeta * zeta;
        return fn * std::sqrt(a + std::sqrt(a * a + 1));
    }
};

}  // namespace

UNIT_CASE(loop_unity_gain_second_order) {
    for (double zeta : {0.5, 0.707, 1.0}) {
        const SecondOrder l{5e6, zeta};
        const Crossover c = unity_gain([&](double f) { return l.g(f); }, 1e3, 1e10);
        CHECK_NEAR(c.f_hz / l.fc(), 1.0, 1e-6);
        CHECK_NEAR(c.pm_deg, l.pm(), 1e-4);
    }
    // zeta 0.707: wc = 1.5537 wn and PM 65.5 deg, typed in from the formula as a check of it
    const SecondOrder l{1e6, 0.707};
    CHECK_NEAR(l.fc(), 1.5537e6, 1e3);
    CHECK_NEAR(l.pm(), 65.53, 0.05);
}

UNIT_CASE(loop_unity_gain_with_delay) {
    // a delay e^(-s tau) keeps |G| and takes 360 f tau degrees off the margin
    const SecondOrder l{5e6, 0.707};
    const double tau = 1.0 / 600e6;
    const Crossover c = unity_gain([&](double f) { return l.g(f) * std::exp(cd(0, -2 * kPi * f * tau)); }, 1e3, 1e10);
    CHECK_NEAR(c.f_hz / l.fc(), 1.0, 1e-6);
    CHECK_NEAR(c.pm_deg, l.pm() - 360 * l.fc() * tau, 1e-4);
    // a lag past -180 deg at the crossover gives a negative margin (unwrapped, not +360)
    const double big = 60e-9;
    const Crossover n = unity_gain([&](double f) { return l.g(f) * std::exp(cd(0, -2 * kPi * f * big)); }, 1e3, 1e9);
    CHECK(n.pm_deg < 0);
    CHECK_NEAR(n.pm_deg, l.pm() - 360 * l.fc() * big, 1e-3);
}

UNIT_CASE(loop_unity_gain_bad_input) {
    const SecondOrder l{5e6, 0.707};
    // the crossover outside the range: no crossing
    CHECK_THROWS(unity_gain([&](double f) { return l.g(f); }, 1e9, 1e10));
    CHECK_THROWS(unity_gain([&](double f) { return l.g(f); }, 1e3, 1e5));
    // a gain that crosses 1 three times: ambiguous
    CHECK_THROWS(unity_gain([](double f) { return cd(2 + std::sin(std::log10(f) * 3), 0) * (f < 1e8 ? 0.7 : 0.1); }, 1e3, 1e9));
    // a NaN or a zero sample, a bad range
    CHECK_THROWS(unity_gain([](double) { return cd(std::numeric_limits<double>::quiet_NaN(), 0); }, 1e3, 1e9));
    CHECK_THROWS(unity_gain([](double) { return cd(0, 0); }, 1e3, 1e9));
    CHECK_THROWS(unity_gain([&](double f) { return l.g(f); }, 1e9, 1e3));
    CHECK_THROWS(unity_gain([&](double f) { return l.g(f); }, 0, 1e9));
}

UNIT_CASE(loop_bandwidth_known) {
    // first order: H = 1 / (1 + s / w0): -3 dB exactly at f0
    const double f0 = 7e6;
    const double b1 = bandwidth_3db([&](double f) { return 1.0 / (1.0 + cd(0, f / f0)); }, 1e3, 1e10);
    CHECK_NEAR(b1 / f0, 1.0, 1e-6);
    // second order with peaking: the formula
    for (double zeta : {0.5, 0.707, 1.0}) {
        const SecondOrder l{5e6, zeta};
        const double b = bandwidth_3db([&](double f) { return l.h(f); }, 1e3, 1e10);
        CHECK_NEAR(b / l.f3(), 1.0, 1e-6);
    }
    // typed-in value: zeta 0.707, fn 1 MHz: f3 = 2.0582 MHz
    const SecondOrder l{1e6, 0.707};
    CHECK_NEAR(bandwidth_3db([&](double f) { return l.h(f); }, 1e3, 1e10), 2.0582e6, 1e3);
    // the level is relative to |H(f_lo)|: a gain of 3 moves nothing
    const double b3 = bandwidth_3db([&](double f) { return 3.0 / (1.0 + cd(0, f / f0)); }, 1e3, 1e10);
    CHECK_NEAR(b3 / f0, 1.0, 1e-6);
}

UNIT_CASE(loop_bandwidth_bad_input) {
    CHECK_THROWS(bandwidth_3db([](double) { return cd(1, 0); }, 1e3, 1e9));                             // never falls
    CHECK_THROWS(bandwidth_3db([](double f) { return 1.0 / (1.0 + cd(0, f / 1e9)); }, 1e3, 1e8));     // above at f_hi
    CHECK_THROWS(bandwidth_3db([](double f) { return f > 1e6 ? cd(1.0 / 0.0, 0) : cd(1, 0); }, 1e3, 1e9));
    CHECK_THROWS(bandwidth_3db([](double f) { return 1.0 / (1.0 + cd(0, f / 1e6)); }, -1, 1e9));
}

namespace {
// A per-cycle trace: period T from t = 0; pe = a e^(-k/10) (s); flag 1 from cycle kflag on, except
// a dip at kdip when given.
struct Trace {
    std::vector<double> t, flag, pe;
};
Trace trace(std::size_t n, double a, std::size_t kflag, long kdip = -1) {
    Trace tr;
    const double T = 1 / 300e6;
    for (std::size_t k = 0; k < n; ++k) {
        tr.t.push_back(k * T);
        tr.flag.push_back(k >= kflag && static_cast<long>(k) != kdip ? 1 : 0);
        tr.pe.push_back(a * std::exp(-static_cast<double>(k) / 10));
    }
    return tr;
}
}  // namespace

UNIT_CASE(loop_settle_time_known) {
    const double T = 1 / 300e6;
    // pe = 100 ps e^(-k/10) is within 20 ps from k = 17 on (e^(-1.6) = 0.202, e^(-1.7) = 0.183)
    Trace a = trace(400, 100e-12, 50);  // the flag is the later: cycle 50
    SettleTime s = settle_time(a.t, a.flag, a.pe, 0, 20e-12, 100);
    CHECK_NEAR(s.t_settle, 17 * T, 1e-15);
    CHECK_NEAR(s.t_flag, 50 * T, 1e-15);
    CHECK_NEAR(s.time, 50 * T, 1e-15);
    // the settling is the later: a larger start, -400 ps (negative: the sign does not matter),
    // within 20 ps from k = 30 (e^(-2.9) = 0.055 x 400 = 22, e^(-3.0) = 19.9)
    Trace b = trace(400, -400e-12, 10);
    s = settle_time(b.t, b.flag, b.pe, 0, 20e-12, 100);
    CHECK_NEAR(s.t_settle, 30 * T, 1e-15);
    CHECK_NEAR(s.time, 30 * T, 1e-15);
    // from a later start t0 = 5 T
    s = settle_time(b.t, b.flag, b.pe, 5 * T, 20e-12, 100);
    CHECK_NEAR(s.time, 25 * T, 1e-15);
    // a dip of the flag at cycle 80 makes the last run start at 81
    Trace c = trace(400, 100e-12, 50, 80);
    s = settle_time(c.t, c.flag, c.pe, 0, 20e-12, 100);
    CHECK_NEAR(s.time, 81 * T, 1e-15);
    // a phase error that leaves the band again at cycle 120 and comes back at 121
    Trace d = trace(400, 100e-12, 50);
    d.pe[120] = 25e-12;
    s = settle_time(d.t, d.flag, d.pe, 0, 20e-12, 100);
    CHECK_NEAR(s.time, 121 * T, 1e-15);
}

UNIT_CASE(loop_settle_time_bad_input) {
    Trace a = trace(400, 100e-12, 50);
    Trace e = a;
    e.flag.back() = 0;  // not locked at the end
    CHECK_THROWS(settle_time(e.t, e.flag, e.pe, 0, 20e-12, 10));
    e = a;
    e.pe.back() = 30e-12;  // not settled at the end
    CHECK_THROWS(settle_time(e.t, e.flag, e.pe, 0, 20e-12, 10));
    CHECK_THROWS(settle_time(a.t, a.flag, a.pe, 0, 20e-12, 360));  // too short a tail after cycle 50
    e = a;
    e.flag[3] = 2;
    CHECK_THROWS(settle_time(e.t, e.flag, e.pe, 0, 20e-12, 10));
    e = a;
    e.pe[7] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(settle_time(e.t, e.flag, e.pe, 0, 20e-12, 10));
    e = a;
    std::swap(e.t[5], e.t[6]);
    CHECK_THROWS(settle_time(e.t, e.flag, e.pe, 0, 20e-12, 10));
    e = a;
    e.flag.pop_back();
    CHECK_THROWS(settle_time(e.t, e.flag, e.pe, 0, 20e-12, 10));
    CHECK_THROWS(settle_time(a.t, a.flag, a.pe, 0, 0, 10));
    CHECK_THROWS(settle_time(a.t, a.flag, a.pe, 1.0, 20e-12, 10));  // no sample after t0
}

UNIT_CASE(loop_step_mismatch_known) {
    // two straight lines 3 ps apart on grids offset by half a sample: the gap is 3 ps wherever
    // they are compared; a 100 ps step makes it 3 %; either order and the step's sign give the same
    std::vector<double> ta, pa, tb, pb;
    for (int k = 0; k < 50; ++k) {
        ta.push_back(k * 1e-9);
        pa.push_back(100e-12 - 1e-12 * k);
        tb.push_back((k + 0.5) * 1e-9);
        pb.push_back(100e-12 - 1e-12 * (k + 0.5) + 3e-12);
    }
    CHECK_NEAR(step_mismatch_pct(ta, pa, tb, pb, 100e-12), 3.0, 1e-9);
    CHECK_NEAR(step_mismatch_pct(tb, pb, ta, pa, 100e-12), 3.0, 1e-9);
    CHECK_NEAR(step_mismatch_pct(ta, pa, tb, pb, -100e-12), 3.0, 1e-9);
    CHECK_NEAR(step_mismatch_pct(ta, pa, tb, pb, 50e-12), 6.0, 1e-9);
    // one sample of b 10 ps off, seen from b's side even though a's samples straddle it
    pb[20] += 10e-12;
    CHECK_NEAR(step_mismatch_pct(ta, pa, tb, pb, 100e-12), 13.0, 1e-9);
    CHECK_NEAR(step_mismatch_pct(tb, pb, ta, pa, 100e-12), 13.0, 1e-9);
    // a gap outside the common span does not count
    std::vector<double> tc = ta, pc = pa;
    tc.push_back(60e-9);
    pc.push_back(1e-9);
    CHECK_NEAR(step_mismatch_pct(tc, pc, ta, pa, 100e-12), 0.0, 1e-9);
}

UNIT_CASE(loop_step_mismatch_bad_input) {
    std::vector<double> t{0, 1e-9, 2e-9}, p{1e-12, 2e-12, 3e-12};
    CHECK_THROWS(step_mismatch_pct(t, p, t, p, 0));
    CHECK_THROWS(step_mismatch_pct(t, p, t, p, std::numeric_limits<double>::infinity()));
    std::vector<double> far{10e-9, 11e-9, 12e-9};
    CHECK_THROWS(step_mismatch_pct(t, p, far, p, 1e-12));  // no common span
    std::vector<double> bad = p;
    bad[1] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(step_mismatch_pct(t, bad, t, p, 1e-12));
    std::vector<double> back{0, 2e-9, 1e-9};
    CHECK_THROWS(step_mismatch_pct(back, p, t, p, 1e-12));
    std::vector<double> short_p{1e-12, 2e-12};
    CHECK_THROWS(step_mismatch_pct(t, short_p, t, p, 1e-12));
}

UNIT_CASE(loop_latest_both_orders) {
    const Latest a = latest({1.2e-6, 1.9e-6, 0.7e-6});
    CHECK_NEAR(a.value, 1.9e-6, 0);
    CHECK(a.index == 1);
    const Latest b = latest({0.7e-6, 1.2e-6, 1.9e-6});
    CHECK_NEAR(b.value, 1.9e-6, 0);
    CHECK(b.index == 2);
    const Latest c = latest({1.9e-6, 0.7e-6, 1.2e-6});
    CHECK(c.index == 0);
    CHECK_THROWS(latest({}));
    CHECK_THROWS(latest({1.0, std::numeric_limits<double>::quiet_NaN()}));
}
