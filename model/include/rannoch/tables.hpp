// rannoch/tables.hpp: the measured tables of rannoch/params.hpp as the loop model reads them.
//
// Every table is sampled on an increasing grid and read by linear interpolation between its points
// (the measured curves are smooth at the grids the block benches use). `interp` throws outside the
// grid; the loop model itself uses `interp_held`, which holds the end value outside the grid and
// says so, and counts the time it spends there (Loop::stats), because vctrl may leave the measured
// control window during acquisition and the loop must still be followed there.
#pragma once

#include <vector>

#include "rannoch/params.hpp"

namespace rannoch::model {

struct Sample {
    double value = 0;   // y at x
    double slope = 0;   // dy/dx of the piece that holds x (the mean of the two pieces at an inner
                        // grid point); 0 outside the grid
    bool inside = true; // x lies on the grid's span
};

// Linear interpolation of y(x) at xq; an xq outside [x.front(), x.back()] throws
// rannoch::meas::Error. The grid must be increasing with y of its size (checked).
double interp(const std::vector<double>& x, const std::vector<double>& y, double xq);
Sample interp_sample(const std::vector<double>& x, const std::vector<double>& y, double xq);
// As interp_sample, but outside the grid the value of the nearer end, slope 0, inside = false.
Sample interp_held(const std::vector<double>& x, const std::vector<double>& y, double xq);

// The PFD's transfer with its edge-detector rule beyond the table (rannoch/params.hpp, PfdTransfer).
// on_times(phi): the up and dn on-times for a phase error phi (s, fb lagging positive) between the
// leading and the lagging edge. Inside the table: interpolated. Beyond its ends (|phi| up to and past
// a whole reference period, when the leading output stays set across a second leading edge: its set
// is one-shot and it is already high), the leading output stays on until the lagging edge ends it,
// with the end point's offset (on-time - |phi|) kept, and the lagging output pulses as at the end
// point (outside the dead zone it does not set).
//
// start_delay(): the model turns each output on this long after its own edge, the least delay that
// makes every leading on-time end at or after the lagging edge (so that the model never has to take
// back charge already delivered): d0 = max(0, max over the table of |phi| - t_lead(phi)). Both
// outputs get the same d0, so the charge per cycle is the table's. d0 above T/4 is an Error (not the
// transfer of a PFD).
class PfdModel {
public:
    PfdModel(const PfdTransfer& table, double t_ref);
    struct OnTimes {
        double up = 0, dn = 0;
    };
    OnTimes on_times(double phi) const;
    double start_delay() const { return d0_; }
    const PfdTransfer& table() const { return t_; }

private:
    PfdTransfer t_;
    double d0_ = 0;
};

}  // namespace rannoch::model
