// Unit tests of the duty-trim measurements (rannoch/duty_trim.hpp): crossing duty in a window,
// the flip threshold, the detector's offset from its two chop thresholds, the trim midpoint and
// the worst seed. Known answers tight enough to catch a factor of 2 or a swapped edge or sign,
// unequal values in both orders where a worst is picked, and bad inputs that must throw.
#include <cmath>
#include <limits>
#include <vector>

#include "rannoch/duty_trim.hpp"
#include "unit.hpp"

using namespace rannoch::meas;

namespace {

// A clock of period T whose rising crossing of v/2 is at t0 + k T and falling crossing at
// t0 + k T + d T; its rise takes tr and its fall tf (linear ramps centred on the crossings), so
// the two edges differ in shape and the crossing duty is exactly d.
double clk(double t, double T, double d, double tr, double tf, double v, double t0) {
    const double ph = std::fmod(t - t0 + 100 * T, T);
    auto ramp = [](double x) { return x < 0 ? 0.0 : (x > 1 ? 1.0 : x); };
    if (ph < d * T / 2) return v * ramp(0.5 + ph / tr);                              // after the rise
    if (ph < d * T) return v * ramp(0.5 + (d * T - ph) / tf);                       // before the fall
    if (ph < (1 + d) * T / 2) return v * (1 - ramp(0.5 + (ph - d * T) / tf));       // after the fall
    return v * (1 - ramp(0.5 + (T - ph) / tr));                                     // before the rise
}

void sample(double T, double d, double tr, double tf, double t_end, Vec& t, Vec& y) {
    t.clear();
    y.clear();
    double x = 0;
    for (int k = 0; x <= t_end; ++k) {
        t.push_back(x);
        y.push_back(clk(x, T, d, tr, tf, 0.7, 30e-12));
        x += (k % 3 ? 0.7e-12 : 1.6e-12);  // uneven steps
    }
}

}  // namespace

UNIT_CASE(duty_crossing_known_answer) {
    Vec t, y;
    const double T = 208.333e-12;
    sample(T, 0.43, 18e-12, 11e-12, 3e-9, t, y);
    const WindowDuty w = crossing_duty(t, y, 0.35, 0.05, 0.2e-9, 2.0e-9);
    CHECK_NEAR(w.pct, 43.0, 0.02);  // a swapped edge would give 57 %, a factor of 2 86 %
    CHECK_NEAR(w.period, T, 0.05e-12);
    // rising crossings at 30 ps + k T inside [0.2, 2.0] ns: k = 1..9, so 8 complete cycles
    CHECK(w.cycles == 8);
    sample(T, 0.5625, 11e-12, 18e-12, 3e-9, t, y);
    CHECK_NEAR(crossing_duty(t, y, 0.35, 0.05, 0.0, 3e-9).pct, 56.25, 0.02);
}

UNIT_CASE(duty_crossing_bad_input_throws) {
    Vec t, y;
    sample(208.333e-12, 0.5, 15e-12, 15e-12, 1e-9, t, y);
    CHECK_THROWS(crossing_duty(t, y, 0.35, 0.05, 0.5e-9, 0.6e-9));  // one rising crossing at most
    CHECK_THROWS(crossing_duty(t, y, 0.35, 0.05, 0.6e-9, 0.5e-9));  // empty window
    CHECK_THROWS(crossing_duty(Vec{}, Vec{}, 0.35, 0.05, 0.0, 1e-9));
    Vec yt(y.begin(), y.end() - 5);
    CHECK_THROWS(crossing_duty(t, yt, 0.35, 0.05, 0.0, 1e-9));  // lengths differ
    // a glitch through the threshold inside a high phase: two falling crossings in one cycle
    Vec yg = y;
    for (std::size_t k = 0; k < t.size(); ++k)
        if (t[k] > 0.260e-9 && t[k] < 0.265e-9) yg[k] = 0.0;  // cycle 1 is high from 238 to 343 ps
    CHECK_THROWS(crossing_duty(t, yg, 0.35, 0.0, 0.0, 1e-9));
    Vec yn = y;
    yn[100] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(crossing_duty(t, yn, 0.35, 0.05, 0.0, 1e-9));
}

UNIT_CASE(duty_flip_threshold) {
    CHECK_NEAR(flip_threshold(49.8, 50.1), 49.95, 1e-12);
    CHECK_NEAR(flip_threshold(47.0, 48.0), 47.5, 1e-12);
    CHECK_THROWS(flip_threshold(50.1, 49.8));  // not monotone
    CHECK_THROWS(flip_threshold(50.0, 50.0));
    CHECK_THROWS(flip_threshold(std::numeric_limits<double>::quiet_NaN(), 50.0));
}

UNIT_CASE(duty_detector_offset_sign_and_centre) {
    DetectorOffset a = detector_offset(51.5, 49.0);
    CHECK_NEAR(a.offset, 1.25, 1e-12);
    CHECK_NEAR(a.centre, 50.25, 1e-12);
    DetectorOffset b = detector_offset(49.0, 51.5);  // the other order: the sign flips, the centre stays
    CHECK_NEAR(b.offset, -1.25, 1e-12);
    CHECK_NEAR(b.centre, 50.25, 1e-12);
    CHECK_THROWS(detector_offset(50.0, std::numeric_limits<double>::infinity()));
}

UNIT_CASE(duty_trim_midpoint) {
    CHECK(trim_midpoint(10, 20) == 15);
    CHECK(trim_midpoint(20, 10) == 15);
    CHECK(trim_midpoint(10, 11) == 11);
    CHECK(trim_midpoint(11, 10) == 11);
    CHECK(trim_midpoint(0, 0) == 0);
    CHECK(trim_midpoint(63, 63) == 63);
    CHECK(trim_midpoint(0, 63) == 32);
    CHECK_THROWS(trim_midpoint(64, 0));
    CHECK_THROWS(trim_midpoint(-1, 5));
}

UNIT_CASE(duty_worst_seed_both_orders) {
    CHECK_NEAR(worst_duty({49.0, 52.5, 48.0}), 52.5, 1e-12);
    CHECK_NEAR(worst_duty({48.0, 52.5, 49.0}), 52.5, 1e-12);
    CHECK_NEAR(worst_duty({50.4, 47.9, 51.0}), 47.9, 1e-12);
    CHECK_NEAR(worst_duty({51.0, 47.9, 50.4}), 47.9, 1e-12);
    CHECK_NEAR(worst_duty({51.0, 49.0}), 51.0, 1e-12);  // a tie keeps the first
    CHECK_NEAR(worst_duty({49.0, 51.0}), 49.0, 1e-12);
    CHECK_THROWS(worst_duty({}));
    CHECK_THROWS(worst_duty({50.0, std::numeric_limits<double>::quiet_NaN()}));
}
