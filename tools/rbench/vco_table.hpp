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
//   measure_vco_table    run_vco_sweep, then vco_table
//   measure_vco_bias_settling
//                        the filtered fixed bias after byp falls (review L3), for the model
//                        (rannoch::model::VcoBiasSettling): see its comment
#pragma once

#include <array>
#include <string>
#include <vector>

#include "driver.hpp"
#include "rannoch/kvco.hpp"
#include "rannoch/params.hpp"

namespace rannoch::bench {

struct VcoSweepOptions {
    int levels = 4;            // vctrl levels from the window's slow end to its fast end
    double v_outside = 0.008;  // V: the end levels lie this far outside the window, so that the
                               // window's ends are read by interpolation, never extrapolation
    std::string tag = "osc";   // deck and raw file name in SIGNOFF_DIR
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

// The filtered fixed bias after byp falls (benches/osc_byp.sp): the vco with the bias block and
// its loads at one band and vctrl, started as in the sweep; byp falls at t_byp and the ring runs on
// for `after` seconds. The pg node then relaxes from the replica's voltage (byp high) towards
// the replica's voltage plus the leakage into pg times R10, as exp(-t / tau) with tau = R10 * C10
// (the header's gate capacitance, about 2 % of C10, is left out). tau_s is that product at the
// corner (spice/vco.sp's R10 and C10 times rfac and cfac); rel_step = tau times the relative rate
// at which f moves just after byp falls (a straight-line fit of the period against time over the
// first `after` seconds, less the fit over the same span before byp falls), which holds while
// `after` is much shorter than tau. Throws when the fit has too few cycles or the deck fails.
struct VcoBiasRun {
    model::VcoBiasSettling settling;
    double f_before = 0;        // Hz, mean over the span before byp falls
    double rate_before = 0;     // 1/s, relative drift of f before byp falls
    double rate_after = 0;      // 1/s, relative drift of f after byp falls
    double jump = 0;            // relative change of f across byp falling (the switch's kick)
    double r10 = 0, c10 = 0;    // Ohm, F at the corner
    double seconds = 0;
};
VcoBiasRun measure_vco_bias_settling(const Context& cx, int band = 7, double vctrl = -1, double span = 60e-9);

}  // namespace rannoch::bench
