// Unit tests of the phase-noise measurements (meas/isf.cpp): kick shifts read from edge trains of a
// known period with known phase jumps (sign and size: a factor of 2 or a swapped sign misses), the
// kick's place in the cycle, the ISF's mean and rms of a known periodic line, the white and flicker
// combinations against their closed forms, a current's S_phi, the integrated jitter of a known power
// law, L(f); and missing, garbled or broken inputs that must throw.
#include <algorithm>
#include <cmath>
#include <vector>

#include "rannoch/isf.hpp"
#include "unit.hpp"

using namespace rannoch::meas;

namespace {

constexpr double kPi = 3.14159265358979323846;

// Two trains (a node's rising and falling edges) of period T from t = 0, the falling half a period
// after the rising; at each kick time every later edge moves by -jump[k] seconds (earlier: the phase
// advances by 2 pi jump / T).
std::vector<std::vector<double>> trains(double T, double t_end, const std::vector<double>& t_kick,
                                        const std::vector<double>& jump, double offset = 0.1) {
    std::vector<std::vector<double>> tr(2);
    for (int j = 0; j < 2; ++j) {
        for (double t = (offset + 0.5 * j) * T; t < t_end; t += T) {
            double s = 0;
            for (std::size_t k = 0; k < t_kick.size(); ++k)
                if (t - s > t_kick[k]) s += jump[k];
            tr[j].push_back(t - s);
        }
    }
    return tr;
}

}  // namespace

UNIT_CASE(isf_kick_shift_known_jumps) {
    const double T = 200e-12;
    const std::vector<double> tk = {1.03e-9, 1.55e-9, 2.1e-9};
    const std::vector<double> jump = {1e-12, -0.5e-12, 2e-12};  // advance, delay, advance (unequal sizes)
    const auto tr = trains(T, 3e-9, tk, jump);
    const auto k = kick_shifts(tr, 0, tk, 0.25e-9, 0.2e-9, 2.9e-9);
    CHECK(k.size() == 3);
    for (int i = 0; i < 3; ++i) {
        CHECK_NEAR(k[i].dphi, 2 * kPi * jump[i] / T, 1e-6);  // 1 ps of 200: 0.0314 rad
        CHECK_NEAR(k[i].period, T, 1e-18);
    }
    // where in the cycle: the rising train's edges sit at 0.1 T + n T, so kick 0 at 1.03 ns is
    // (1030 - 20 - 1000) / 200 = 0.05 of the cycle after one
    CHECK_NEAR(k[0].theta, 2 * kPi * 0.05, 1e-6);
    // kick 1 comes after kick 0's advance of 1 ps: (1550 - 19 - 1400) / 200 = 0.655
    CHECK_NEAR(k[1].theta, 2 * kPi * 0.655, 1e-6);
}

UNIT_CASE(isf_kick_shift_bad_input) {
    const double T = 200e-12;
    const std::vector<double> tk = {1.03e-9, 1.55e-9};
    const std::vector<double> jump = {1e-12, 1e-12};
    auto tr = trains(T, 3e-9, tk, jump);
    CHECK_THROWS(kick_shifts(tr, 2, tk, 0.25e-9, 0.2e-9, 2.9e-9));              // no such reference train
    CHECK_THROWS(kick_shifts(tr, 0, {1.55e-9, 1.03e-9}, 0.25e-9, 0.2e-9, 2.9e-9));  // kicks out of order
    CHECK_THROWS(kick_shifts(tr, 0, tk, 0.6e-9, 0.2e-9, 2.9e-9));               // windows overlap the next kick
    CHECK_THROWS(kick_shifts(tr, 0, tk, 0.25e-9, 0.2e-9, 1.7e-9));              // record too short
    CHECK_THROWS(kick_shifts(tr, 0, {}, 0.25e-9, 0.2e-9, 2.9e-9));
    auto broken = tr;
    broken[1].erase(broken[1].begin() + 6);  // a missed edge
    CHECK_THROWS(kick_shifts(broken, 0, tk, 0.25e-9, 0.2e-9, 2.9e-9));
    auto garbled = tr;
    garbled[0][4] = NAN;
    CHECK_THROWS(kick_shifts(garbled, 0, tk, 0.25e-9, 0.2e-9, 2.9e-9));
    // a window with no edge of some train: kicks 0.1 periods apart leave no room
    CHECK_THROWS(kick_shifts(tr, 0, {1.03e-9, 1.23e-9}, 0.19e-9, 0.2e-9, 2.9e-9));
}

UNIT_CASE(isf_fit_period) {
    const auto tr = trains(250e-12, 3e-9, {}, {});
    CHECK_NEAR(fit_period(tr, 0.5e-9, 2.5e-9), 250e-12, 1e-18);
    CHECK_THROWS(fit_period(tr, 0.5e-9, 0.6e-9));  // no train with two edges
}

UNIT_CASE(isf_cycle_statistics) {
    // h = 1 + 2 sin(theta) sampled at 64 points: mean 1, rms sqrt(1 + 2) (sampled line: within 0.5 %)
    Isf isf;
    for (int k = 0; k < 64; ++k) {
        isf.theta.push_back(2 * kPi * k / 64);
        isf.h.push_back(1 + 2 * std::sin(2 * kPi * k / 64));
    }
    CHECK_NEAR(cycle_mean(isf), 1.0, 1e-9);
    CHECK_NEAR(cycle_rms(isf), std::sqrt(3.0), 0.01);
    // periodic interpolation across 2 pi and for negative phases
    CHECK_NEAR(isf_at(isf, 2 * kPi + 2 * kPi / 64), isf.h[1], 1e-12);
    CHECK_NEAR(isf_at(isf, -2 * kPi / 128), 0.5 * (isf.h[0] + isf.h[63]), 1e-12);
    // a triangle: exact for the piecewise line: 0 at 0, 1 at pi/2, 0 at pi, -1 at 3pi/2 (8 points)
    Isf tri;
    for (int k = 0; k < 8; ++k) {
        tri.theta.push_back(2 * kPi * k / 8);
        tri.h.push_back(std::vector<double>{0, 0.5, 1, 0.5, 0, -0.5, -1, -0.5}[k]);
    }
    CHECK_NEAR(cycle_mean(tri), 0.0, 1e-12);
    CHECK_NEAR(cycle_rms(tri), std::sqrt(1.0 / 3), 1e-12);
}

UNIT_CASE(isf_from_kicks_checks) {
    std::vector<KickShift> k;
    for (int i = 0; i < 16; ++i) {
        KickShift s;
        s.theta = 2 * kPi * ((i * 5) % 16) / 16;  // out of order: sorted by the function
        s.dphi = 1e-3 * std::cos(s.theta);
        k.push_back(s);
    }
    const Isf isf = isf_from_kicks(k, 0.5e-15);
    CHECK(isf.theta.size() == 16);
    CHECK_NEAR(isf.theta[1], 2 * kPi / 16, 1e-12);
    CHECK_NEAR(isf.h[0], 1e-3 / 0.5e-15, 1);  // rad/C: 2e12, not 1e12 or -2e12
    CHECK_THROWS(isf_from_kicks(k, 0));
    CHECK_THROWS(isf_from_kicks(std::vector<KickShift>(k.begin(), k.begin() + 7), 0.5e-15));
    auto gap = k;  // half the cycle without a kick
    gap.erase(std::remove_if(gap.begin(), gap.end(), [](const KickShift& s) { return s.theta > kPi; }), gap.end());
    for (int i = 0; i < 4; ++i) {
        KickShift s;
        s.theta = 0.01 + 0.02 * i;
        gap.push_back(s);
    }
    CHECK_THROWS(isf_from_kicks(gap, 0.5e-15));
    auto twin = k;
    twin[3].theta = twin[4].theta;
    CHECK_THROWS(isf_from_kicks(twin, 0.5e-15));
}

UNIT_CASE(isf_ring_noise_closed_forms) {
    // h = 2 sin(theta) (rms^2 = 2, mean 0) on 256 points; one generator, white 1e-22 A^2/Hz at every
    // point: S_phi = nodes * 2 * 1e-22 / (2 pi f)^2
    Isf isf;
    for (int k = 0; k < 256; ++k) {
        isf.theta.push_back(2 * kPi * k / 256);
        isf.h.push_back(2 * std::sin(2 * kPi * k / 256));
    }
    const std::vector<double> f = {1e3, 1e6};
    CycleNoise g;
    for (int k = 0; k < 16; ++k) {
        g.theta.push_back(2 * kPi * k / 16);
        g.s_white.push_back({1e-22, 1e-22});
        g.s_flicker.push_back({0, 0});
    }
    std::vector<double> s = ring_s_phi(isf, {g}, f, 8);
    CHECK_NEAR(s[1] / (8 * 2 * 1e-22 / std::pow(2 * kPi * 1e6, 2)), 1.0, 1e-3);
    // a flicker source at the same level everywhere: its up-conversion goes with the ISF's mean (0)
    CycleNoise fl = g;
    for (auto& v : fl.s_white) v = {0, 0};
    for (auto& v : fl.s_flicker) v = {1e-19, 1e-22};
    s = ring_s_phi(isf, {fl}, f, 8);
    CHECK(s[0] < 1e-6 * 1e-19 * 8 * 2 / std::pow(2 * kPi * 1e3, 2));
    // flicker only where h > 0 (theta < pi): mean(h sqrt(S)) = sqrt(S) * (1/2pi) int_0^pi 2 sin = 2 sqrt(S) / pi
    CycleNoise half;
    for (int k = 0; k < 64; ++k) {
        half.theta.push_back(2 * kPi * k / 64);
        half.s_white.push_back({0, 0});
        half.s_flicker.push_back(k < 32 ? std::vector<double>{1e-19, 1e-22} : std::vector<double>{0, 0});
    }
    s = ring_s_phi(isf, {half}, f, 1);
    const double m = 2 * std::sqrt(1e-19) / kPi;
    // sqrt(S) is a line between the generator's 64 points, so its ramp down over the last 1/64 of
    // each half costs (1 + cos(pi / 32))^2 / 4 = 0.995 of the square: within 1 %
    CHECK_NEAR(s[0] / (m * m / std::pow(2 * kPi * 1e3, 2)), 1.0, 0.01);
    // the same flicker where h < 0 gives the same (a square: the sign does not matter)
    CycleNoise other = half;
    for (int k = 0; k < 64; ++k) other.s_flicker[k] = k >= 32 ? std::vector<double>{1e-19, 1e-22} : std::vector<double>{0, 0};
    const std::vector<double> s2 = ring_s_phi(isf, {other}, f, 1);
    CHECK_NEAR(s2[0] / s[0], 1.0, 1e-6);
    // two independent generators, one on each half: their parts add (they don't cancel)
    const std::vector<double> s3 = ring_s_phi(isf, {half, other}, f, 1);
    CHECK_NEAR(s3[0] / s[0], 2.0, 1e-6);
    // a generator returning through a terminal whose ISF is 1: with h = 1 + 2 sin the current sees
    // 2 sin: the same S_phi as the first case (without the return: mean((1 + 2 sin)^2) = 3, not 2)
    Isf lifted = isf;
    for (double& h : lifted.h) h += 1;
    CycleNoise ret = g;
    ret.h_return = 1;
    s = ring_s_phi(lifted, {ret}, f, 8);
    CHECK_NEAR(s[1] / (8 * 2 * 1e-22 / std::pow(2 * kPi * 1e6, 2)), 1.0, 1e-3);
    s = ring_s_phi(lifted, {g}, f, 8);
    CHECK_NEAR(s[1] / (8 * 3 * 1e-22 / std::pow(2 * kPi * 1e6, 2)), 1.0, 1e-3);
    // bad inputs
    CHECK_THROWS(ring_s_phi(isf, {}, f, 8));
    CycleNoise nan_ret = g;
    nan_ret.h_return = NAN;
    CHECK_THROWS(ring_s_phi(isf, {nan_ret}, f, 8));
    CycleNoise bad = g;
    bad.s_white[3] = {1e-22};
    CHECK_THROWS(ring_s_phi(isf, {bad}, f, 8));
    bad = g;
    bad.s_white[3][0] = -1e-22;
    CHECK_THROWS(ring_s_phi(isf, {bad}, f, 8));
    CHECK_THROWS(ring_s_phi(isf, {g}, {0.0, 1e6}, 8));
}

UNIT_CASE(isf_current_and_jitter) {
    // K_I = 1e12 Hz/A, S_i = 1e-22 A^2/Hz: S_f = 1e2 Hz^2/Hz, S_phi = 100 / f^2
    std::vector<double> f;
    for (double x = 1e3; x <= 1.0001e9; x *= std::pow(10.0, 0.1)) f.push_back(x);
    const std::vector<double> si(f.size(), 1e-22);
    const std::vector<double> s = current_s_phi(1e12, si, f);
    CHECK_NEAR(s[0], 100 / 1e6, 1e-12);
    // integral of 100 / f^2 from 1e4 to 1.5e8 = 100 (1e-4 - 1 / 1.5e8); jitter = sqrt / (2 pi f0)
    const double want = std::sqrt(100 * (1e-4 - 1 / 1.5e8)) / (2 * kPi * 4.8e9);
    CHECK_NEAR(integrated_jitter_s(f, s, 1e4, 1.5e8, 4.8e9) / want, 1.0, 1e-6);
    // L(1 MHz) = 10 log10(1e-10 / 2) = -103.01 dBc/Hz
    CHECK_NEAR(l_dbc(f, s, 1e6), 10 * std::log10(0.5e-10), 1e-6);
    // a 1/f slope (n = 1) is integrated as a logarithm
    std::vector<double> s1(f.size());
    for (std::size_t i = 0; i < f.size(); ++i) s1[i] = 1e-6 / f[i];
    CHECK_NEAR(integrated_jitter_s(f, s1, 1e4, 1e8, 1) / (std::sqrt(1e-6 * std::log(1e4)) / (2 * kPi)), 1.0, 1e-6);
    CHECK_THROWS(integrated_jitter_s(f, s, 100, 1.5e8, 4.8e9));   // band below the grid
    CHECK_THROWS(integrated_jitter_s(f, s, 1e4, 1.5e8, 0));
    CHECK_THROWS(integrated_jitter_s(f, s, 1.5e8, 1e4, 4.8e9));  // band reversed
    std::vector<double> hole = s;
    hole[20] = 0;
    CHECK_THROWS(integrated_jitter_s(f, hole, 1e4, 1.5e8, 4.8e9));
    CHECK_THROWS(current_s_phi(1e12, std::vector<double>(3, 1e-22), f));
    std::vector<double> neg = si;
    neg[2] = -1e-22;
    CHECK_THROWS(current_s_phi(1e12, neg, f));
    CHECK_THROWS(l_dbc(f, s, 2e9));
}
