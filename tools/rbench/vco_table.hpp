// vco_table: the oscillator's measurements on transistors at the context's corner, shared by the
// osc bench (bench_osc.cpp) and the benches that need the oscillator's gain (model, loop); each
// calls them in its own run (benches share no results).
//
//   run_vco_sweep        one transient of benches/osc.sp: the vco with the bias block, loaded by
//                        div2 and outbuf, vctrl through the filter's network; after the start-up
//                        (en rising, byp high while the filtered bias slews, then low), vctrl steps
//                        over the control window 0.2 V .. vdd - 0.2 V and, at each level, every band
//                        code is held for a window; f from ckp's rising edges after each change
//   tuning_curves        each band's f against the vctrl measured in its windows
//   vco_table            those curves on one vctrl grid (rannoch::model::VcoTable)
//   measure_vco_table    run_vco_sweep, then vco_table (f with byp high, as in the band search)
//   measure_vco_bias_settling
//                        the filtered fixed bias after byp falls (review L3), for the model
//                        (rannoch::model::VcoBiasSettling): see its comment
//   measure_vco          both, and the table with byp low and the bias settled
#pragma once

#include <array>
#include <string>
#include <vector>

#include "driver.hpp"
#include "rannoch/kvco.hpp"
#include "rannoch/params.hpp"

namespace rannoch::bench {

// The model's table: vctrl levels over the window (the model bench's sweep). The loop's gain is the
// table's local slope (model::operating_point reads Kvco between two neighbouring points), so the
// table holds 8 points a band: a piece of about 40 mV (tt) against 100 mV with 4.
constexpr int kModelVcoLevels = 8;

struct VcoSweepOptions {
    int levels = 4;            // vctrl levels from the window's slow end to its fast end (the osc
                               // bench's rows read the window's ends only; the model bench asks
                               // for kModelVcoLevels)
    double v_outside = 0.008;  // V: the end levels lie this far outside the window, so that the
                               // window's ends are read by interpolation, never extrapolation
    std::string tag = "osc";   // deck and raw file name in SIGNOFF_DIR
    std::string deck = "osc";  // the template: benches/osc.sp (the osc bench's: ckp and ckn loaded by
                               // div2 and outbuf), or "osc_byp" (benches/osc_byp.sp: div2 and an
                               // inverter on ckn in outbuf's place, about half the devices; the
                               // model bench's sweep: f at band 7, vdd/2 equal to the osc deck's
                               // within 0.03 % at tt, ss and ff, docs/notes/model-bench-time.md)
};

struct VcoPoint {
    double v = 0;       // vctrl, time mean over the measured cycles (V)
    double f = 0;       // Hz, from ckp's rising edges
    double i_vdd = 0;   // the vco's mean supply current over the same cycles (A)
    int cycles = 0;     // periods measured
};

struct VcoSweep {
    std::string corner;
    double vdd = 0;
    double v_lo = 0, v_hi = 0;                   // the control window: 0.2 V, vdd - 0.2 V
    std::vector<double> levels;                  // the vctrl source's levels (V)
    std::array<std::vector<VcoPoint>, 16> pts;   // [band][level]
    double pg_error_v = 0;                       // |pg - pk| just before byp falls
    double t_sweep = 0;                          // s, when the first window starts
    double seconds = 0;                          // ngspice wall time
};

VcoSweep run_vco_sweep(const Context& cx, const VcoSweepOptions& opt = {});

std::vector<meas::TuningCurve> tuning_curves(const VcoSweep& s);

// The grid: its first point is the highest vctrl measured at the first level over all bands, its
// last the lowest measured at the last level, the inner points the mean over bands of each inner
// level; every band's curve is read there by interpolation (no extrapolation).
model::VcoTable vco_table(const VcoSweep& s);

model::VcoTable measure_vco_table(const Context& cx, const VcoSweepOptions& opt = {});

// The filtered fixed bias after byp falls (review L3), for the model (VcoBiasSettling), from one
// transient of benches/osc_byp.sp: the vco with the bias block at one band and vctrl, started as in
// the sweep; byp falls at t_byp and the ring runs on. With byp high pg equals the replica's node pk;
// after it falls, pg first moves by the bypass switch's charge (a jump of f) and then relaxes as
// exp(-t / tau), tau = R10 C10 at the corner (spice/vco.sp's values times rfac and cfac; the header's
// gate capacitance, about 1 % of C10, left out), towards pk plus the leakage into pg times R10.
// f(t) comes from the ring's periods (every phase of its a-side nodes, meas::phase_periods). Two
// straight-line fits of the period against time (meas::period_drift), over the last 8 ns before
// byp falls (ending 0.5 ns early) and from 2 ns after it over at most tau / 20, give f_before, the
// jump (the two fits read at t_byp) and the relative drift rates; rel_step = jump + tau * (rate_after
// - rate_before), the model's f_after/f_before - 1 once settled (first order: the drift just after
// the fall is the whole remaining step over tau). A run with after >= 3 tau (the design-time bench
// osc-settle) also fits the exponential to f(t) itself (meas::exp_settling: fit_tau_s, fit_step).
// Throws when a span has fewer than 40 periods.
struct VcoBiasOptions {
    int band = 7;
    double vctrl = -1;       // V; below 0: vdd / 2
    double before = 10e-9;   // s of cycles with byp high before it falls (the fit uses the last 8)
    double after = 25e-9;    // s after it falls
    double tmax = 3e-12;     // largest time step
    std::string trace;       // when not empty: f(t) written to this file in SIGNOFF_DIR
};
struct VcoBiasRun {
    model::VcoBiasSettling settling;
    double t_byp = 0;           // s, when byp falls
    double f_before = 0;        // Hz, the fit before byp falls, at t_byp
    double rate_before = 0;     // 1/s, relative drift of f before byp falls
    double rate_after = 0;      // 1/s, relative drift of f just after
    double jump = 0;            // relative change of f across byp falling (the two fits at t_byp)
    double r10 = 0, c10 = 0;    // Ohm, F at the corner
    double pg_pk_before = 0;    // V, pg - pk over the last ns before byp falls
    double pg_pk_end = 0;       // V, pg - pk over the last ns of the run
    double fit_tau_s = 0;       // s, from an exponential fit of f(t) (0 when after < 3 tau)
    double fit_step = 0;        // f_end / f_before - 1 by that fit (0 when not made)
    double seconds = 0;
};
VcoBiasRun measure_vco_bias_settling(const Context& cx, const VcoBiasOptions& opt = {});

// The filtered bias's step after byp falls, for the model (VcoBiasSettling), from the operating
// point of benches/osc_byp.sp with byp high and with byp low (review L3). With byp low the only DC
// current through R10 is the leakage into pg, so pg settles at pk + I_leak R10; the operating point
// gives that state directly, where a transient would need five time constants (2-3 us of a 4 GHz
// ring: hours). The ring at its operating point is static (every stage at its balance point), so the
// frequency step is taken from the ring's current-starved law f = I / (k C V): I the header's drain
// current, V the ring supply vr, k C unchanged by byp, so
//   rel_step = (I_lo / I_hi) (vr_hi / vr_lo) - 1,   tau = R10 C10 at the corner.
// Checked against f(t) of a 14 us transient at ss (make settle-ss, runs/osc-settle-ss.txt).
// Each operating point is the first point of a 1 ps transient with en high and byp held from t = 0.
struct VcoBiasDc {
    model::VcoBiasSettling settling;
    double pg_pk_hi = 0, pg_pk_lo = 0;  // V, pg - pk with byp high and low
    double i_hi = 0, i_lo = 0;          // A, the header's drain current (one of its m units)
    double vr_hi = 0, vr_lo = 0;        // V, the ring supply
    double r10 = 0, c10 = 0;            // Ohm, F at the corner
    double seconds = 0;
};
VcoBiasDc measure_vco_bias_dc(const Context& cx, int band = 7, double vctrl = -1);

// The oscillator's measurements for the model at the context's corner: the sweep (byp high, as in
// the band search), the bias settling at band 7 and vdd/2, and the table of f with byp low and its
// bias settled: the sweep's f times (1 + rel_step).
struct VcoMeasure {
    VcoSweep sweep;
    VcoBiasDc bias;
    model::VcoTable table;
};
VcoMeasure measure_vco(const Context& cx, const VcoSweepOptions& opt = {});

}  // namespace rannoch::bench
