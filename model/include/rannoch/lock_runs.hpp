// rannoch/lock_runs.hpp: the model's lock and relock runs (rows lock_time and relock_time) and the
// long run of `make long`, each around a controller made fresh for the run.
//
// Lock: the loop starts cold (vctrl and C1 at 0 V, the bias off, the divider at fb_phase of its
// first count, the reference's first edge at t = 0), the controller held in reset with en high and
// the ratio set for reset_cycles reference cycles; reset is released at t0 (a reference falling
// edge: between rising edges, as an SoC's reset would); during the BIAS state that follows, the
// corner's pump codes (icp_code) are written into the logic's ICP registers (addresses 1..4), so
// that the loop runs with the parameters' codes. Lock time = from t0 to the later of the
// lock flag's last rise and the phase error's last entry into +-tol, both staying so to the end
// (rannoch::meas::settle_time); the run goes on hold_s past the later of the two, or stops at
// t_max_s after t0 with locked = false.
// Relock: a lock run at `from` (fb_phase 0), held hold_s, then the ratio input changes to `to` at a
// reference falling edge (t0); the same measure from there.
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "rannoch/controller.hpp"
#include "rannoch/loop_model.hpp"

namespace rannoch::model {

struct LockOptions {
    double t_max_s = 10e-6;   // longest run after t0 before the run counts as not locked
    double tol_s = 20e-12;    // the phase error's band (the lock-time row: +-20 ps)
    double hold_s = 0.5e-6;   // how long flag and settling must hold to count "for good"
    int reset_cycles = 4;     // reference cycles in reset before t0
    NoiseOptions noise;       // off by default
};

struct LockRun {
    int from = -1;            // relock: the ratio before the change (-1 for a lock run)
    int ratio = 0;            // the ratio locked to
    double fb_phase = 0;      // the divider's starting position (lock runs)
    bool locked = false;
    double time_s = 0;        // t0 to lock (valid when locked)
    double t_flag_s = 0, t_settle_s = 0;  // from t0
    double t_end_s = 0;       // the run's length after t0
    int band = 0;             // at the end
    double vctrl_v = 0;       // at the end
    std::string why;          // when not locked: what was seen
    LoopStats stats;
};

// Lock from cold at a ratio, the divider starting at fb_phase (0 <= fb_phase < 1) of its count.
// trace, when given, receives every cycle's record from t0 on (times from t0).
LockRun lock_run(const CornerParams& p, ControllerMaker make, int ratio, double fb_phase, const LockOptions& o = {},
                 std::vector<CycleRecord>* trace = nullptr);
// Lock at `from`, then change the ratio input to `to` and relock (trace: from the change on).
LockRun relock_run(const CornerParams& p, ControllerMaker make, int from, int to, const LockOptions& o = {},
                   std::vector<CycleRecord>* trace = nullptr);

// The long run: lock from cold at `ratio` with the noise of o.noise, then n_cycles reference
// cycles. Pass: the lock flag never drops and |phase error| <= tol at every cycle after lock.
struct LongRun {
    bool locked = false;      // lock was reached before the long part
    double lock_time_s = 0;
    long cycles = 0;          // reference cycles run after lock
    long flag_drops = 0;      // cycles with the lock flag low after lock
    long over_tol = 0;        // cycles with |phase error| > tol after lock
    double worst_error_s = 0; // the largest |phase error| after lock, with its sign
    long worst_cycle = -1;    // its cycle, counted from lock (0 is the first cycle after lock)
    double rms_error_s = 0;
    bool pass = false;
    std::string why;
};
LongRun long_run(const CornerParams& p, ControllerMaker make, int ratio, long n_cycles, const LockOptions& o);

// The response to a reference phase step from preset codes, with the logic held (HeldController:
// aen, cp_en on; preset, byp off; the bias and the VCO's filtered bias settled): vctrl and C1's node
// at vctrl_v, and the first fb rising edge at the PFD phi0 after the first reference rising edge at
// the PFD (fb lagging positive), as the oscillator would place it at f(band, vctrl_v) (the first
// count's modulus is stretched to put it there). Returns the first n_cycles records from the first
// reference edge on: the model's side of the loop bench's comparison (rannoch::meas::step_mismatch_pct).
struct StepStart {
    int band = 0, icp_code = 0, div_sel = 3;
    double vctrl_v = 0;
    double phi0_s = 0;   // -T < phi0 < T
};
std::vector<CycleRecord> step_response(const CornerParams& p, const StepStart& s, int n_cycles);

}  // namespace rannoch::model
