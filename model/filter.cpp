// The loop filter's exact solution between events (rannoch/filter.hpp).
#include "rannoch/filter.hpp"

#include <cmath>
#include <string>

#include "rannoch/raw.hpp"

namespace rannoch::model {

using meas::Error;

LoopFilter::LoopFilter(double r_ohm, double c1_f, double c2_f) : r_(r_ohm), c1_(c1_f), c2_(c2_f) {
    if (!(r_ > 0 && c1_ > 0 && c2_ > 0) || !std::isfinite(r_ * c1_ * c2_))
        throw Error("loop filter: R, C1 and C2 must be positive and finite");
    ct_ = c1_ + c2_;
    tau_ = r_ * c1_ * c2_ / ct_;
}

FilterState LoopFilter::step(const FilterState& s, double i_a, double dt, double* v2_integral) const {
    if (!(dt >= 0) || !std::isfinite(i_a)) throw Error("loop filter: bad step (dt " + std::to_string(dt) + ")");
    const double q0 = c1_ * s.v1 + c2_ * s.v2;
    const double d0 = s.v2 - s.v1;
    const double dinf = i_a * r_ * c1_ / ct_;
    const double x = dt / tau_;
    const double one_minus_e = -std::expm1(-x);  // 1 - exp(-dt/tau), accurate for small dt
    const double d = dinf + (d0 - dinf) * (1 - one_minus_e);
    const double q = q0 + i_a * dt;
    FilterState out;
    out.v1 = (q - c2_ * d) / ct_;
    out.v2 = (q + c1_ * d) / ct_;
    if (v2_integral)
        *v2_integral = (q0 * dt + 0.5 * i_a * dt * dt + c1_ * (dinf * dt + (d0 - dinf) * tau_ * one_minus_e)) / ct_;
    return out;
}

FilterState LoopFilter::preset_step(const FilterState& s, double v_target, double tau_p, double dt, double* v2_integral) {
    if (!(dt >= 0) || !(tau_p >= 0)) throw Error("loop filter: bad preset step");
    FilterState out;
    if (tau_p == 0) {
        out.v1 = out.v2 = v_target;
        if (v2_integral) *v2_integral = v_target * dt;
        return out;
    }
    const double one_minus_e = -std::expm1(-dt / tau_p);
    out.v1 = v_target + (s.v1 - v_target) * (1 - one_minus_e);
    out.v2 = v_target + (s.v2 - v_target) * (1 - one_minus_e);
    if (v2_integral) *v2_integral = v_target * dt + (s.v2 - v_target) * tau_p * one_minus_e;
    return out;
}

}  // namespace rannoch::model
