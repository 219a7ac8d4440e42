// rannoch/pfd.hpp: measurements of a phase-frequency detector and its charge pump from one transient
// in which every reference cycle carries its own phase error (the pfdcp bench).
//
// Conventions: a phase error phi is the feedback's rising edge less the reference's rising edge at
// the detector's pins, POSITIVE WHEN THE FEEDBACK LAGS (as rannoch::meas::phase_errors); the right
// sign of the pump's net charge is the sign of phi (a lagging feedback must raise the control
// voltage). Every function checks its input and throws rannoch::meas::Error rather than return a
// made-up value.
#pragma once

#include <cstddef>
#include <vector>

#include "rannoch/wave.hpp"

namespace rannoch::meas {

// Running integral of a sampled waveform, for many window look-ups (O(log n) each).
//   integral:   the integral of y over time (trapezoid, as ngspice's samples are joined linearly);
//   high time:  the time y spends at or above a threshold (crossings interpolated linearly).
class RunningIntegral {
public:
    static RunningIntegral integral(const Vec& t, const Vec& y);
    static RunningIntegral high_time(const Vec& t, const Vec& y, double threshold);
    // The integral over [a, b]; both inside the waveform's time span and a <= b, else Error.
    double between(double a, double b) const;

private:
    RunningIntegral() = default;
    double upto(double x) const;  // integral from t.front() to x
    double segment_part(std::size_t k, double x) const;  // from t[k] to x, t[k] <= x <= t[k+1]
    Vec t_, y_, cum_;
    bool indicator_ = false;
    double threshold_ = 0;
};

// Pulses of a logic waveform: each from a rising crossing of the threshold to the next falling one
// (hysteresis as in find_edges). A waveform that starts high opens a pulse at t.front(); one still
// high at the end closes at t.back().
struct Pulse {
    double rise;
    double fall;
};
std::vector<Pulse> pulses(const Vec& t, const Vec& y, double threshold, double hysteresis);

// One reference cycle of the PFD-and-pump run.
struct PfdCycle {
    double t_ref = 0, t_fb = 0;  // rising edges at the detector's pins (s)
    double phi = 0;              // t_fb - t_ref (s)
    double w0 = 0, w1 = 0;       // the cycle's window (see pfd_cycles)
    double q = 0;                // net pump charge into the control node over the window (C)
    double t_up = 0, t_dn = 0;   // time up and dn are high (>= vdd/2) in the window (s)
    double t_both = 0;           // time both are high in the window: the reset pulse (s)
    double lead_at_lag = 0;      // the leading output's level / vdd at the lagging edge
    double lead_rise = 0;        // the leading output's first rise in the window (s; NaN if none)
    double lag_pulse = 0;        // widest pulse of the lagging output that rises in the window (s)
};

// Cuts a run into reference cycles. ref and fb are the detector's inputs, up and dn its outputs,
// i_pump the pump's output current (positive into the control node), all on one time axis. The
// k-th rising edge of ref pairs with the k-th rising edge of fb (the bench places one feedback
// edge per reference cycle); cycle k's window runs from min(t_ref, t_fb) + offset of its pair to
// the same point of the next pair, so n_cycles needs n_cycles + 1 edges of each. The offset lies
// below the detector's edge-to-output delay, so that each pair's pulses fall in its own window.
// A zero phase error's lead and lag are taken as ref's and fb's.
std::vector<PfdCycle> pfd_cycles(const Vec& t, const Vec& ref, const Vec& fb, const Vec& up, const Vec& dn,
                                 const Vec& i_pump, double vdd, double offset, std::size_t n_cycles);

// Sign range: the largest |phi| up to which every tested phase error, of either sign, gives net
// charge of its own sign (a charge of exactly zero is wrong). It is at most the smaller of the
// largest tested error of each sign. Needs at least one tested error of each sign; phi = 0 is
// not a test (no sign) and is an Error.
struct SignRange {
    double range = 0;      // s
    double max_pos = 0;    // largest tested positive error (s)
    double max_neg = 0;    // largest tested negative error, as a magnitude (s)
    std::size_t tested = 0;
    std::size_t wrong = 0;
    double first_wrong = 0;  // the wrong-signed error of least magnitude, signed (s; NaN if none)
};
SignRange sign_range(const Vec& phi, const Vec& q);

// The largest gap of a grid of tested magnitudes inside [lo, hi]: the largest step between two
// neighbouring points that overlaps the span, and any part of the span that the grid leaves
// uncovered at either end (a grid that starts above lo or stops below hi). Points need not be
// sorted. Needs lo < hi and at least one point.
double grid_step_max(const Vec& points, double lo, double hi);

// Least-squares slope of q against phi over the points with lo <= phi <= hi (the pump current
// that the charge shows, A). Needs at least two points with distinct phi in the span.
double charge_slope(const Vec& phi, const Vec& q, double lo, double hi);

// Dead zone: the widest span of phase error within [-span, span] over which the charge's slope,
// taken between neighbouring tested errors (sorted; errors closer than merge are averaged into one
// point), stays below frac x i_pump. Zero when every step's slope is at least that. Needs three
// or more distinct points in the span and i_pump > 0.
struct DeadZone {
    double width = 0;      // s
    double from = 0, to = 0;  // the widest such span (equal when none)
    double min_slope = 0;  // the least slope of any step, as a share of i_pump
    double grid_step = 0;  // the largest step of the grid over [-span, span] (grid_step_max)
    std::size_t points = 0;
};
DeadZone dead_zone(const Vec& phi, const Vec& q, double i_pump, double span, double frac, double merge);

// Settling time: from t0, the time after which y stays within +-tol x |target| of target up to
// t1 (0 when it never leaves the band). Needs t0 < t1 inside the data and target != 0.
double settle_time(const Vec& t, const Vec& y, double t0, double t1, double target, double tol);

// The pump's turn-on delay: the charge that its current falls short of the plateau after the
// switch gate rises at t_rise, as a time: integral over [t_rise, p0] of (I - i) dt / I, with I the
// mean of i over [p0, p1] (signed: a dn pulse's negative current works the same way). Needs
// t_rise < p0 < p1 inside the data and I != 0.
double turn_on_delay(const Vec& t, const Vec& i, double t_rise, double p0, double p1);

// Lock-window check. The flag is captured once per reference cycle: sample j is the flag's
// level at ref_edges[j] + sample_delay. A cycle's pulse (its leading output's first rise,
// lead_rise) is seen in the first sample whose reference edge comes at or after that rise; a
// sample must be set when it sees a cycle with |phi| >= set_at, and clear when every cycle it sees
// has |phi| <= clear_at; a sample that sees no cycle, or only cycles between the two, is not
// judged.
struct LockwinSample {
    std::size_t ref_index = 0;
    double t = 0;       // sample time (s)
    bool set = false;   // flag high (>= vdd/2)
    int expect = -1;    // 1 set, 0 clear, -1 not judged
    double phi_max = 0; // largest |phi| among the cycles it sees (s)
    std::size_t seen = 0;  // cycles it sees
    std::size_t above_clear = 0;  // of them, cycles with |phi| > clear_at
};
std::vector<LockwinSample> lockwin_samples(const Vec& t, const Vec& wide, double vdd, const Vec& ref_edges,
                                           const std::vector<PfdCycle>& cycles, double sample_delay,
                                           double set_at, double clear_at);

}  // namespace rannoch::meas
