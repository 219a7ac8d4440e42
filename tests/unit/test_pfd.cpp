// Unit tests of the PFD-and-pump measurements (rannoch/pfd.hpp) and of the pfdcp bench's grid and
// transfer (tools/rbench/pfd_transfer.hpp): synthetic waveforms and cycle lists with known answers,
// tight enough to catch a factor of 2 and a swapped sign or edge; worst and first picks in both
// orders; missing or garbled inputs that must throw.
#include <algorithm>
#include <cmath>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "pfd_transfer.hpp"
#include "rannoch/pfd.hpp"
#include "unit.hpp"

// The test binary links the bench driver but no bench (Makefile), so the grid and the transfer
// are compiled in here.
#include "../../tools/rbench/pfd_transfer.cpp"

using namespace rannoch::meas;

namespace {

constexpr double ps = 1e-12;

// Non-uniform grid from 0 to t_end: steps alternate between 0.6 and 1.4 times dt.
Vec grid(double t_end, double dt) {
    Vec t;
    double x = 0;
    for (int k = 0; x <= t_end; ++k) {
        t.push_back(x);
        x += (k % 2 ? 1.4 : 0.6) * dt;
    }
    return t;
}

Vec sample(const Vec& t, const std::function<double(double)>& f) {
    Vec y;
    for (double x : t) y.push_back(f(x));
    return y;
}

// A trapezoid pulse: 0 before a, rising linearly to v over edge, v until b, falling over edge.
double trap(double x, double a, double b, double edge, double v) {
    if (x <= a || x >= b + edge) return 0;
    if (x < a + edge) return v * (x - a) / edge;
    if (x <= b) return v;
    return v * (1 - (x - b) / edge);
}

// A clock of period T with rising edges (mid-points) at the given times, high for T/2, edges of 10 ps.
double clock_at(double x, const Vec& rises, double T, double v) {
    double y = 0;
    for (double r : rises) y = std::max(y, trap(x, r - 5 * ps, r + T / 2 - 5 * ps, 10 * ps, v));
    return y;
}

// A synthetic detector: for each pair, the leading output pulses from its edge + lat to the lagging
// edge + lat (5 ps edges); inside |phi| < dz both pulse, the lagging one for reset ps. The pump's
// current follows: +i while up is high, -i while dn is high.
struct Synth {
    Vec t, ref, fb, up, dn, i;
};
Synth synth(const Vec& phis, double T, double lat, double dz, double reset, double vdd, double ipump) {
    Vec r, f;
    for (std::size_t k = 0; k < phis.size(); ++k) {
        r.push_back(1e-9 + double(k) * T);
        f.push_back(r.back() + phis[k]);
    }
    Synth s;
    s.t = grid(1e-9 + double(phis.size()) * T + 1e-9, 0.5 * ps);
    s.ref = sample(s.t, [&](double x) { return clock_at(x, r, T, vdd); });
    s.fb = sample(s.t, [&](double x) { return clock_at(x, f, T, vdd); });
    auto out = [&](double x, bool up) {
        double y = 0;
        for (std::size_t k = 0; k < phis.size(); ++k) {
            const double lead = std::min(r[k], f[k]), lag = std::max(r[k], f[k]);
            const bool this_leads = up ? (phis[k] >= 0) : (phis[k] < 0);
            // the mid-point of a 5 ps edge sits 2.5 ps after its start
            if (this_leads) y = std::max(y, trap(x, lead + lat - 2.5 * ps, lag + lat + (std::fabs(phis[k]) < dz ? reset : 0) - 2.5 * ps, 5 * ps, vdd));
            else if (std::fabs(phis[k]) < dz) y = std::max(y, trap(x, lag + lat - 2.5 * ps, lag + lat + reset - 2.5 * ps, 5 * ps, vdd));
        }
        return y;
    };
    s.up = sample(s.t, [&](double x) { return out(x, true); });
    s.dn = sample(s.t, [&](double x) { return out(x, false); });
    for (std::size_t k = 0; k < s.t.size(); ++k) s.i.push_back(ipump * (s.up[k] - s.dn[k]) / vdd);
    return s;
}

}  // namespace

// The PFD's set/kill boundaries (runs/pfd-boundary.txt, nominal devices, ps at the pins): fb lagging
// +41.9 / +55.6 / +75.9 and fb leading -47.9 / -60.4 / -79.5 at ff / tt / ss.
const double kBoundaries[] = {41.9, 55.6, 75.9, -47.9, -60.4, -79.5};

// True when the plan judges a point (sign or lockwin) within `within` ps below the boundary b and
// one within `within` ps above it, on b's side of zero.
static bool brackets(const rannoch::bench::PfdPlan& plan, double b, double within) {
    using rannoch::bench::PfdKind;
    const double ps = 1e-12;
    bool below = false, above = false;
    for (const auto& g : plan)
        for (const auto& p : g) {
            if (p.kind != PfdKind::Sign && p.kind != PfdKind::Lockwin) continue;
            const double x = p.phi / ps * (b > 0 ? 1 : -1), m = std::fabs(b);
            if (x < m && x >= m - within) below = true;
            if (x > m && x <= m + within) above = true;
        }
    return below && above;
}

UNIT_CASE(pfd_running_integral_known_answers) {
    const Vec t = grid(10.0, 0.01);
    const RunningIntegral lin = RunningIntegral::integral(t, t);  // y = t: exact for the trapezoid
    CHECK_NEAR(lin.between(1.0, 4.0), (16.0 - 1.0) / 2, 1e-9);
    CHECK_NEAR(lin.between(2.5, 2.5), 0.0, 1e-12);
    const Vec y = sample(t, [](double x) { return trap(x, 1.0, 5.0, 1.0, 1.0); });  // 0.5 at 1.5 and 5.5
    const RunningIntegral hi = RunningIntegral::high_time(t, y, 0.5);
    CHECK_NEAR(hi.between(0.0, 9.0), 4.0, 1e-9);
    CHECK_NEAR(hi.between(0.0, 3.0), 1.5, 1e-9);
    CHECK_NEAR(hi.between(5.0, 9.0), 0.5, 1e-9);
    const RunningIntegral hi2 = RunningIntegral::high_time(t, y, 0.9);  // crossings at 1.9 and 5.1
    CHECK_NEAR(hi2.between(0.0, 9.0), 3.2, 1e-9);
}

UNIT_CASE(pfd_running_integral_bad_input) {
    const Vec t = {0, 1, 2}, y = {0, 1, 0};
    CHECK_THROWS(RunningIntegral::integral(t, Vec{0, 1}));
    CHECK_THROWS(RunningIntegral::integral(Vec{0, 2, 1}, y));
    CHECK_THROWS(RunningIntegral::high_time(t, Vec{0, NAN, 0}, 0.5));
    const RunningIntegral r = RunningIntegral::integral(t, y);
    CHECK_THROWS(r.between(-0.5, 1.0));
    CHECK_THROWS(r.between(1.0, 2.5));
    CHECK_THROWS(r.between(1.5, 1.0));
}

UNIT_CASE(pfd_pulses_rise_to_fall) {
    const Vec t = grid(20.0, 0.01);
    const Vec y = sample(t, [](double x) { return std::max(trap(x, 2.0, 4.0, 1.0, 1.0), trap(x, 10.0, 15.0, 1.0, 1.0)); });
    const auto p = pulses(t, y, 0.5, 0.1);
    CHECK(p.size() == 2);
    CHECK_NEAR(p[0].rise, 2.5, 1e-6);
    CHECK_NEAR(p[0].fall, 4.5, 1e-6);
    CHECK_NEAR(p[1].fall - p[1].rise, 5.0, 1e-6);
    // starting high: the first pulse opens at the first sample; ending high: it closes at the last
    const Vec z = sample(t, [](double x) { return x < 3.0 || x > 18.0 ? 1.0 : 0.0; });
    const auto q = pulses(t, z, 0.5, 0.1);
    CHECK(q.size() == 2);
    CHECK_NEAR(q[0].rise, 0.0, 1e-12);
    CHECK_NEAR(q[1].fall, t.back(), 1e-12);
}

UNIT_CASE(pfd_cycles_charge_and_pulses) {
    const double T = 3333.33 * ps, vdd = 0.7, ip = 20e-6, lat = 60 * ps;
    // fb lagging by 500 ps, leading by 800 ps, lagging by 3 ps (both pulse: dead zone 40 ps, reset 25 ps)
    const Vec phis = {500 * ps, -800 * ps, 3 * ps, 0.0};
    const Synth s = synth(phis, T, lat, 40 * ps, 25 * ps, vdd, ip);
    const auto c = pfd_cycles(s.t, s.ref, s.fb, s.up, s.dn, s.i, vdd, 20 * ps, 3);
    CHECK(c.size() == 3);
    CHECK_NEAR(c[0].phi, 500 * ps, 0.05 * ps);
    CHECK_NEAR(c[1].phi, -800 * ps, 0.05 * ps);
    CHECK_NEAR(c[0].q, ip * 500 * ps, 0.01 * ip * 500 * ps);   // positive: fb lags, up
    CHECK_NEAR(c[1].q, -ip * 800 * ps, 0.01 * ip * 800 * ps);  // negative: fb leads, dn
    CHECK_NEAR(c[0].t_up, 500 * ps, 0.2 * ps);
    CHECK_NEAR(c[0].t_dn, 0.0, 1e-15);
    CHECK_NEAR(c[1].t_dn, 800 * ps, 0.2 * ps);
    CHECK_NEAR(c[0].lag_pulse, 0.0, 1e-15);
    CHECK(c[0].lead_at_lag > 0.99);
    CHECK_NEAR(c[0].lead_rise - c[0].t_ref, lat, 0.2 * ps);
    // the dead-zone pair: both pulse, the lagging output for 25 ps, both high for 25 ps
    CHECK_NEAR(c[2].q, ip * 3 * ps, 0.05 * ip * 3 * ps);
    CHECK_NEAR(c[2].lag_pulse, 25 * ps, 0.2 * ps);
    CHECK_NEAR(c[2].t_both, 25 * ps, 0.2 * ps);
    CHECK(c[2].lead_at_lag < 0.01);
}

UNIT_CASE(pfd_cycles_bad_input) {
    const double T = 3333.33 * ps, vdd = 0.7;
    const Synth s = synth({100 * ps, 0.0}, T, 60 * ps, 40 * ps, 25 * ps, vdd, 1e-5);
    CHECK_THROWS(pfd_cycles(s.t, s.ref, s.fb, s.up, s.dn, s.i, vdd, 20 * ps, 2));  // needs 3 edges each
    CHECK_THROWS(pfd_cycles(s.t, s.ref, s.fb, s.up, s.dn, Vec(s.t.size() - 1, 0.0), vdd, 20 * ps, 1));
    CHECK_THROWS(pfd_cycles(s.t, s.ref, s.fb, s.up, s.dn, s.i, 0.0, 20 * ps, 1));
    CHECK_THROWS(pfd_cycles(s.t, s.ref, s.fb, s.up, s.dn, s.i, vdd, 20 * ps, 0));
}

UNIT_CASE(pfd_sign_range_known_answers) {
    // all right: the smaller of the two sides' largest errors
    SignRange a = sign_range({10 * ps, 3000 * ps, -12 * ps, -2900 * ps}, {1, 9, -1, -8});
    CHECK_NEAR(a.range, 2900 * ps, 1e-18);
    CHECK(a.wrong == 0 && a.tested == 4);
    CHECK(std::isnan(a.first_wrong));
    // a wrong sign at -800 ps: the range stops at the largest tested magnitude below it
    SignRange b = sign_range({100 * ps, 600 * ps, 1000 * ps, -100 * ps, -800 * ps, -3000 * ps}, {1, 6, 10, -1, 2, -30});
    CHECK_NEAR(b.range, 600 * ps, 1e-18);
    CHECK_NEAR(b.first_wrong, -800 * ps, 1e-18);
    // two wrong ones, given in both orders: the smaller magnitude counts
    const Vec p1 = {700 * ps, -500 * ps, 200 * ps, -200 * ps}, q1 = {-1, 1, 2, -2};
    const Vec p2 = {-500 * ps, 700 * ps, -200 * ps, 200 * ps}, q2 = {1, -1, -2, 2};
    CHECK_NEAR(sign_range(p1, q1).first_wrong, -500 * ps, 1e-18);
    CHECK_NEAR(sign_range(p2, q2).first_wrong, -500 * ps, 1e-18);
    CHECK_NEAR(sign_range(p1, q1).range, 200 * ps, 1e-18);
    CHECK(sign_range(p2, q2).wrong == 2);
    // a swapped sign everywhere: nothing below the first error
    SignRange c = sign_range({50 * ps, -50 * ps}, {-1, 1});
    CHECK_NEAR(c.range, 0.0, 1e-18);
    // a charge of zero is not the right sign
    CHECK(sign_range({50 * ps, -50 * ps}, {0, -1}).wrong == 1);
}

UNIT_CASE(pfd_sign_range_bad_input) {
    CHECK_THROWS(sign_range({10 * ps, 20 * ps}, {1, 2}));            // one sign only
    CHECK_THROWS(sign_range({10 * ps, 0.0, -10 * ps}, {1, 0, -1}));   // zero has no sign
    CHECK_THROWS(sign_range({10 * ps, -10 * ps}, {1}));               // sizes differ
    CHECK_THROWS(sign_range({10 * ps, NAN}, {1, -1}));
}

UNIT_CASE(pfd_grid_step_max) {
    CHECK_NEAR(grid_step_max({10, 20, 50}, 10, 50), 30, 1e-12);
    CHECK_NEAR(grid_step_max({50, 10, 20}, 10, 50), 30, 1e-12);   // unsorted
    CHECK_NEAR(grid_step_max({10, 20, 50}, 10, 110), 60, 1e-12);  // uncovered top
    CHECK_NEAR(grid_step_max({30, 35, 40}, 10, 40), 20, 1e-12);   // uncovered bottom
    CHECK_NEAR(grid_step_max({0, 5, 10, 15, 60}, 8, 12), 5, 1e-12);  // only the steps over the span
    CHECK_NEAR(grid_step_max({0, 5, 10, 15, 60}, 14, 20), 45, 1e-12);
    CHECK_THROWS(grid_step_max({}, 0, 1));
    CHECK_THROWS(grid_step_max({1, 2}, 2, 1));
    CHECK_THROWS(grid_step_max({1, NAN}, 0, 3));
}

UNIT_CASE(pfd_charge_slope_and_dead_zone) {
    const double ip = 20e-6;
    Vec p, q;
    for (int k = -40; k <= 40; ++k) {  // 0.25 ps steps over +-10 ps; flat from -1 to +1 ps
        const double x = k * 0.25 * ps;
        p.push_back(x);
        q.push_back(ip * (x > 1 * ps ? x - 1 * ps : x < -1 * ps ? x + 1 * ps : 0.0) + 3e-17);
    }
    CHECK_NEAR(charge_slope(p, q, 2 * ps, 10 * ps), ip, 1e-3 * ip);
    CHECK_NEAR(charge_slope(p, q, -10 * ps, -2 * ps), ip, 1e-3 * ip);
    DeadZone d = dead_zone(p, q, ip, 10 * ps, 0.1, 0.01 * ps);
    CHECK_NEAR(d.width, 2 * ps, 1e-3 * ps);
    CHECK_NEAR(d.from, -1 * ps, 1e-3 * ps);
    CHECK_NEAR(d.min_slope, 0.0, 1e-6);
    CHECK_NEAR(d.grid_step, 0.25 * ps, 1e-6 * ps);
    // the same points in reverse order
    Vec pr(p.rbegin(), p.rend()), qr(q.rbegin(), q.rend());
    CHECK_NEAR(dead_zone(pr, qr, ip, 10 * ps, 0.1, 0.01 * ps).width, 2 * ps, 1e-3 * ps);
    // a slope of half the current everywhere is no dead zone; a swapped sign is one over the span
    Vec qh, qs;
    for (double x : p) {
        qh.push_back(0.5 * ip * x);
        qs.push_back(-ip * x);
    }
    CHECK_NEAR(dead_zone(p, qh, ip, 10 * ps, 0.1, 0.01 * ps).width, 0.0, 1e-18);
    CHECK_NEAR(dead_zone(p, qh, ip, 10 * ps, 0.1, 0.01 * ps).min_slope, 0.5, 1e-6);
    CHECK_NEAR(dead_zone(p, qs, ip, 10 * ps, 0.1, 0.01 * ps).width, 20 * ps, 1e-3 * ps);
    // two samples at one error are averaged, not taken as a vertical step
    Vec pd = {-1 * ps, 0.0, 0.0, 1 * ps}, qd = {-ip * ps, -1e-18, 1e-18, ip * ps};
    CHECK_NEAR(dead_zone(pd, qd, ip, 10 * ps, 0.1, 0.01 * ps).width, 0.0, 1e-18);
    CHECK(dead_zone(pd, qd, ip, 10 * ps, 0.1, 0.01 * ps).points == 3);
}

UNIT_CASE(pfd_dead_zone_bad_input) {
    CHECK_THROWS(charge_slope({1 * ps, 1 * ps}, {1, 2}, 0, 2 * ps));  // one distinct error
    CHECK_THROWS(charge_slope({1 * ps}, {1}, 0, 2 * ps));
    CHECK_THROWS(dead_zone({-1 * ps, 0, 1 * ps}, {0, 0, 0}, 0.0, 10 * ps, 0.1, 0));        // no current
    CHECK_THROWS(dead_zone({-1 * ps, 1 * ps}, {0, 0}, 1e-5, 10 * ps, 0.1, 0));             // two points
    CHECK_THROWS(dead_zone({-1 * ps, 0, 20 * ps}, {0, 0, 1}, 1e-5, 10 * ps, 0.1, 0));      // two in span
    CHECK_THROWS(dead_zone({-1 * ps, 0, 1 * ps}, {0, 0}, 1e-5, 10 * ps, 0.1, 0));          // sizes
}

UNIT_CASE(pfd_settle_time) {
    const double tau = 10 * ps;
    const Vec t = grid(200 * ps, 0.02 * ps);
    const Vec y = sample(t, [&](double x) { return x < 50 * ps ? 0.0 : 2e-5 * (1 - std::exp(-(x - 50 * ps) / tau)); });
    // within 10 %: tau ln 10 after the start
    CHECK_NEAR(settle_time(t, y, 50 * ps, 190 * ps, 2e-5, 0.1), tau * std::log(10.0), 0.05 * ps);
    // a falling (negative) target settles the same way
    Vec yn;
    for (double v : y) yn.push_back(-v);
    CHECK_NEAR(settle_time(t, yn, 50 * ps, 190 * ps, -2e-5, 0.1), tau * std::log(10.0), 0.05 * ps);
    CHECK_NEAR(settle_time(t, y, 150 * ps, 190 * ps, 2e-5, 0.1), 0.0, 1e-18);
    CHECK_THROWS(settle_time(t, y, 50 * ps, 250 * ps, 2e-5, 0.1));
    CHECK_THROWS(settle_time(t, y, 50 * ps, 190 * ps, 0.0, 0.1));
}

UNIT_CASE(pfd_turn_on_delay) {
    // a current that rises as 1 - exp(-t/tau) after the gate: short of its plateau by tau
    const double tau = 8 * ps, ip = 2e-5;
    const Vec t = grid(1000 * ps, 0.05 * ps);
    const Vec i = sample(t, [&](double x) { return x < 100 * ps ? 0.0 : ip * (1 - std::exp(-(x - 100 * ps) / tau)); });
    CHECK_NEAR(turn_on_delay(t, i, 100 * ps, 500 * ps, 900 * ps), tau, 0.02 * ps);
    // a gate edge taken 5 ps early adds 5 ps; a dn current (negative) gives the same delay
    CHECK_NEAR(turn_on_delay(t, i, 95 * ps, 500 * ps, 900 * ps), tau + 5 * ps, 0.02 * ps);
    Vec in;
    for (double v : i) in.push_back(-v);
    CHECK_NEAR(turn_on_delay(t, in, 100 * ps, 500 * ps, 900 * ps), tau, 0.02 * ps);
    CHECK_THROWS(turn_on_delay(t, i, 500 * ps, 400 * ps, 900 * ps));
    CHECK_THROWS(turn_on_delay(t, Vec(t.size(), 0.0), 100 * ps, 500 * ps, 900 * ps));
}

UNIT_CASE(pfd_lockwin_samples_expectations) {
    const double T = 3333.33 * ps, vdd = 0.7;
    const Vec ref = {1e-9, 1e-9 + T, 1e-9 + 2 * T, 1e-9 + 3 * T};
    // fb lags ref 0 by 200 ps (its up pulse starts after ref 0: seen at ref 1), lags ref 1 by 40 ps
    // (seen at ref 2), and leads ref 3 by 200 ps (its dn pulse starts before ref 3: seen at ref 3)
    std::vector<PfdCycle> c(3);
    c[0].phi = 200 * ps;
    c[0].lead_rise = ref[0] + 60 * ps;
    c[1].phi = 40 * ps;
    c[1].lead_rise = ref[1] + 60 * ps;
    c[2].phi = -200 * ps;
    c[2].lead_rise = ref[3] - 200 * ps + 60 * ps;
    const Vec t = grid(1e-9 + 4 * T, 1 * ps);
    // the flag: high during the cycle after ref 1, low after ref 2, high after ref 3
    const Vec wide = sample(t, [&](double x) { return (x > ref[1] + 100 * ps && x < ref[2] + 100 * ps) || x > ref[3] + 100 * ps ? vdd : 0.0; });
    const auto s = lockwin_samples(t, wide, vdd, ref, c, T / 2, 150 * ps, 50 * ps);
    CHECK(s.size() == 4);
    CHECK(s[0].expect == -1);  // sees nothing
    CHECK(s[1].expect == 1 && s[1].set);
    CHECK(s[2].expect == 0 && !s[2].set);
    CHECK(s[3].expect == 1 && s[3].set);
    CHECK_NEAR(s[3].phi_max, 200 * ps, 1e-18);
    // a flag that never rises disagrees twice
    const Vec low(t.size(), 0.0);
    const auto z = lockwin_samples(t, low, vdd, ref, c, T / 2, 150 * ps, 50 * ps);
    int errors = 0;
    for (const auto& x : z)
        if (x.expect >= 0 && x.set != (x.expect == 1)) ++errors;
    CHECK(errors == 2);
    CHECK_THROWS(lockwin_samples(t, wide, vdd, {ref[1], ref[0]}, c, T / 2, 150 * ps, 50 * ps));
    CHECK_THROWS(lockwin_samples(t, wide, vdd, ref, c, T / 2, 50 * ps, 150 * ps));
}

namespace {
// Checks that hold for every segment of either grid: warm-up cycles first, two trailing cycles
// last and nowhere else, feedback edges at least 300 ps apart (T + phi_k - phi_{k-1}).
void check_segments(const rannoch::bench::PfdPlan& plan, std::size_t warmups) {
    using namespace rannoch::bench;
    const double T = kPfdTref;
    for (const auto& g : plan) {
        CHECK(g.size() > warmups + 2);
        for (std::size_t k = 0; k < warmups; ++k) CHECK(g[k].kind == PfdKind::Warmup && g[k].phi == 0);
        CHECK(g[g.size() - 1].kind == PfdKind::Trailing && g[g.size() - 2].kind == PfdKind::Trailing);
        for (std::size_t k = 0; k + 2 < g.size(); ++k) CHECK(g[k].kind != PfdKind::Trailing);
        for (std::size_t k = 1; k < g.size(); ++k) CHECK(T + g[k].phi - g[k - 1].phi >= 300 * ps);
    }
}

// The segment and position of the first point of this kind at phi (within 0.01 ps); {-1, -1} if none.
std::pair<int, int> where(const rannoch::bench::PfdPlan& plan, double phi, rannoch::bench::PfdKind kind) {
    for (std::size_t s = 0; s < plan.size(); ++s)
        for (std::size_t k = 0; k < plan[s].size(); ++k)
            if (plan[s][k].kind == kind && std::fabs(plan[s][k].phi - phi) < 0.01 * ps) return {int(s), int(k)};
    return {-1, -1};
}
}  // namespace

UNIT_CASE(pfd_grid_of_the_bench) {
    using namespace rannoch::bench;
    const auto plan = pfdcp_grid();
    const double T = kPfdTref;
    check_segments(plan, 2);
    // three segments, run side by side (RANNOCH_JOBS = 3): none longer than 61 cycles, the judged
    // points of the single run they replaced (129) and 27 across the set/kill boundary
    CHECK(plan.size() == 3);
    Vec pos, neg, dz;
    std::size_t judged = 0, total = 0;
    std::vector<std::size_t> dz_seg;
    for (std::size_t s = 0; s < plan.size(); ++s) {
        CHECK(plan[s].size() <= 61);
        total += plan[s].size();
        for (const auto& p : plan[s]) {
            if (p.kind == PfdKind::DeadZone) {
                dz.push_back(p.phi);
                dz_seg.push_back(s);
            }
            if (p.kind == PfdKind::Sign || p.kind == PfdKind::Lockwin) (p.phi > 0 ? pos : neg).push_back(std::fabs(p.phi));
            if (p.kind != PfdKind::Warmup && p.kind != PfdKind::Trailing) ++judged;
        }
    }
    CHECK(judged == 156);
    CHECK(total <= 173);
    // the set/kill boundary (runs/pfd-boundary.txt, nominal devices: +41.9 / +55.6 / +75.9 ps and
    // -47.9 / -60.4 / -79.5 ps at ff / tt / ss): judged points within 6 ps on each side of each, of both signs
    for (double b : kBoundaries) CHECK(brackets(plan, b, 6));
    // both signs reach T - 20 ps; 5 ps steps over the last 100 ps and T/2 +- 10 ps; the dead-zone
    // grid covers +-10 ps in steps of 0.43 ps, in one segment, in ascending order
    CHECK(grid_step_max(pos, T - 120 * ps, T - 20 * ps) <= 5.0001 * ps);
    CHECK(grid_step_max(neg, T - 120 * ps, T - 20 * ps) <= 5.0001 * ps);
    CHECK(grid_step_max(pos, T / 2 - 10 * ps, T / 2 + 10 * ps) <= 5.0001 * ps);
    CHECK(grid_step_max(neg, T / 2 - 10 * ps, T / 2 + 10 * ps) <= 5.0001 * ps);
    CHECK(grid_step_max(dz, -10 * ps, 10 * ps) <= 0.4301 * ps);
    CHECK(std::count(dz_seg.begin(), dz_seg.end(), dz_seg.front()) == long(dz_seg.size()));
    CHECK(std::is_sorted(dz.begin(), dz.end()));
    // each sweep's last point (T - 19.5 ps) and the judged small error of the other sign after it
    // in the same segment, with nothing but the 290 ps step back between them
    const auto up_end = where(plan, T - 19.5 * ps, PfdKind::Sign), dn_end = where(plan, -(T - 19.5 * ps), PfdKind::Sign);
    const auto after_up = where(plan, -12 * ps, PfdKind::Sign);
    CHECK(up_end.first >= 0 && dn_end.first >= 0);
    CHECK(after_up.first == up_end.first && after_up.second == up_end.second + 2);
    CHECK(std::fabs(plan[up_end.first][up_end.second + 1].phi - 290 * ps) < 0.01 * ps);
    // the at-rest +12 ps point comes before the fb-lagging sweep: the judged one is the last +12
    int last12_seg = -1, last12_pos = -1;
    for (std::size_t s = 0; s < plan.size(); ++s)
        for (std::size_t k = 0; k < plan[s].size(); ++k)
            if (plan[s][k].kind == PfdKind::Sign && std::fabs(plan[s][k].phi - 12 * ps) < 0.01 * ps) {
                last12_seg = int(s);
                last12_pos = int(k);
            }
    CHECK(last12_seg == dn_end.first && last12_pos == dn_end.second + 1);
    // each sweep runs unbroken: from T/2 - 11.25 ps up to T - 19.5 ps, 31 points of one sign
    for (const auto& e : {up_end, dn_end}) {
        const double s = plan[e.first][e.second].phi > 0 ? 1 : -1;
        CHECK(e.second >= 30);
        for (int k = e.second - 30; k <= e.second; ++k) CHECK(plan[e.first][k].kind == PfdKind::Sign && plan[e.first][k].phi * s > 0);
        CHECK(std::fabs(plan[e.first][e.second - 30].phi - s * (T / 2 - 11.25 * ps)) < 0.01 * ps);
    }
    // lockwin's fb-leading points each after a zero-error cycle
    for (double p : {-150.0, -50.0}) {
        const auto w = where(plan, p * ps, PfdKind::Lockwin);
        CHECK(w.first >= 0 && w.second >= 1);
        CHECK(plan[w.first][w.second - 1].phi == 0);
    }
}

UNIT_CASE(pfd_grid_of_the_model) {
    using namespace rannoch::bench;
    const auto plan = pfd_model_grid();
    const double T = kPfdTref;
    check_segments(plan, 1);
    CHECK(plan.size() == 5);
    double pos = 0, neg = 0;
    std::vector<double> lw, dz;
    std::size_t judged = 0;
    for (const auto& g : plan) {
        CHECK(g.size() <= 8);  // the model's part must stay short
        for (const auto& p : g) {
            if (p.kind == PfdKind::Sign || p.kind == PfdKind::Lockwin) (p.phi > 0 ? pos : neg) = std::max(p.phi > 0 ? pos : neg, std::fabs(p.phi));
            if (p.kind == PfdKind::Lockwin) lw.push_back(p.phi);
            if (p.kind == PfdKind::DeadZone) dz.push_back(p.phi);
            if (p.kind != PfdKind::Warmup && p.kind != PfdKind::Trailing) ++judged;
        }
    }
    CHECK(judged == 23);
    // a judged point within 12 ps on each side of the set/kill boundary of each sign at ff, tt and ss
    for (double b : kBoundaries) CHECK(brackets(plan, b, 12));
    // out to T - 20 ps of each sign; the lockwin threshold bracketed in 25 ps steps from 50 to
    // 150 ps of fb lagging; points on both sides of zero and at zero
    CHECK(pos >= T - 20 * ps && pos < T);
    CHECK(neg >= T - 20 * ps && neg < T);
    CHECK(grid_step_max(lw, 50 * ps, 150 * ps) <= 25.0001 * ps);
    CHECK(*std::min_element(dz.begin(), dz.end()) <= -5 * ps && *std::max_element(dz.begin(), dz.end()) >= 5 * ps);
    CHECK(std::count(dz.begin(), dz.end(), 0.0) == 1);
    // the pump's plateau at +-1000 ps of either sign
    CHECK(where(plan, 1000 * ps, PfdKind::Sign).first >= 0 && where(plan, -1000 * ps, PfdKind::Sign).first >= 0);
}

UNIT_CASE(pfd_lockwin_bracket_combines) {
    using namespace rannoch::bench;
    LockwinBracket a, b;
    a.max_clear = 75 * ps;
    a.min_set = 150 * ps;
    b.max_clear = 100 * ps;
    b.min_set = 125 * ps;
    LockwinBracket ab = a, ba = b;
    ab.add(b);
    ba.add(a);
    CHECK_NEAR(ab.tau(), 112.5 * ps, 1e-18);
    CHECK_NEAR(ba.tau(), 112.5 * ps, 1e-18);
    CHECK_NEAR(a.tau(), 112.5 * ps, 1e-18);  // (75 + 150) / 2
    LockwinBracket none;
    CHECK(std::isnan(none.tau()));
    none.add(a);
    CHECK_NEAR(none.tau(), a.tau(), 1e-18);
    // a clear sample above a set one brackets nothing
    LockwinBracket bad;
    bad.max_clear = 150 * ps;
    bad.min_set = 100 * ps;
    CHECK(std::isnan(bad.tau()));
    LockwinBracket only_set;
    only_set.min_set = 100 * ps;
    CHECK(std::isnan(only_set.tau()));
}

UNIT_CASE(pfd_pilot_gate_ascending_and_flat_at_the_ends) {
    using namespace rannoch::bench;
    // two windows closer than 20 ps merge; a third stays apart; one past tstop is dropped
    const auto m = merged({{300 * ps, 400 * ps}, {100 * ps, 200 * ps}, {215 * ps, 250 * ps}, {900 * ps, 950 * ps}});
    CHECK(m.size() == 3);
    CHECK_NEAR(m[0].first, 100 * ps, 1e-18);
    CHECK_NEAR(m[0].second, 250 * ps, 1e-18);
    CHECK_NEAR(m[1].first, 300 * ps, 1e-18);
    const std::string g = gate_source("pg", m, 800 * ps, 10 * ps, 20 * ps);
    // the pwl() list: strictly ascending times (ngspice refuses any other), values 0 and 1, ending
    // on a flat 0 segment past tstop (pwl() extrapolates its end segments)
    std::string body = g.substr(g.find("pwl(time,") + 9);
    std::vector<double> x;
    for (char& c : body)
        if (c == ',' || c == '+' || c == '\n' || c == ')' || c == '\'') c = ' ';
    std::istringstream in(body);
    for (double v; in >> v;) x.push_back(v);
    CHECK(x.size() % 2 == 0 && x.size() >= 4);
    for (std::size_t k = 2; k < x.size(); k += 2) CHECK(x[k] > x[k - 2]);
    for (std::size_t k = 1; k < x.size(); k += 2) CHECK(x[k] == 0 || x[k] == 1);
    CHECK(x[x.size() - 1] == 0 && x[x.size() - 3] == 0);
    CHECK(x[x.size() - 2] >= 800 * ps + 1e-9);
    // the window after tstop opens no gate: 2 windows x 4 corners, the start and the end
    CHECK(x.size() == 2 * (2 * 4 + 2));
}

UNIT_CASE(pfd_transfer_sorted_and_merged) {
    using namespace rannoch::bench;
    std::vector<PfdCycle> c(4);
    c[0].phi = 500 * ps, c[0].t_up = 500 * ps;
    c[1].phi = -300 * ps, c[1].t_dn = 300 * ps;
    c[2].phi = 0.01 * ps, c[2].t_up = 30 * ps, c[2].t_dn = 28 * ps;
    c[3].phi = 0.03 * ps, c[3].t_up = 32 * ps, c[3].t_dn = 30 * ps;
    const auto t = pfd_transfer(c);
    CHECK(t.phi_s.size() == 3);
    CHECK_NEAR(t.phi_s[0], -300 * ps, 1e-18);
    CHECK_NEAR(t.t_dn_s[0], 300 * ps, 1e-18);
    CHECK_NEAR(t.t_up_s[1], 31 * ps, 1e-18);  // the two near zero averaged
    CHECK_NEAR(t.t_up_s[2], 500 * ps, 1e-18);
    std::vector<PfdCycle> one(1);
    CHECK_THROWS(pfd_transfer(one));
    std::vector<PfdCycle> far(2);
    far[1].phi = 4000 * ps;
    CHECK_THROWS(pfd_transfer(far));
}

UNIT_CASE(pfd_transfer_error_outside_the_dead_zone) {
    using namespace rannoch::bench;
    // four cycles: inside the dead zone (ignored), a right one of each sign, and one whose leader
    // stayed on 30 ps too long (the worst, fb leading)
    std::vector<PfdCycle> c(4);
    c[0].phi = 2 * ps, c[0].t_up = 40 * ps, c[0].t_dn = 20 * ps;      // error 18 ps, but inside +-10 ps
    c[1].phi = 60 * ps, c[1].t_up = 63 * ps, c[1].t_dn = 0;           // error 3 ps
    c[2].phi = -80 * ps, c[2].t_up = 0, c[2].t_dn = 110 * ps;         // error 30 ps
    c[3].phi = 500 * ps, c[3].t_up = 499 * ps, c[3].t_dn = 0;         // error 1 ps
    const auto e = transfer_error(c, 10 * ps, 3300 * ps);
    CHECK_NEAR(e.max, 30 * ps, 1e-18);
    CHECK_NEAR(e.phi, -80 * ps, 1e-18);
    CHECK(e.points == 3);
    // the same cycles in the other order pick the same worst
    std::vector<PfdCycle> r(c.rbegin(), c.rend());
    CHECK_NEAR(transfer_error(r, 10 * ps, 3300 * ps).max, 30 * ps, 1e-18);
    // a swapped sign (up and dn exchanged in the -80 ps cycle) is an error of twice the phase error
    // less the 30 ps
    std::vector<PfdCycle> s = c;
    std::swap(s[2].t_up, s[2].t_dn);
    const auto es = transfer_error(s, 10 * ps, 3300 * ps);
    CHECK_NEAR(es.max, 190 * ps, 1e-18);
    CHECK_NEAR(es.phi, -80 * ps, 1e-18);
    // the span: only the 60 ps cycle within 10..70 ps
    CHECK_NEAR(transfer_error(c, 10 * ps, 70 * ps).max, 3 * ps, 1e-18);
    // nothing in the span, a missing high time, a missing phase error, a bad span: each throws
    CHECK_THROWS(transfer_error(c, 600 * ps, 3300 * ps));
    CHECK_THROWS(transfer_error({}, 10 * ps, 3300 * ps));
    std::vector<PfdCycle> m = c;
    m[1].t_dn = NAN;
    CHECK_THROWS(transfer_error(m, 10 * ps, 3300 * ps));
    m = c;
    m[3].phi = NAN;
    CHECK_THROWS(transfer_error(m, 10 * ps, 3300 * ps));
    CHECK_THROWS(transfer_error(c, 70 * ps, 10 * ps));
}

UNIT_CASE(pfd_transfer_cycles_leave_out_the_wrap_tail) {
    using namespace rannoch::bench;
    const double T = kPfdTref;
    // segment 0: warm-up, T - 24.2 ps, T - 19.5 ps (kept: both near T), 290 ps (left out: right
    // after the wrap), 12 ps; segment 1: 290 ps first (kept: a new segment), trailing
    const std::vector<PfdPoint> plan = {{0, PfdKind::Warmup},     {T - 24.2 * ps, PfdKind::Sign}, {T - 19.5 * ps, PfdKind::Sign},
                                        {290 * ps, PfdKind::Sign}, {12 * ps, PfdKind::Sign},       {290 * ps, PfdKind::Sign},
                                        {0, PfdKind::Trailing}};
    const std::vector<std::size_t> seg = {0, 0, 0, 0, 0, 1, 1};
    std::vector<PfdCycle> c(plan.size());
    for (std::size_t k = 0; k < c.size(); ++k) c[k].phi = plan[k].phi + 0.1 * ps * double(k);
    std::size_t skipped = 99;
    const auto j = transfer_cycles(plan, seg, c, &skipped);
    CHECK(skipped == 1);
    CHECK(j.size() == 4);
    CHECK_NEAR(j[0].phi, c[1].phi, 1e-18);
    CHECK_NEAR(j[1].phi, c[2].phi, 1e-18);
    CHECK_NEAR(j[2].phi, c[4].phi, 1e-18);
    CHECK_NEAR(j[3].phi, c[5].phi, 1e-18);
    // a cycle right before one whose fb edge leads by more than T - 100 ps is left out (its window is
    // cut by that edge); one right after it stays (that dn pulse ended inside its own window)
    const std::vector<PfdPoint> p2 = {{-1000 * ps, PfdKind::Sign}, {-(T - 19.5 * ps), PfdKind::Sign}, {1000 * ps, PfdKind::Sign},
                                      {T - 19.5 * ps, PfdKind::Sign}};
    std::vector<PfdCycle> c2(p2.size());
    for (std::size_t k = 0; k < c2.size(); ++k) c2[k].phi = p2[k].phi;
    const auto j2 = transfer_cycles(p2, {0, 0, 0, 0}, c2, &skipped);
    CHECK(skipped == 1);
    CHECK(j2.size() == 3);
    CHECK_NEAR(j2[0].phi, -(T - 19.5 * ps), 1e-18);
    CHECK_NEAR(j2[1].phi, 1000 * ps, 1e-18);
    // a wrong-length input throws
    std::vector<PfdCycle> short_c(c.begin(), c.end() - 1);
    CHECK_THROWS(transfer_cycles(plan, seg, short_c, &skipped));
}
