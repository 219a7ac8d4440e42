// rannoch/drift.hpp (meas): the oscillator's band drift. The chip picks its band once, at
// calibration; afterwards temperature and supply drift while the loop holds the band code, and
// vctrl must follow inside the control window. These functions take the tuning curves measured at
// two conditions (a temperature and a supply each) and say where the band picked at the first
// leaves vctrl at the second. Every function checks its input and throws rannoch::meas::Error
// rather than return a made-up value.
//
//   condition_header  a SPICE header (models, .temp, .param vdd, ...) moved to another temperature
//                     and supply: its one .temp line and its one .param vdd line replaced
//   drift_of_band     one band's vctrl at both conditions and its margins to the windows there
//   band_drift        the band picked at the first condition (choose_band: nearest the centre of
//                     vwin's window there), then drift_of_band
//   kept_band_drifts  drift_of_band for every band whose vctrl at the first condition lies inside
//                     vwin's window there (every band that the acquisition would keep)
//   worst_drift       the case with the least margin to the control window at the second condition
//   drift_at          a band's relative frequency move between two conditions at one vctrl
//   window_reach      a band's relative tuning over a window: what vctrl can take up in that band
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "rannoch/kvco.hpp"

namespace rannoch::meas {

// The header with its `.temp T` line replaced by `.temp temp_c` and its `.param vdd=V` line by
// `.param vdd=vdd_v`; every other line kept as it is. Throws when the header has no such line or
// more than one of either, when a line of the form `.option(s) ... temp=...` would set the
// temperature a second way, or when vdd_v is not positive or either value is not finite.
std::string condition_header(const std::string& header, double temp_c, double vdd_v);

struct Window {
    double lo = 0, hi = 0;  // V, lo < hi
};

struct BandDrift {
    bool found = false;      // band_drift: a band reaches the target inside vwin's window at the first
    std::size_t band = 0;
    double v_first = 0;      // V, vctrl for the target at the first condition
    double margin_first = 0; // V, min(v - lo, hi - v) of v_first against the control window there
    double v_second = 0;     // V, vctrl the same band needs at the second condition; when the target
                             // lies beyond the band's sampled curve there, the curve's end (a bound)
    int beyond = 0;          // 0: v_second read on the curve; -1: below its first sample (vctrl
                             // lower still); +1: above its last sample
    double margin_ctrl = 0;  // V, min(v2 - lo, hi - v2) against the control window at the second
                             // condition, negative outside; with beyond != 0 an upper bound
    double margin_vwin = 0;  // V, the same against vwin's window at the second condition
};

// Band `band` of both lists (the same band code held): v_first by solve_curve on first[band], which
// must reach f_target; v_second on second[band]. Throws on a bad curve, a band out of range, lists
// of unequal length, a window with lo >= hi, or a first curve that doesn't reach f_target.
BandDrift drift_of_band(const std::vector<TuningCurve>& first, const Window& ctrl_first,
                        const std::vector<TuningCurve>& second, const Window& ctrl_second,
                        const Window& vwin_second, std::size_t band, double f_target);

// choose_band(first, f_target, vwin_first) and drift_of_band for that band; found = false (and
// nothing else set) when no band reaches f_target inside vwin_first.
BandDrift band_drift(const std::vector<TuningCurve>& first, const Window& vwin_first, const Window& ctrl_first,
                     const std::vector<TuningCurve>& second, const Window& ctrl_second, const Window& vwin_second,
                     double f_target);

// drift_of_band for every band whose curve at the first condition reaches f_target with vctrl
// inside vwin_first, in band order (empty when none does).
std::vector<BandDrift> kept_band_drifts(const std::vector<TuningCurve>& first, const Window& vwin_first,
                                        const Window& ctrl_first, const std::vector<TuningCurve>& second,
                                        const Window& ctrl_second, const Window& vwin_second, double f_target);

// The index of the case with the least margin_ctrl (the first on a tie). Throws on an empty list or
// a case with found = false.
std::size_t worst_drift(const std::vector<BandDrift>& cases);

// f_b(v) / f_a(v) - 1: the move of one band's frequency from condition a to condition b at the
// control voltage v (read with curve_at on both; throws outside either curve).
double drift_at(const TuningCurve& a, const TuningCurve& b, double v);

// f(w.hi) / f(w.lo) - 1 of one band (throws on a window with lo >= hi or outside the curve).
double window_reach(const TuningCurve& c, const Window& w);

}  // namespace rannoch::meas
