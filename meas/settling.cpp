// Figures of a closed-loop run and the small fits of the loop bench (rannoch/settling.hpp).
#include "rannoch/settling.hpp"

#include <cmath>
#include <string>

namespace rannoch::meas {

namespace {

void check_finite(const Vec& v, const char* what) {
    for (double x : v)
        if (!std::isfinite(x)) throw Error(std::string(what) + ": a value is not finite");
}

}  // namespace

double max_abs_last(const Vec& v, std::size_t n) {
    if (n == 0) throw Error("max_abs_last: n must be at least 1");
    if (v.size() < n)
        throw Error("max_abs_last: " + std::to_string(v.size()) + " values, fewer than the " + std::to_string(n) +
                    " asked for");
    check_finite(v, "max_abs_last");
    double m = 0;
    for (std::size_t k = v.size() - n; k < v.size(); ++k) m = std::max(m, std::fabs(v[k]));
    return m;
}

std::size_t settle_index(const Vec& pe, double tol) {
    if (pe.empty()) throw Error("settle_index: no phase errors");
    if (!(tol > 0)) throw Error("settle_index: the tolerance must be positive");
    check_finite(pe, "settle_index");
    std::size_t first = 0;
    for (std::size_t k = 0; k < pe.size(); ++k)
        if (std::fabs(pe[k]) > tol) first = k + 1;
    return first;
}

StaticError static_error(const Vec& pe, std::size_t n) {
    if (n == 0) throw Error("static_error: n must be at least 1");
    if (pe.size() < 2 * n)
        throw Error("static_error: " + std::to_string(pe.size()) + " phase errors, fewer than 2 x " +
                    std::to_string(n));
    check_finite(pe, "static_error");
    double last = 0, prev = 0;
    for (std::size_t k = 0; k < n; ++k) {
        last += pe[pe.size() - 1 - k];
        prev += pe[pe.size() - 1 - n - k];
    }
    last /= static_cast<double>(n);
    prev /= static_cast<double>(n);
    return StaticError{last, last - prev};
}

std::vector<int> edges_per_interval(const Vec& ref, const Vec& fb) {
    if (ref.size() < 2) throw Error("edges_per_interval: fewer than two reference edges");
    check_finite(ref, "edges_per_interval");
    check_finite(fb, "edges_per_interval");
    for (std::size_t k = 1; k < ref.size(); ++k)
        if (!(ref[k] > ref[k - 1])) throw Error("edges_per_interval: reference edges not increasing");
    for (std::size_t k = 1; k < fb.size(); ++k)
        if (fb[k] < fb[k - 1]) throw Error("edges_per_interval: fb edges not increasing");
    std::vector<int> counts(ref.size() - 1, 0);
    std::size_t j = 0;
    for (std::size_t k = 0; k + 1 < ref.size(); ++k) {
        while (j < fb.size() && fb[j] < ref[k]) ++j;
        std::size_t i = j;
        while (i < fb.size() && fb[i] < ref[k + 1]) ++i;
        counts[k] = static_cast<int>(i - j);
        j = i;
    }
    return counts;
}

double ls_slope(const Vec& x, const Vec& y) {
    if (x.size() != y.size()) throw Error("ls_slope: x and y differ in length");
    if (x.size() < 2) throw Error("ls_slope: fewer than two points");
    check_finite(x, "ls_slope");
    check_finite(y, "ls_slope");
    double mx = 0, my = 0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        mx += x[k];
        my += y[k];
    }
    mx /= static_cast<double>(x.size());
    my /= static_cast<double>(x.size());
    double sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        sxx += (x[k] - mx) * (x[k] - mx);
        sxy += (x[k] - mx) * (y[k] - my);
    }
    if (!(sxx > 0)) throw Error("ls_slope: every x is the same");
    return sxy / sxx;
}

double Poly::operator()(double x) const {
    double u = x - x0, r = 0;
    for (std::size_t k = c.size(); k-- > 0;) r = r * u + c[k];
    return r;
}

Poly polyfit(const Vec& x, const Vec& y, int order, double x0) {
    if (order < 0 || order > 4) throw Error("polyfit: order must be 0..4");
    if (x.size() != y.size()) throw Error("polyfit: x and y differ in length");
    const std::size_t m = static_cast<std::size_t>(order) + 1;
    if (x.size() < m) throw Error("polyfit: " + std::to_string(x.size()) + " points for order " + std::to_string(order));
    check_finite(x, "polyfit");
    check_finite(y, "polyfit");
    // normal equations in u = (x - x0) / s, solved by Gaussian elimination with partial pivoting
    double s = 0;
    for (double v : x) s = std::max(s, std::fabs(v - x0));
    if (!(s > 0)) throw Error("polyfit: every x equals x0");
    std::vector<Vec> a(m, Vec(m + 1, 0.0));
    for (std::size_t p = 0; p < x.size(); ++p) {
        const double u = (x[p] - x0) / s;
        Vec pw(2 * m, 1.0);
        for (std::size_t k = 1; k < pw.size(); ++k) pw[k] = pw[k - 1] * u;
        for (std::size_t i = 0; i < m; ++i) {
            for (std::size_t j = 0; j < m; ++j) a[i][j] += pw[i + j];
            a[i][m] += pw[i] * y[p];
        }
    }
    for (std::size_t col = 0; col < m; ++col) {
        std::size_t piv = col;
        for (std::size_t r = col + 1; r < m; ++r)
            if (std::fabs(a[r][col]) > std::fabs(a[piv][col])) piv = r;
        if (!(std::fabs(a[piv][col]) > 1e-12 * std::fabs(a[0][0])))
            throw Error("polyfit: too few distinct x values for order " + std::to_string(order));
        std::swap(a[col], a[piv]);
        for (std::size_t r = 0; r < m; ++r) {
            if (r == col) continue;
            const double f = a[r][col] / a[col][col];
            for (std::size_t j = col; j <= m; ++j) a[r][j] -= f * a[col][j];
        }
    }
    Poly p;
    p.x0 = x0;
    p.c.resize(m);
    double sk = 1;
    for (std::size_t k = 0; k < m; ++k) {
        p.c[k] = a[k][m] / a[k][k] / sk;
        sk *= s;
    }
    return p;
}

double poly_residual(const Poly& p, const Vec& x, const Vec& y) {
    if (x.size() != y.size() || x.empty()) throw Error("poly_residual: x and y empty or of different lengths");
    double r = 0;
    for (std::size_t k = 0; k < x.size(); ++k) r = std::max(r, std::fabs(p(x[k]) - y[k]));
    return r;
}

double poly_solve(const Poly& p, double target, double lo, double hi) {
    if (!(hi > lo)) throw Error("poly_solve: empty interval");
    double flo = p(lo) - target, fhi = p(hi) - target;
    if (!std::isfinite(flo) || !std::isfinite(fhi)) throw Error("poly_solve: the polynomial is not finite");
    if (flo == 0) return lo;
    if (fhi == 0) return hi;
    if ((flo > 0) == (fhi > 0)) throw Error("poly_solve: no crossing of the target in the interval");
    double a = lo, b = hi;
    while (b - a > 1e-9 * (hi - lo)) {
        const double m = 0.5 * (a + b), fm = p(m) - target;
        if ((fm > 0) == (flo > 0)) {
            a = m;
            flo = fm;
        } else {
            b = m;
        }
    }
    return 0.5 * (a + b);
}

}  // namespace rannoch::meas
