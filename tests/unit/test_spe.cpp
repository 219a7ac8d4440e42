// Unit tests of the static-phase-error and pump measurements (meas/spe.cpp): charge per window,
// line fit and its zero, the hold of a phase error, the up/down ratio, a tone's amplitude and the
// reference spur from control ripple. Known answers tight enough to catch a factor of 2 and a
// swapped sign; bad inputs that must throw.
#include <cmath>
#include <string>
#include <vector>

#include "rannoch/spe.hpp"
#include "grid.hpp"
#include "unit.hpp"

using namespace rannoch::meas;

namespace {

using unit_grid::grid;

// A pump's current: a 20 uA pulse of 50 ps (up, positive) at 1 ns and one of -20 uA (down) and
// 30 ps at 4 ns, each with 5 ps linear edges inside its width, zero elsewhere.
double pump_current(double t) {
    auto pulse = [](double t, double t0, double w, double a) {
        const double e = 5e-12;
        if (t < t0 || t > t0 + w + e) return 0.0;
        if (t < t0 + e) return a * (t - t0) / e;
        if (t < t0 + w) return a;
        return a * (1 - (t - t0 - w) / e);
    };
    return pulse(t, 1e-9, 50e-12, 20e-6) + pulse(t, 4e-9, 30e-12, -20e-6);
}

}  // namespace

UNIT_CASE(spe_window_charges_known) {
    const Vec t = grid(7e-9, 1e-12);
    Vec i;
    for (double x : t) i.push_back(pump_current(x));
    const Vec q = window_charges(t, i, {0.5e-9, 3e-9, 6e-9});
    CHECK(q.size() == 2);
    // each pulse's charge: amplitude times width (half of each edge inside it) = 20 uA x 50 ps,
    // 20 uA x 30 ps
    CHECK_NEAR(q[0], 20e-6 * 50e-12, 1e-18);
    CHECK_NEAR(q[1], -20e-6 * 30e-12, 1e-18);  // a down pulse is negative
    // a window that cuts through a flat part: interpolated at the bound
    const Vec h = window_charges(t, i, {1.0e-9 + 30e-12, 2e-9});
    CHECK_NEAR(h[0], 20e-6 * 20e-12 + 20e-6 * 2.5e-12, 1e-18);
}

UNIT_CASE(spe_window_charges_bad) {
    const Vec t = grid(1e-9, 1e-12);
    const Vec i(t.size(), 1e-6);
    CHECK_THROWS(window_charges(t, i, {0.1e-9}));                 // one bound
    CHECK_THROWS(window_charges(t, i, {0.5e-9, 0.2e-9}));         // decreasing
    CHECK_THROWS(window_charges(t, i, {0.5e-9, 2e-9}));           // outside the data
    CHECK_THROWS(window_charges(t, Vec(t.size() - 1, 1e-6), {0.1e-9, 0.2e-9}));  // lengths differ
    Vec nan = i;
    nan[3] = std::nan("");
    CHECK_THROWS(window_charges(t, nan, {0.1e-9, 0.2e-9}));
    CHECK_THROWS(window_charges({}, {}, {0.1e-9, 0.2e-9}));
}

UNIT_CASE(spe_line_fit_and_zero) {
    // net charge per cycle against the phase error: q = 25 uA x (phi + 6 ps), with a little noise
    const Vec phi = {-12e-12, -4e-12, 4e-12, 12e-12};
    const Vec noise = {0.3e-18, -0.2e-18, 0.1e-18, -0.2e-18};
    Vec q;
    for (std::size_t k = 0; k < phi.size(); ++k) q.push_back(25e-6 * (phi[k] + 6e-12) + noise[k]);
    const LineFit f = line_fit(phi, q);
    CHECK_NEAR(f.slope, 25e-6, 0.1e-6);
    CHECK_NEAR(zero_crossing(phi, q, +1), -6e-12, 0.05e-12);
    // the same line against theta (fb earlier for larger theta): falling; its zero keeps its place
    Vec theta;
    for (double p : phi) theta.push_back(-p / 3.3333e-9);
    CHECK_NEAR(zero_crossing(theta, q, -1) * -3.3333e-9, -6e-12, 0.05e-12);
    CHECK_THROWS(zero_crossing(phi, q, -1));  // a rising line where a falling one is expected
    CHECK_THROWS(zero_crossing(phi, q, 0));
    // a zero far outside the data is an extrapolation: refused
    Vec far;
    for (double p : phi) far.push_back(25e-6 * (p + 100e-12));
    CHECK_THROWS(zero_crossing(phi, far, +1));
    CHECK_THROWS(line_fit({1e-12, 1e-12}, {1e-18, 2e-18}));  // one x only
    CHECK_THROWS(line_fit({1e-12}, {1e-18}));
    CHECK_THROWS(line_fit({1e-12, 2e-12}, {1e-18}));
    CHECK_THROWS(line_fit({1e-12, std::nan("")}, {1e-18, 2e-18}));
}

UNIT_CASE(spe_hold_stats) {
    const Vec held = {-5.1e-12, -5.0e-12, -4.9e-12, -5.0e-12, -5.0e-12};
    const Hold h = hold_stats(held);
    CHECK_NEAR(h.mean, -5.0e-12, 1e-15);  // keeps its sign: fb leading
    CHECK_NEAR(h.span, 0.2e-12, 1e-15);
    CHECK_NEAR(h.drift_per_cycle, 0.02e-12, 1e-15);
    // a moving error: 1 ps a cycle shows as drift, not hidden in the mean
    const Hold m = hold_stats({0, -1e-12, -2e-12, -3e-12});
    CHECK_NEAR(m.drift_per_cycle, -1e-12, 1e-15);
    CHECK_NEAR(m.span, 3e-12, 1e-15);
    CHECK_THROWS(hold_stats({1e-12, 2e-12}));
    CHECK_THROWS(hold_stats({1e-12, std::nan(""), 2e-12}));
}

UNIT_CASE(spe_up_dn) {
    const UpDn a = up_dn(21e-6, 20e-6);
    CHECK_NEAR(a.ratio, 1.05, 1e-12);
    CHECK_NEAR(a.mismatch_pct, 100.0 / 20.5, 1e-9);  // 4.878 %
    const UpDn b = up_dn(20e-6, 21e-6);              // the other order: the sign flips
    CHECK_NEAR(b.mismatch_pct, -100.0 / 20.5, 1e-9);
    CHECK_NEAR(b.ratio, 20.0 / 21.0, 1e-12);
    CHECK_THROWS(up_dn(0, 20e-6));
    CHECK_THROWS(up_dn(20e-6, -20e-6));
    CHECK_THROWS(up_dn(std::nan(""), 20e-6));
}

UNIT_CASE(spe_tone_amplitude) {
    const double f = 300e6, T = 1 / f;
    const Vec t = grid(5 * T, 2e-12);
    // 0.35 V, 1 mV at f, 3 mV at 2f (a harmonic), 0.5 mV at f/2 is not allowed in a whole window
    Vec y;
    for (double x : t)
        y.push_back(0.35 + 1e-3 * std::sin(2 * M_PI * f * x + 0.7) + 3e-3 * std::cos(2 * M_PI * 2 * f * x));
    CHECK_NEAR(tone_amplitude(t, y, f, 0.5 * T, 4.5 * T), 1e-3, 1e-6);
    CHECK_NEAR(tone_amplitude(t, y, 2 * f, 0.5 * T, 4.5 * T), 3e-3, 3e-6);
    CHECK_THROWS(tone_amplitude(t, y, f, 0.5 * T, 4.2 * T));  // not a whole number of periods
    CHECK_THROWS(tone_amplitude(t, y, f, 0.5 * T, 6 * T));    // outside the data
    CHECK_THROWS(tone_amplitude(t, y, -f, 0.5 * T, 4.5 * T));
    CHECK_THROWS(tone_amplitude(t, Vec(t.size() - 2, 0.3), f, 0.5 * T, 4.5 * T));
}

UNIT_CASE(spe_ripple_spur) {
    // 1 mV at 300 MHz on a 2.7 GHz/V oscillator: beta = 2.7e6 / 300e6 = 0.009, -46.9 dBc
    CHECK_NEAR(ripple_spur_dbc(1e-3, 2.7e9, 300e6), 20 * std::log10(0.0045), 1e-9);
    CHECK_NEAR(ripple_spur_dbc(1e-3, 2.7e9, 300e6), -46.935, 0.01);
    // twice the ripple: 6 dB more
    CHECK_NEAR(ripple_spur_dbc(2e-3, 2.7e9, 300e6) - ripple_spur_dbc(1e-3, 2.7e9, 300e6), 6.0206, 1e-3);
    CHECK_THROWS(ripple_spur_dbc(0, 2.7e9, 300e6));
    CHECK_THROWS(ripple_spur_dbc(1e-3, -2.7e9, 300e6));
    CHECK_THROWS(ripple_spur_dbc(1e-3, 2.7e9, 0));
    CHECK_THROWS(ripple_spur_dbc(std::nan(""), 2.7e9, 300e6));
}

UNIT_CASE(spe_worst_of_seeds) {
    // the bench prints every seed and signoff judges the worst; the worst up/dn mismatch over a
    // window is picked with meas::worst, in both orders
    const Vec a = {up_dn(20e-6, 20.5e-6).mismatch_pct, up_dn(21e-6, 20e-6).mismatch_pct};
    const Vec b = {a[1], a[0]};
    CHECK_NEAR(worst(a), a[1], 1e-12);
    CHECK_NEAR(worst(b), a[1], 1e-12);
    CHECK(worst(a) > 0);
}

// Up and dn pulses around three reference edges 3.3 ns apart: up 40, 36, 30 ps wide and rising
// 2 ps before the edge's dn; dn 30, 36, 40 ps. The differences are +10, 0, -10 ps: the sign says
// which output is wider, and a pulse's width, not its start, is what counts.
UNIT_CASE(spe_width_differences_known) {
    const Vec ref = {1e-9, 4.3e-9, 7.6e-9};
    const double wu[] = {40e-12, 36e-12, 30e-12}, wd[] = {30e-12, 36e-12, 40e-12};
    std::vector<Pulse> up, dn;
    for (int k = 0; k < 3; ++k) {
        const double r = ref[k] + 20e-12;
        up.push_back(Pulse{r - 2e-12, r - 2e-12 + wu[k]});
        dn.push_back(Pulse{r, r + wd[k]});
    }
    const Vec d = width_differences(ref, up, dn, 0.5e-9, 1.0e-9);
    CHECK(d.size() == 3);
    CHECK_NEAR(d[0], 10e-12, 1e-15);
    CHECK_NEAR(d[1], 0.0, 1e-15);
    CHECK_NEAR(d[2], -10e-12, 1e-15);
    // up and dn swapped: every sign flips
    const Vec e = width_differences(ref, dn, up, 0.5e-9, 1.0e-9);
    CHECK_NEAR(e[0], -10e-12, 1e-15);
    CHECK_NEAR(e[2], 10e-12, 1e-15);
}

UNIT_CASE(spe_width_differences_bad) {
    const Vec ref = {1e-9, 4.3e-9};
    const std::vector<Pulse> up = {{1.02e-9, 1.05e-9}, {4.32e-9, 4.35e-9}};
    const std::vector<Pulse> dn = {{1.02e-9, 1.05e-9}, {4.32e-9, 4.35e-9}};
    CHECK(width_differences(ref, up, dn, 0.5e-9, 1e-9).size() == 2);
    CHECK_THROWS(width_differences({}, up, dn, 0.5e-9, 1e-9));                         // no edge
    CHECK_THROWS(width_differences({4.3e-9, 1e-9}, up, dn, 0.5e-9, 1e-9));             // not increasing
    CHECK_THROWS(width_differences(ref, {up[0]}, dn, 0.5e-9, 1e-9));                   // up missing at the 2nd edge
    CHECK_THROWS(width_differences(ref, up, {dn[0], {1.2e-9, 1.3e-9}, dn[1]}, 0.5e-9, 1e-9));  // two dn pulses
    CHECK_THROWS(width_differences(ref, {{1.05e-9, 1.02e-9}, up[1]}, dn, 0.5e-9, 1e-9));       // falls before it rises
    CHECK_THROWS(width_differences(ref, up, dn, 0.5e-9, 0));                           // empty window
    const double nan = std::nan("");
    CHECK_THROWS(width_differences({1e-9, nan}, up, dn, 0.5e-9, 1e-9));
}

// Bounds onto samples 0, 1, 3, 6 (any unit): the nearest sample, the earlier one on a tie; the
// order of the bounds is kept.
UNIT_CASE(spe_snap_to_samples_known) {
    const Vec t = {0, 1, 3, 6};
    const Vec s = snap_to_samples(t, {0.4, 0.6, 2, 2.9, 5.9, 6, 0});
    CHECK(s.size() == 7);
    CHECK(s[0] == 0);
    CHECK(s[1] == 1);
    CHECK(s[2] == 1);  // a tie between 1 and 3: the earlier
    CHECK(s[3] == 3);
    CHECK(s[4] == 6);
    CHECK(s[5] == 6);
    CHECK(s[6] == 0);
    const Vec r = snap_to_samples(t, {5.9, 0.4});  // bounds in the other order
    CHECK(r[0] == 6 && r[1] == 0);
}

// A current ringing from step to step as trapezoidal integration leaves it: +a, -a, ... after a
// pulse whose charge is exactly q. The trapezoidal charge over snapped bounds is q; over a bound
// half-way between two samples it is off by a quarter of a step's ringing.
UNIT_CASE(spe_snap_to_samples_ringing) {
    const double h = 40e-12, a = 16e-6;
    Vec t, i;
    for (int k = 0; k <= 40; ++k) {
        t.push_back(k * h);
        i.push_back(k < 10 ? 0.0 : (k == 10 ? 0.0 : ((k % 2) ? a : -a)));
    }
    // the trapezoid over each pair of ringing samples is zero: the total from 0 is
    // 0.5 h (0 + a) for the step 10 -> 11, then zero per step
    const double q = 0.5 * h * a;
    const Vec b = snap_to_samples(t, {0.0, 30.5 * h});
    CHECK_NEAR(window_charges(t, i, b)[0], q, 1e-22);
    const Vec mid = {0.0, 30.5 * h};  // interpolated at the bound: wrong by a h / 4 in magnitude
    CHECK(std::fabs(window_charges(t, i, mid)[0] - q) > 0.2 * a * h);
}

UNIT_CASE(spe_snap_to_samples_bad) {
    const Vec t = {0, 1e-9, 3e-9};
    CHECK(snap_to_samples(t, {0.5e-9}).size() == 1);
    CHECK_THROWS(snap_to_samples({}, {0.5e-9}));
    CHECK_THROWS(snap_to_samples(t, {}));
    CHECK_THROWS(snap_to_samples(t, {4e-9}));       // outside
    CHECK_THROWS(snap_to_samples(t, {-1e-9}));      // outside
    CHECK_THROWS(snap_to_samples({0, 2e-9, 1e-9}, {0.5e-9}));  // not increasing
    CHECK_THROWS(snap_to_samples(t, {std::nan("")}));
}

