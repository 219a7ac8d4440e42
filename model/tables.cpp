// Table look-ups of the loop model (rannoch/tables.hpp).
#include "rannoch/tables.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "rannoch/raw.hpp"

namespace rannoch::model {

using meas::Error;

namespace {

void check_grid(const std::vector<double>& x, const std::vector<double>& y) {
    if (x.size() < 2 || x.size() != y.size())
        throw Error("table: a grid of " + std::to_string(x.size()) + " points with " + std::to_string(y.size()) +
                    " values (needs at least 2, equal sizes)");
}

}  // namespace

Sample interp_sample(const std::vector<double>& x, const std::vector<double>& y, double xq) {
    check_grid(x, y);
    if (!std::isfinite(xq)) throw Error("table: look-up at a non-finite point");
    if (xq < x.front() || xq > x.back())
        throw Error("table: look-up at " + std::to_string(xq) + " outside the grid [" + std::to_string(x.front()) + ", " +
                    std::to_string(x.back()) + "]");
    // the piece [x[i], x[i+1]] that holds xq
    std::size_t i = static_cast<std::size_t>(std::upper_bound(x.begin(), x.end(), xq) - x.begin());
    i = i == 0 ? 0 : i - 1;
    if (i >= x.size() - 1) i = x.size() - 2;
    const double s = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
    Sample r;
    r.value = y[i] + s * (xq - x[i]);
    r.slope = s;
    if (xq == x[i] && i > 0) r.slope = 0.5 * (s + (y[i] - y[i - 1]) / (x[i] - x[i - 1]));
    return r;
}

double interp(const std::vector<double>& x, const std::vector<double>& y, double xq) {
    return interp_sample(x, y, xq).value;
}

Sample interp_held(const std::vector<double>& x, const std::vector<double>& y, double xq) {
    check_grid(x, y);
    if (!std::isfinite(xq)) throw Error("table: look-up at a non-finite point");
    if (xq < x.front()) return Sample{y.front(), 0.0, false};
    if (xq > x.back()) return Sample{y.back(), 0.0, false};
    return interp_sample(x, y, xq);
}

PfdModel::PfdModel(const PfdTransfer& table, double t_ref) : t_(table) {
    const std::size_t n = t_.phi_s.size();
    if (n < 3 || t_.t_up_s.size() != n || t_.t_dn_s.size() != n)
        throw Error("pfd transfer: needs at least 3 points and equal table sizes");
    for (std::size_t k = 1; k < n; ++k)
        if (!(t_.phi_s[k] > t_.phi_s[k - 1])) throw Error("pfd transfer: phase grid not increasing");
    if (!(t_.phi_s.front() < 0 && t_.phi_s.back() > 0)) throw Error("pfd transfer: the grid must span both signs");
    for (std::size_t k = 0; k < n; ++k) {
        const double phi = t_.phi_s[k];
        if (phi > 0) d0_ = std::max(d0_, phi - t_.t_up_s[k]);
        if (phi < 0) d0_ = std::max(d0_, -phi - t_.t_dn_s[k]);
    }
    if (d0_ > t_ref / 4)
        throw Error("pfd transfer: a leading output's on-time falls short of the phase error by " + std::to_string(d0_ * 1e12) +
                    " ps, more than T/4");
}

PfdModel::OnTimes PfdModel::on_times(double phi) const {
    if (!std::isfinite(phi)) throw Error("pfd transfer: non-finite phase error");
    const double lo = t_.phi_s.front(), hi = t_.phi_s.back();
    OnTimes o;
    if (phi > hi) {
        o.up = phi + (t_.t_up_s.back() - hi);
        o.dn = t_.t_dn_s.back();
    } else if (phi < lo) {
        o.dn = -phi + (t_.t_dn_s.front() + lo);
        o.up = t_.t_up_s.front();
    } else {
        o.up = interp(t_.phi_s, t_.t_up_s, phi);
        o.dn = interp(t_.phi_s, t_.t_dn_s, phi);
    }
    o.up = std::max(0.0, o.up);
    o.dn = std::max(0.0, o.dn);
    return o;
}

}  // namespace rannoch::model
