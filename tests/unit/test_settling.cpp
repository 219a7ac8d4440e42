// Unit tests of the closed-loop figures and fits (rannoch/settling.hpp): known answers tight enough
// to catch a factor of 2 or a swapped sign, the worst picked from unequal values in both orders, and
// missing or garbled inputs that must throw.
#include <cmath>
#include <limits>
#include <vector>

#include "rannoch/settling.hpp"
#include "unit.hpp"

using namespace rannoch::meas;

namespace {

constexpr double ps = 1e-12;
const double nan_ = std::numeric_limits<double>::quiet_NaN();

}  // namespace

UNIT_CASE(settling_max_abs_last) {
    CHECK_NEAR(max_abs_last({1, -5, 3, -2}, 2), 3.0, 0);
    CHECK_NEAR(max_abs_last({1, -5, 3, -2}, 3), 5.0, 0);    // a negative worst keeps its size
    CHECK_NEAR(max_abs_last({0, 3 * ps, -4 * ps}, 2), 4 * ps, 0);  // both orders
    CHECK_NEAR(max_abs_last({0, -4 * ps, 3 * ps}, 2), 4 * ps, 0);
    CHECK_THROWS(max_abs_last({1, 2}, 3));
    CHECK_THROWS(max_abs_last({1, 2}, 0));
    CHECK_THROWS(max_abs_last({1, nan_}, 2));
}

UNIT_CASE(settling_settle_index) {
    const Vec pe = {100 * ps, 50 * ps, 25 * ps, 10 * ps, -21 * ps, 5 * ps, 2 * ps};
    CHECK(settle_index(pe, 20 * ps) == 5);  // the -21 ps excursion counts: a swapped sign fails here
    CHECK(settle_index(pe, 30 * ps) == 2);
    CHECK(settle_index({1 * ps, 2 * ps}, 20 * ps) == 0);
    CHECK(settle_index({1 * ps, 30 * ps}, 20 * ps) == 2);  // never settled: the size
    CHECK_THROWS(settle_index({}, 20 * ps));
    CHECK_THROWS(settle_index(pe, 0));
    CHECK_THROWS(settle_index({1 * ps, nan_}, 20 * ps));
}

UNIT_CASE(settling_static_error) {
    Vec rising(10, 2 * ps), falling(10, 4 * ps);
    for (int k = 5; k < 10; ++k) {
        rising[k] = 4 * ps;
        falling[k] = 2 * ps;
    }
    StaticError a = static_error(rising, 5), b = static_error(falling, 5);
    CHECK_NEAR(a.mean, 4 * ps, 1e-18);
    CHECK_NEAR(a.drift, 2 * ps, 1e-18);
    CHECK_NEAR(b.mean, 2 * ps, 1e-18);
    CHECK_NEAR(b.drift, -2 * ps, 1e-18);
    CHECK_THROWS(static_error(rising, 6));  // 10 values, fewer than 2 x 6
    CHECK_THROWS(static_error(rising, 0));
    rising[9] = nan_;
    CHECK_THROWS(static_error(rising, 5));
}

UNIT_CASE(settling_edges_per_interval) {
    std::vector<int> c = edges_per_interval({0, 10, 20, 30}, {5, 12, 15, 25});
    CHECK(c.size() == 3);
    CHECK(c[0] == 1 && c[1] == 2 && c[2] == 1);
    c = edges_per_interval({0, 10, 20, 30}, {10, 25});  // an edge on a reference edge counts after it
    CHECK(c[0] == 0 && c[1] == 1 && c[2] == 1);
    c = edges_per_interval({0, 10, 20}, {});
    CHECK(c[0] == 0 && c[1] == 0);
    CHECK_THROWS(edges_per_interval({0}, {1}));
    CHECK_THROWS(edges_per_interval({0, 10, 5}, {1}));
    CHECK_THROWS(edges_per_interval({0, 10}, {3, 1}));
    CHECK_THROWS(edges_per_interval({0, nan_}, {1}));
}

UNIT_CASE(settling_ls_slope) {
    CHECK_NEAR(ls_slope({0, 1, 2, 3}, {-1, 2, 5, 8}), 3.0, 1e-12);
    CHECK_NEAR(ls_slope({0, 1, 2, 3}, {0, -2, -4, -6}), -2.0, 1e-12);
    CHECK_NEAR(ls_slope({1e-12, 2e-12, 4e-12}, {37.5e-18, 75e-18, 150e-18}), 37.5e-6, 1e-12);  // a pump's dQ/dphi
    CHECK_THROWS(ls_slope({1}, {1}));
    CHECK_THROWS(ls_slope({1, 1}, {1, 2}));
    CHECK_THROWS(ls_slope({1, 2}, {1}));
    CHECK_THROWS(ls_slope({1, 2}, {1, nan_}));
}

UNIT_CASE(settling_polyfit) {
    // f = 4.8e9 + 2.68e9 (v - 0.35) - 3e9 (v - 0.35)^2 on the window, fitted about 0.35
    Vec v, f;
    for (int k = 0; k <= 6; ++k) {
        const double x = 0.2 + 0.05 * k, u = x - 0.35;
        v.push_back(x);
        f.push_back(4.8e9 + 2.68e9 * u - 3e9 * u * u);
    }
    Poly p = polyfit(v, f, 2, 0.35);
    CHECK(p.c.size() == 3);
    CHECK_NEAR(p.c[0], 4.8e9, 1);
    CHECK_NEAR(p.c[1], 2.68e9, 10);
    CHECK_NEAR(p.c[2], -3e9, 100);
    CHECK_NEAR(p(0.45), 4.8e9 + 2.68e8 - 3e7, 1);
    CHECK(poly_residual(p, v, f) < 1);
    // a straight line through two points about another centre
    Poly q = polyfit({0.3, 0.4}, {4.0e9, 4.3e9}, 1, 0.3);
    CHECK_NEAR(q.c[0], 4.0e9, 1);
    CHECK_NEAR(q.c[1], 3.0e9, 10);
    // its inverse: 4.15 GHz at 0.35 V; a falling law too
    CHECK_NEAR(poly_solve(q, 4.15e9, 0.2, 0.5), 0.35, 1e-9);
    Poly d = polyfit({0.3, 0.4}, {4.3e9, 4.0e9}, 1, 0.3);
    CHECK_NEAR(poly_solve(d, 4.15e9, 0.2, 0.5), 0.35, 1e-9);
    CHECK_THROWS(poly_solve(q, 5.0e9, 0.2, 0.5));   // no crossing inside
    CHECK_THROWS(polyfit({0.3, 0.4}, {1, 2}, 2, 0.35));  // too few points
    CHECK_THROWS(polyfit({0.3, 0.3, 0.3}, {1, 2, 3}, 2, 0.35));  // too few distinct x
    CHECK_THROWS(polyfit({0.3, 0.4, 0.5}, {1, 2}, 1, 0.35));
    CHECK_THROWS(polyfit({0.3, 0.4, 0.5}, {1, nan_, 3}, 1, 0.35));
    CHECK_THROWS(polyfit({0.3, 0.4, 0.5}, {1, 2, 3}, 5, 0.35));
}
