// rannoch/loop_model.hpp: the event-driven loop model of rannoch-clock around its logic.
//
// Events are the reference's and the feedback's edges at the PFD, the PFD's output transitions and
// the logic's output changes; between them every analog state has a closed form or a short step:
//
//   reference   rising edges at t_k = t_first + sum of periods (+ seeded jitter), at the PFD
//               refbuf_s later (Delays); the falling edge half a period after each rising edge.
//               Hooks: stop it, start it again, jump its phase, shift its frequency.
//   oscillator  phase theta (cycles) with d theta/dt = b(t) g(t) f(band, vctrl) + df_noise(t):
//               f from the measured table (interpolated; held at the grid's ends outside it, the time
//               spent there counted in stats()); b(t) the bias start-up after aen rises,
//               b = 1 - exp(-(t - t_aen)/tau_b) with tau_b = t_settle / ln 100 (within 1 % at
//               t_settle, Bias); g(t) the filtered fixed bias of review L3 (VcoBiasSettling): the
//               table is the settled frequency with byp low; with byp high the bias is bypassed and
//               f is the table's / (1 + rel_step); after byp falls
//               g = (1 + rel_step (1 - exp(-(t - t_byp)/tau))) / (1 + rel_step).
//               Over a segment f is taken linear in vctrl through its values at the segment's ends
//               (the secant), and b g at the segment's start; segments are short where either moves.
//   divider     counts oscillator cycles: fb rises div_s (Delays) after the oscillator edge that
//               completes a count of M cycles, and falls div_s after the edge at M/2 (the model's
//               fb duty; only fb's rising edges reach the PFD). M is read at each terminal count
//               from the modulus hook: by default the integer ratio's 2 x (5 + div_sel) with the
//               logic's div_sel at that moment; a fractional divider later supplies its own hook.
//   PFD         the edge-detector state machine (architecture, "The edge-detector PFD"): with the
//               PFD enabled (cp_en), the first edge sets its output (up for ref, dn for fb); the
//               other input's edge is the lagging one and, with phi = t_fb - t_ref, the measured
//               transfer gives both outputs' on-times (PfdModel): outside the dead zone the lagging
//               edge ends the leading output and the lagging output does not set (no reset pulse);
//               inside it both pulse. A second leading edge before the lagging one finds the output
//               already set (one-shot sets): the output stays on, |phi| grows past T, and no edge is
//               lost (no blind zone, cycle slips of a tri-state PFD do not occur).
//   pump        I_up(vctrl), I_dn(vctrl) of the logic's code (PumpTable) times b(t), while the
//               outputs are on (vctrl taken at the segment's start; segments of at most 50 ps while
//               an output is on); leak_a while neither is on. Beyond the table's grid towards its
//               rail an output's current falls linearly to zero at the rail (up at vdd, dn at 0 V),
//               so that vctrl stays within the supply; the time spent there is counted.
//   filter      R, C1, C2 solved exactly between events for the segment's constant current
//               (LoopFilter); preset: both nodes relax to vmid with tau_p = t_preset / ln(vmid / 1 mV)
//               (Bias: C1's node within 1 mV of vmid from 0 V at t_preset).
//   lockwin     `wide` captured at each reference rising edge (after the PFD has taken that edge):
//               set when a pairing since the last capture had |phi| > tau (Lockwin) or an output
//               has been leading for longer than tau; then cleared.
//   vwin        at each reference rising edge: lo = vctrl < vlo + offset, hi = vctrl > vhi + offset
//               (Bias's thresholds; offsets by the hook offsets()); both low while aen is low.
//   dutydet     at each rising edge of dclk: dec = oe and (duty + s offset > 1/2), s = +1 with chop
//               low and -1 with it high; duty = duty_mid + (trim - 32) step (DutyModel).
//   logic       the Controller: set_inputs() then ref_edge()/fb_edge() at each edge, its outputs
//               applied at once. The analog side takes an edge with the outputs it had before it
//               (a flip-flop's clock-to-output delay), and the logic sees what the lockwin, vwin
//               and dutydet captured at one edge from its next edge on.
//
// Outputs: one CycleRecord per reference rising edge, with the phase error at the PFD as
// rannoch::meas::phase_errors defines it (to the nearest fb rising edge, fb lagging positive), the
// record being complete once the first fb edge after it has come.
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <limits>
#include <vector>

#include "rannoch/controller.hpp"
#include "rannoch/filter.hpp"
#include "rannoch/noise.hpp"
#include "rannoch/params.hpp"
#include "rannoch/tables.hpp"

namespace rannoch::model {

// The integer ratio's modulus: oscillator cycles per fb cycle, N = 2 x (5 + div_sel).
constexpr int integer_modulus(int div_sel) { return 2 * (5 + div_sel); }

struct LoopStart {
    double vctrl_v = 0;             // vctrl (C2's node)
    double vc1_v = 0;               // C1's node
    double fb_phase = 0;            // the divider's position in its first count, as a share of it, [0, 1)
    double t_first_ref = 0;         // the first reference rising edge at the source, s (>= 0)
    bool bias_on = false;           // the bias block already settled (else it starts when aen rises)
    bool vco_bias_settled = true;   // byp low at the start: the VCO's filtered bias already settled
    int modulus = 0;                // the first count's modulus (0: from the logic's div_sel)
};

struct DutyModel {
    double duty_mid = 0.5;        // output duty at trim code 32
    double step = 0.0025;         // duty per trim code
    double detector_offset = 0;   // dutydet's offset, as a duty (positive: reads high with chop low)
};

// Analog-side perturbations, applied from the moment they are set.
struct AnalogOffsets {
    double vlo_v = 0;   // added to vwin's lower threshold
    double vhi_v = 0;   // added to vwin's upper threshold
    DutyModel duty;
};

struct ModulusQuery {
    std::uint64_t count = 0;   // the count about to start (0 is the first)
    int div_sel = 0;           // the logic's div_sel now
    double t = 0;              // the terminal count's oscillator edge, s
};
// Returns the next count's modulus in oscillator cycles (>= 2).
using ModulusHook = std::function<int(const ModulusQuery&)>;

struct CycleRecord {
    double t = 0;               // the reference rising edge at the PFD, s
    double phase_error_s = 0;   // nearest fb rising edge minus t (fb lagging positive)
    double vctrl_v = 0;         // at t
    double vc1_v = 0;
    double f_vco_hz = 0;        // the oscillator's frequency at t (0 while it is off)
    int modulus = 0;            // the divider's present count
    CtrlOutputs out;            // the logic's outputs after its edge at t
    bool wide = false, lo = false, hi = false;  // captured at t, for the logic's next edge
};

struct LoopStats {
    long ref_rises = 0, fb_rises = 0, segments = 0, pairings = 0;
    long pfd_beyond_table = 0;          // pairings with phi beyond the transfer's grid
    double t_vco_outside_table_s = 0;   // oscillator running with vctrl outside its table's grid
    double t_pump_outside_table_s = 0;  // a pump output on with vctrl outside its table's grid
    double vctrl_min_v = std::numeric_limits<double>::infinity();
    double vctrl_max_v = -std::numeric_limits<double>::infinity();
};

class Loop {
public:
    // p is copied; ctrl must outlive the loop. The controller's present outputs apply from t = 0.
    Loop(const CornerParams& p, Controller& ctrl, const LoopStart& start = {}, const NoiseOptions& noise = {});

    // ---- stepping
    void run_until(double t_s);           // advance to t_s (>= now)
    void run_cycles(long n);              // advance through n more reference rising edges at the PFD
    double now() const { return t_; }

    // ---- the SoC's pins (the logic sees them at its next edge)
    void set_reset(bool asserted);        // rst_n low while asserted (passed on at once)
    void set_enable(bool en) { in_.en = en; }
    void set_ratio(int ratio);            // 0..3 -> N = 10, 12, 14, 16
    void write_register(int addr, int data);  // we high for the next reference rising edge

    // ---- reference hooks
    void stop_ref();                       // no edge after the pending falling one
    void start_ref();                      // the next rising edge one period from now
    void stop_ref_for(double duration_s);  // stopped now; the next rising edge duration_s from now
    void jump_ref_phase(double dt_s);      // later edges move by dt_s (positive: later); a negative
                                           // jump never moves the next rising edge before now or
                                           // before a pending falling edge
    void set_ref_frequency(double f_hz);   // periods after the next rising edge
    bool ref_running() const { return ref_running_; }
    double ref_period() const { return ref_period_; }

    // ---- analog hooks
    AnalogOffsets& offsets() { return off_; }
    void set_modulus_hook(ModulusHook hook) { hook_ = std::move(hook); }
    // Every fb edge (rising and falling, at the PFD and the logic) moved by a uniform deviate in
    // [-amplitude, +amplitude] from its own generator (seeded); 0 turns it off. Edges keep their order.
    void set_fb_jitter(double amplitude_s, std::uint64_t seed);

    // ---- observation
    void keep_records(bool keep) { keep_ = keep; }
    void on_cycle(std::function<void(const CycleRecord&)> f) { on_cycle_ = std::move(f); }
    // Called at each reference rising edge at once, before the record is complete: phase_error_s
    // is NaN there (the nearest fb edge may still come); the complete record follows through
    // on_cycle and records().
    void on_ref(std::function<void(const CycleRecord&)> f) { on_ref_ = std::move(f); }
    // Called after each clock edge (or reset) that changed any of the logic's outputs, with the time.
    void on_outputs(std::function<void(double, const CtrlOutputs&)> f) { on_outputs_ = std::move(f); }
    const std::vector<CycleRecord>& records() const { return records_; }
    void clear_records() { records_.clear(); }
    const LoopStats& stats() const { return stats_; }
    const CornerParams& params() const { return p_; }
    const CtrlOutputs& outputs() const { return out_; }
    const CtrlInputs& inputs() const { return in_; }
    double vctrl() const { return fs_.v2; }
    double vc1() const { return fs_.v1; }
    int modulus() const { return mod_; }
    double vco_frequency() const;         // now, Hz (0 while off)
    bool up_on() const { return on(up_, t_); }
    bool dn_on() const { return on(dn_, t_); }

private:
    struct Pulse {
        double from = std::numeric_limits<double>::infinity();
        double until = -std::numeric_limits<double>::infinity();
    };
    enum class Lead { None, Ref, Fb };

    static bool on(const Pulse& p, double t) { return p.from <= t && t < p.until; }
    void advance(double t_stop);
    void process_due();
    void segment(double t1);
    double dt_limit() const;
    double bias_factor(double t) const;   // b(t)
    double vco_bias_factor(double t) const;  // g(t)
    bool vco_running() const;
    double pump_current(double v, bool* outside) const;
    double pump_leg(const std::vector<double>& table, double v, bool up, bool* outside) const;
    double next_pfd_transition() const;

    void on_ref_rise();
    void on_ref_fall();
    void on_fb(bool rising, double t);
    void pfd_edge(bool is_ref);
    void pfd_reset();
    void pulse(Pulse& p, double from, double until);
    void apply_outputs();
    void schedule_next_rise();
    void vco_edge(bool count_end, double t);
    void emit_until_fb(double t_fb);

    CornerParams p_;
    Controller& ctrl_;
    LoopFilter filt_;
    PfdModel pfd_;
    Rng rng_;
    NoiseOptions nopt_;
    VcoNoise vnoise_;
    double t_ref_nom_;
    double tau_bias_;     // b(t)'s time constant
    double tau_preset_;   // preset's time constant

    double t_ = 0;
    FilterState fs_;

    // reference
    bool ref_running_ = true;
    double ref_period_;
    double ref_nominal_next_;
    double ref_rise_at_;
    double ref_fall_at_ = std::numeric_limits<double>::infinity();

    // divider
    double theta_ = 0;
    int mod_ = 16;
    bool fall_done_ = false;
    std::uint64_t count_ = 0;
    std::deque<std::pair<double, bool>> fb_pending_;  // (time at the PFD, rising)
    double last_fb_rise_ = -std::numeric_limits<double>::infinity();

    // PFD
    Lead lead_ = Lead::None;
    double t_lead_ = 0;
    Pulse up_, dn_;

    // lockwin, vwin, dutydet (captured values the logic reads)
    bool sticky_wide_ = false;

    // logic
    CtrlInputs in_;
    CtrlOutputs out_;
    bool we_armed_ = false;

    // bias
    double t_aen_ = -std::numeric_limits<double>::infinity();
    double s_vb_ = 1, t_vb_ = 0;  // the VCO's filtered bias: 0 bypassed, 1 settled, at t_vb_

    // noise
    double slot_end_ = std::numeric_limits<double>::infinity();
    double df_noise_ = 0;

    AnalogOffsets off_;
    ModulusHook hook_;
    bool keep_ = true;
    std::function<void(const CycleRecord&)> on_cycle_;
    std::function<void(double, const CtrlOutputs&)> on_outputs_;
    std::function<void(const CycleRecord&)> on_ref_;
    double fb_jitter_ = 0;
    Rng fb_rng_{0};
    std::vector<CycleRecord> records_;
    std::deque<CycleRecord> pending_;
    LoopStats stats_;
};

}  // namespace rannoch::model
