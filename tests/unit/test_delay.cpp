// Unit tests of the delay, transition and settling measurements (meas/delay.cpp): known answers
// that catch a factor of 2 and a swapped edge or sign, both orders where one value is picked among
// several, and inputs that must fail.
#include <cmath>
#include <vector>

#include "rannoch/delay.hpp"
#include "unit.hpp"

using namespace rannoch::meas;

namespace {

// A clock of period T from t = 0: rising edges at k T, falling at k T + T/2; a delay d moves both.
Vec edges_at(double first, double period, int n) {
    Vec e;
    for (int k = 0; k < n; ++k) e.push_back(first + k * period);
    return e;
}

// A piecewise-linear waveform through the given points.
struct Wave {
    Vec t, y;
    void add(double tt, double yy) {
        t.push_back(tt);
        y.push_back(yy);
    }
};

}  // namespace

UNIT_CASE(pair_edges_known_delay) {
    // cause every 100 ps, effect 30 ps after each: delay 30 ps, not 70 (swapped) nor 60 (factor 2)
    const Vec cause = edges_at(0, 100e-12, 10);
    const Vec effect = edges_at(30e-12, 100e-12, 10);
    const EdgePairs p = pair_edges(cause, effect, 50e-12);
    CHECK(p.delay.size() == 10);
    for (double d : p.delay) CHECK_NEAR(d, 30e-12, 1e-18);
    CHECK_NEAR(p.cause[3], 300e-12, 1e-18);
    // the effect list given as cause (lists swapped): the first edge has no cause before it
    CHECK_THROWS(pair_edges(effect, cause, 50e-12));
}

UNIT_CASE(pair_edges_divider_every_nth) {
    // a divide-by-4 output: one effect for every fourth cause, 25 ps after it
    const Vec cause = edges_at(0, 100e-12, 20);
    Vec effect;
    for (int k = 1; k < 20; k += 4) effect.push_back(k * 100e-12 + 25e-12);
    const EdgePairs p = pair_edges(cause, effect, 60e-12);
    CHECK(p.delay.size() == effect.size());
    for (std::size_t k = 0; k < p.delay.size(); ++k) {
        CHECK_NEAR(p.delay[k], 25e-12, 1e-18);
        CHECK_NEAR(p.cause[k], (1 + 4 * static_cast<double>(k)) * 100e-12, 1e-18);
    }
}

UNIT_CASE(pair_edges_rejects_missing_and_double_edges) {
    const Vec cause = edges_at(0, 100e-12, 10);
    // a missing cause edge: the effect at 530 ps finds its nearest cause 130 ps back
    Vec gap = cause;
    gap.erase(gap.begin() + 5);
    CHECK_THROWS(pair_edges(gap, edges_at(30e-12, 100e-12, 10), 50e-12));
    // two effect edges after one cause (a double edge)
    CHECK_THROWS(pair_edges(cause, Vec{30e-12, 40e-12}, 50e-12));
    // empty, unsorted, non-finite, bad bound
    CHECK_THROWS(pair_edges(Vec{}, Vec{1e-12}, 1e-12));
    CHECK_THROWS(pair_edges(cause, Vec{}, 1e-12));
    CHECK_THROWS(pair_edges(Vec{2e-12, 1e-12}, Vec{3e-12}, 5e-12));
    CHECK_THROWS(pair_edges(Vec{1e-12, NAN}, Vec{3e-12}, 5e-12));
    CHECK_THROWS(pair_edges(cause, Vec{30e-12}, 0.0));
    CHECK_THROWS(pair_edges(cause, Vec{30e-12}, -1e-12));
}

UNIT_CASE(edge_delays_unequal_values_kept_in_order) {
    // unequal delays come back in the effect order, either way round
    const Vec cause = {0, 100e-12, 200e-12};
    const Vec up = edge_delays(cause, Vec{10e-12, 130e-12, 240e-12}, 50e-12);
    CHECK_NEAR(up[0], 10e-12, 1e-18);
    CHECK_NEAR(up[1], 30e-12, 1e-18);
    CHECK_NEAR(up[2], 40e-12, 1e-18);
    const Vec down = edge_delays(cause, Vec{40e-12, 130e-12, 210e-12}, 50e-12);
    CHECK_NEAR(down[0], 40e-12, 1e-18);
    CHECK_NEAR(down[2], 10e-12, 1e-18);
}

UNIT_CASE(chain_delays_sum_of_links) {
    // ck (every 100 ps) -> ck2 (every second ck edge, +35 ps) -> fb (every 5th ck2 edge, +60 ps):
    // each fb edge is 95 ps after the ck edge that ended its count, not 35 or 60 alone
    const Vec ck = edges_at(0, 100e-12, 60);
    Vec ck2, fb;
    for (int k = 0; k < 60; k += 2) ck2.push_back(ck[k] + 35e-12);
    for (std::size_t k = 0; k < ck2.size(); k += 5) fb.push_back(ck2[k] + 60e-12);
    const Vec d = chain_delays({ck, ck2, fb}, Vec{80e-12, 150e-12});
    CHECK(d.size() == fb.size());
    for (double x : d) CHECK_NEAR(x, 95e-12, 1e-18);
    // a link's delay beyond its bound fails (the ck2 link bounded at 30 ps)
    CHECK_THROWS(chain_delays({ck, ck2, fb}, Vec{30e-12, 150e-12}));
    CHECK_THROWS(chain_delays({ck}, Vec{}));
    CHECK_THROWS(chain_delays({ck, ck2, fb}, Vec{80e-12}));
}

UNIT_CASE(transition_times_known_edges) {
    // 0 -> 1 V in 50 ps (10-90 %: 40 ps), high, 1 -> 0 V in 100 ps (10-90 %: 80 ps)
    Wave w;
    w.add(0, 0);
    w.add(100e-12, 0);
    w.add(150e-12, 1);
    w.add(300e-12, 1);
    w.add(400e-12, 0);
    w.add(500e-12, 0);
    const Vec r = transition_times(w.t, w.y, Slope::Rising, 0.1, 0.9);
    const Vec f = transition_times(w.t, w.y, Slope::Falling, 0.1, 0.9);
    CHECK(r.size() == 1 && f.size() == 1);
    CHECK_NEAR(r[0], 40e-12, 1e-16);
    CHECK_NEAR(f[0], 80e-12, 1e-16);
    // a waveform that starts at 0.5 V and rises: the first transition is incomplete, dropped
    Wave h;
    h.add(0, 0.5);
    h.add(50e-12, 1);
    h.add(100e-12, 0);
    h.add(110e-12, 0);
    h.add(130e-12, 1);
    const Vec r2 = transition_times(h.t, h.y, Slope::Rising, 0.1, 0.9);
    CHECK(r2.size() == 1);
    CHECK_NEAR(r2[0], 16e-12, 1e-16);
    CHECK_THROWS(transition_times(w.t, w.y, Slope::Rising, 0.9, 0.1));
    CHECK_THROWS(transition_times(Vec{0, 1}, Vec{0, 0}, Slope::Rising, 0.1, 0.9));
    CHECK_THROWS(transition_times(Vec{0, 1, 2}, Vec{0, 1}, Slope::Rising, 0.1, 0.9));
}

UNIT_CASE(settle_time_exponential) {
    // y = 1 - exp(-t / tau) from t0 = 10 ns, tau = 20 ns: within 1 % after tau ln 100 = 92.1 ns
    const double tau = 20e-9, t0 = 10e-9;
    Wave w;
    for (int k = 0; k <= 4000; ++k) {
        const double t = k * 0.1e-9;
        w.add(t, t < t0 ? 0.0 : 1 - std::exp(-(t - t0) / tau));
    }
    CHECK_NEAR(settle_time(w.t, w.y, t0, 1.0, 0.01), tau * std::log(100.0), 0.05e-9);
    // the same signal falling from 2 to 1: same time (catches a sign error in the band's side)
    Vec fall(w.y.size());
    for (std::size_t k = 0; k < fall.size(); ++k) fall[k] = 2 - w.y[k];
    CHECK_NEAR(settle_time(w.t, fall, t0, 1.0, 0.01), tau * std::log(100.0), 0.05e-9);
}

UNIT_CASE(settle_time_last_excursion_counts_either_order) {
    // two excursions, a large early one and a small late one, and the other way round: the
    // settling time is the end of the later excursion in both orders
    auto make = [](double a1, double a2) {
        Wave w;
        w.add(0, 1);
        w.add(10e-9, 1 + a1);
        w.add(20e-9, 1);
        w.add(40e-9, 1);
        w.add(50e-9, 1 + a2);
        w.add(60e-9, 1);
        w.add(100e-9, 1);
        return w;
    };
    const Wave a = make(0.5, 0.1), b = make(0.1, 0.5);
    // later excursion falls back through 1.01 at 60 - 10*(0.01/a2) ns
    CHECK_NEAR(settle_time(a.t, a.y, 0, 1.0, 0.01), 59e-9, 1e-15);
    CHECK_NEAR(settle_time(b.t, b.y, 0, 1.0, 0.01), 59.8e-9, 1e-15);
    // measured from t0 = 5 ns: 5 ns less
    CHECK_NEAR(settle_time(a.t, a.y, 5e-9, 1.0, 0.01), 54e-9, 1e-15);
    // already inside from t0: zero
    CHECK_NEAR(settle_time(a.t, a.y, 80e-9, 1.0, 0.01), 0.0, 0.0);
}

UNIT_CASE(settle_time_rejects_bad_input) {
    const Vec t = {0, 1e-9, 2e-9}, y = {0, 0.5, 0.9};
    CHECK_THROWS(settle_time(t, y, 0, 1.0, 0.01));             // not settled by the end
    CHECK_THROWS(settle_time(t, y, 0, 0.9, 0.0));              // tol must be > 0
    CHECK_THROWS(settle_time(t, y, 3e-9, 0.9, 0.01));          // t0 beyond the waveform
    CHECK_THROWS(settle_time(t, Vec{0, 0.5}, 0, 0.9, 0.01));   // unequal lengths
    CHECK_THROWS(settle_time(t, Vec{0, NAN, 0.9}, 0, 0.9, 0.01));
    CHECK_THROWS(settle_time(Vec{0, 2e-9, 1e-9}, y, 0, 0.9, 0.01));
    CHECK_THROWS(settle_time(t, y, 0, NAN, 0.01));
}
