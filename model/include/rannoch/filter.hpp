// rannoch/filter.hpp: the loop filter (R in series with C1, C2 in parallel, from vctrl to ground),
// solved exactly for a constant current into vctrl over an interval.
//
//   C2 dv2/dt = I - (v2 - v1)/R          v2 = vctrl (C2's node)
//   C1 dv1/dt = (v2 - v1)/R              v1 = C1's node
//
// With Ct = C1 + C2 the charge Q = C1 v1 + C2 v2 grows as Q0 + I t, and the difference d = v2 - v1
// relaxes with tau = R C1 C2 / Ct towards d_inf = I R C1 / Ct:
//   d(t)  = d_inf + (d0 - d_inf) exp(-t/tau)
//   v1    = (Q - C2 d) / Ct,   v2 = (Q + C1 d) / Ct
//   int_0^t v2 = [Q0 t + I t^2/2 + C1 (d_inf t + (d0 - d_inf) tau (1 - exp(-t/tau)))] / Ct
//
// Preset (the lpf's switches put vmid on both nodes): each node relaxes to the target with tau_p,
//   v(t) = vt + (v0 - vt) exp(-t/tau_p),   int_0^t v2 = vt t + (v2_0 - vt) tau_p (1 - exp(-t/tau_p));
// the switches' few hundred ohms against R = 10 kOhm class make the nodes' own coupling and the pump's
// current negligible while they are on (the logic holds the pump off then).
#pragma once

namespace rannoch::model {

struct FilterState {
    double v1 = 0;  // C1's node, V
    double v2 = 0;  // vctrl, V
};

class LoopFilter {
public:
    LoopFilter(double r_ohm, double c1_f, double c2_f);

    // The state after dt (s) with a constant current i_a into vctrl; *v2_integral (if given)
    // receives the integral of vctrl over the interval (V s).
    FilterState step(const FilterState& s, double i_a, double dt, double* v2_integral = nullptr) const;
    // The state after dt with the preset switches on, towards v_target with time constant tau_p
    // (tau_p = 0: at the target at once).
    static FilterState preset_step(const FilterState& s, double v_target, double tau_p, double dt,
                                   double* v2_integral = nullptr);

    double r() const { return r_; }
    double c1() const { return c1_; }
    double c2() const { return c2_; }
    double tau() const { return tau_; }  // R C1 C2 / (C1 + C2)

private:
    double r_, c1_, c2_, ct_, tau_;
};

}  // namespace rannoch::model
