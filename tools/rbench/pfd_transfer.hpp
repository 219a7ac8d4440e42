// pfd_transfer: the PFD-and-pump run shared by the pfdcp bench and the model bench.
//
// The run (benches/pfdcp.sp) holds refbuf, pfd, cp, lpf (preset on: vctrl held at vmid), bias and
// lockwin as in spice/pll.sp, with one phase error per reference cycle placed by the feedback
// driver's edges; a short calibration run before it measures the two input paths' delays so that
// the phase errors land on their targets at the PFD's pins, and the PFD's edge-to-output delay and
// the reference buffer's, which set the solver's step and windows. The grid is cut into segments
// (PfdPlan): each segment is a transient of its own from the same start (operating point, cp_en's
// edge, the filter's preset, warm-up cycles), and the segments run side by side (run_parallel, at
// most Context::jobs() at once). Cycles whose order matters stay in one segment: the dead-zone
// grid, and each one-sided sweep with the judged point of the other sign that follows it (the
// pump's state after the sweep: docs/notes/pfd-bench-pump-servo-windup.md). measure_pfd() runs them
// at the corner of the environment and returns every cycle with the figures taken from them;
// pfd_transfer() and lockwin_model() turn them into the loop model's parameters.
#pragma once

#include <cmath>
#include <cstddef>
#include <string>
#include <vector>

#include "driver.hpp"
#include "rannoch/pfd.hpp"
// The model's parameter structs (header only; no link dependency).
#include "../../model/include/rannoch/params.hpp"

namespace rannoch::bench {

constexpr double kPfdTref = 1.0 / 300e6;  // reference period

enum class PfdKind { Warmup, DeadZone, Lockwin, Sign, Trailing };

// One reference cycle of the plan: its phase error target at the PFD's pins (s, fb lagging
// positive) and its role.
struct PfdPoint {
    double phi;
    PfdKind kind;
};

// A grid as its segments: each segment is one transient, its points in order (warm-up cycles
// first, two trailing cycles last).
using PfdPlan = std::vector<std::vector<PfdPoint>>;

// Which grid a run uses: the pfdcp bench's (rows pfd_range and pfd_dead_zone, and every printed
// figure), or the short grid that the model bench needs for the loop model's parameters.
enum class PfdGrid { Bench, Model };

// The grid of the pfdcp bench: 156 judged cycles in three segments of 53, 61 and 59 cycles (each
// with two warm-up cycles first and two trailing ones): the 129 of the single run it replaced and
// 27 across the set/kill boundary.
//  1. the dead-zone grid (0.43 ps steps over +-10.32 ps);
//  2. the lockwin points of fb lagging (150, 50, 75, 100, 125 ps: the threshold); the coarse points
//     of fb lagging (12, 300, 1000, 1300 ps) at rest after a zero-error cycle; 13 points across the
//     set/kill boundary (20 ... 88 ps: both sides of it at ff, tt and ss); the fb-lagging
//     sweep up to T - 19.5 ps (4.5 ps steps over T/2 +- 11.25 ps, 2100 and 2700 ps, 4.7 ps steps
//     from T - 122.9 ps to the end), then 290 ps and the judged -12 ps;
//  3. the lockwin points of fb leading (-150, -50 ps, each after a zero-error cycle); the coarse
//     points of fb leading at rest; 14 points across its set/kill boundary (-20 ... -125 ps); the
//     fb-leading sweep, then the judged +12 ps.
// The sweeps' targets: the measured errors at the pins move by a few tenths of a ps, and the steps
// must stay within 5 ps, with a point beyond each end of the judged spans. Consecutive feedback
// edges stay at least 300 ps apart.
PfdPlan pfdcp_grid();

// The model's grid (PfdGrid::Model): 23 judged cycles in five segments of 8, 7, 7, 8 and 8 cycles
// (one warm-up and two trailing cycles each): -5, 0, 5 ps for the transfer's gain and reset pulse
// near zero with the lockwin points 150 and 50 ps; 75, 100, 125 ps (fb lagging: the model's
// threshold) and +1000 ps (the pump's plateau); T - 19.5 ps, 290 ps, -1000 ps and -(T - 19.5 ps);
// then 40, 60, 85, -46, -55 and -66, -75, -85, -30, 30 ps: with 50 and 75 ps, a point on each side
// of the set/kill boundary of either sign at ff, tt and ss.
PfdPlan pfd_model_grid();

struct PfdRun {
    std::vector<PfdPoint> plan;                  // the judged points of every segment, in order (no trailing ones)
    std::vector<meas::PfdCycle> cycles;          // one per plan point
    std::vector<std::size_t> segment;            // each cycle's segment (0-based)
    std::vector<meas::LockwinSample> lockwin;    // one per reference cycle, segment after segment
    std::size_t segments = 0;
    double pin_offset = 0;   // ref's source-to-pin delay less fb's (s), from the calibration run
    double latency = 0;      // ref's edge to up's rise at zero phase error (s), calibration run
    double ref_delay = 0;    // ref's source (mid-edge) to the PFD's ref pin (s), calibration run
    double step = 0;         // the pilot's step inside the dead-zone cycles' windows (s)
    double step_coarse = 0;  // the pilot's step inside the other edge windows (s)
    int retries = 0;         // runs rendered again at the fine step after a solver stall
    double window_scale = 0; // the edge windows' length, as a share of those measured at ss
    double seconds_cal = 0;  // the calibration's ngspice wall time
    double seconds_run = 0;  // wall time of the segments' runs side by side (start to the last one's end)
    std::vector<double> seconds_segment;     // each segment's ngspice wall time
    std::size_t timepoints = 0;              // over every segment
    double vctrl_min = 0, vctrl_max = 0;      // control voltage over the runs (V)
};

// The transfer's error outside the dead zone: the largest |(t_up - t_dn) - phi| over the cycles
// with lo <= |phi| <= hi (the detector's up - dn time should equal the phase error; a lost edge
// or a late clear shows as an error of tens to hundreds of ps). points counts the cycles taken; phi
// is the worst cycle's error (s). Throws when no cycle lies in the span, or when a cycle in it has a
// non-finite phase error or high time.
struct TransferError {
    double max = 0;   // s
    double phi = 0;   // s
    std::size_t points = 0;
};
TransferError transfer_error(const std::vector<meas::PfdCycle>& cycles, double lo, double hi);

// The cycles that transfer_error judges: the plan's judged points (not warm-up or trailing), less
// any, itself not within 100 ps of T, right after a cycle of the same segment whose fb edge lags
// by more than T - 100 ps (the earlier cycle's up pulse ends after the next reference edge, inside
// this cycle's window) or right before one whose fb edge leads by more than T - 100 ps (that fb edge comes less
// than 100 ps after this cycle's reference edge, and its window opens before this cycle's pulse
// ends); *skipped counts those left out.
// Throws when plan, segment and cycles differ in length.
std::vector<meas::PfdCycle> transfer_cycles(const std::vector<PfdPoint>& plan, const std::vector<std::size_t>& segment,
                                            const std::vector<meas::PfdCycle>& cycles, std::size_t* skipped);

// Everything the pfdcp bench prints, from one run.
struct PfdMeasurement {
    PfdGrid grid = PfdGrid::Bench;
    PfdRun run;
    int icp_code = 0;
    double i_up = 0, i_dn = 0;   // the charge's slope over 300..1300 ps, each sign (A)
    double i_plateau_up = 0, i_plateau_dn = 0;  // the pump's current inside the +-1000 ps pulses (A)
    double i_pump = 0;           // the larger plateau: the current the dead zone is judged against (A; NaN if neither > 0)
    meas::SignRange sign;        // over the lockwin and sign-grid points
    double grid_step_max = 0;    // largest step of either sign's grid from 10 ps to T - 20 ps (s)
    double grid_step_end = 0;    // the same over the last 100 ps, T - 120 to T - 20 ps
    double grid_step_half = 0;   // the same over T/2 +- 10 ps
    meas::DeadZone dead_zone;    // over the dead-zone grid, +-10 ps, against i_pump
    bool dead_zone_measured = false;  // false when i_pump is NaN
    double offset_q = 0;         // net charge at the zero-error cycle (C)
    double reset_pulse = 0;      // both outputs high at the cycle nearest zero error (s)
    double reset_pulse_max = 0;  // the widest both-high time over the dead-zone grid (s)
    double up_zero = 0, dn_zero = 0;  // each output's high time at that cycle (s)
    // NaN when a +-1000 ps cycle shows no leading rise or no plateau of its sign:
    double pump_turn_on = 0;     // up (dn) crossing vdd/2 to the pump current's first 90 % of its plateau, worse (s)
    double pump_charge_delay = 0;  // the charge short of the plateau after up (dn) rises, as a time (turn_on_delay), worse (s)
    double lag_pulse_max = 0;    // widest lagging pulse in cycles where the leader was high at the lagging edge (s)
    double both_pulse_phi_max = 0;  // largest |phi| at which the lagging output still pulsed (s)
    std::size_t outside_cycles = 0; // cycles whose leader was high at the lagging edge
    std::size_t lockwin_checked = 0, lockwin_errors = 0;
    // 1: as R4 requires, 0: not, -1: not determined (no pulse of its own, or a shared sample)
    int lw_set_pos150 = -1, lw_set_neg150 = -1, lw_clear_pos50 = -1, lw_clear_neg50 = -1, lw_clear_dead_zone = -1;
    double lw_tau_pos = 0, lw_tau_neg = 0;  // lockwin threshold of each sign (s; NaN when not bracketed)
    TransferError transfer_err;       // over the judged cycles with 10 ps <= |phi| <= T - 20 ps
    TransferError transfer_err_near;  // the same over 10 ps <= |phi| <= 300 ps (the set/kill boundary)
    std::size_t transfer_err_skipped = 0;  // judged cycles left out (transfer_cycles)
    model::PfdTransfer transfer;
};

// Runs the calibration and then the grid's segments side by side (at most Context::jobs() ngspice
// processes at once) at the environment's corner with the pump at icp_code (1..15), and measures;
// every figure is taken after all the segments have ended, in the plan's order. On the model's grid only what that grid
// supports is measured: the transfer, the pump's plateau and turn-on, the reset pulse and offset at
// the cycle nearest zero, the lagging pulses and lockwin's fb-lagging threshold; the sign range,
// the charge's slope, the grid steps and the dead zone stay NaN (dead_zone_measured false), and the
// lockwin flags of the bench's own points stay -1. Throws on any failed run, a missing or garbled raw file, an edge
// count or a phase error at the pins that does not match the plan; a figure that the detector's
// behaviour leaves undefined (no leading pulse, no plateau) is NaN, never a made-up number.
PfdMeasurement measure_pfd(const Context& cx, int icp_code, PfdGrid grid = PfdGrid::Bench);

// The model's transfer: each cycle's up and dn high times against its phase error (sorted; errors
// closer than 0.05 ps averaged into one point). Needs at least two points.
model::PfdTransfer pfd_transfer(const std::vector<meas::PfdCycle>& cycles);

// The lockwin threshold of one sign (sign > 0: fb lagging): the midpoint between the largest |phi|
// whose sample stayed clear and the smallest whose sample was set, among the samples that see
// exactly one cycle, of that sign, with 50 ps <= |phi| <= 150 ps. NaN when they do not bracket it
// (all set, all clear, or a clear one above a set one). lockwin_bracket gives the two ends for one
// run (segment); brackets of several segments combine with add().
struct LockwinBracket {
    double max_clear = -INFINITY, min_set = INFINITY;  // s
    void add(const LockwinBracket& o);
    double tau() const;  // NaN when not bracketed
};
LockwinBracket lockwin_bracket(const std::vector<meas::PfdCycle>& cycles, const std::vector<meas::LockwinSample>& samples,
                               const std::vector<double>& ref_edges, int sign);
double lockwin_tau(const std::vector<meas::PfdCycle>& cycles, const std::vector<meas::LockwinSample>& samples,
                   const std::vector<double>& ref_edges, int sign);

// The model's lockwin parameter: the fb-lagging threshold (75, 100, 125 ps points: 25 ps
// resolution; the fb-leading one is bracketed by 50 and 150 ps alone); throws when it is NaN.
model::Lockwin lockwin_model(const PfdMeasurement& m);

}  // namespace rannoch::bench
