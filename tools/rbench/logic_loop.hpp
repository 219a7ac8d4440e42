// logic_loop.hpp: what the logic's bench needs of the closed loop, and a run of one case.
//
// LoopSim is the loop model's event engine as the cases see it: it owns the reference and the
// analog blocks at one corner's parameters, drives the logic through rannoch::model::Controller,
// and lets a case stop the reference, jump its phase, change its period, and jitter fb. An
// adapter to the loop model (logic_model.cpp) makes one; the cases (logic_cases.cpp) use it.
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "rannoch/controller.hpp"
#include "rannoch/logic.hpp"
#include "rannoch/params.hpp"
#include "rannoch/vctrl.hpp"

namespace rannoch::logicbench {

using model::Controller;
using model::CornerParams;
using model::CtrlInputs;
using model::CtrlOutputs;

// The SoC's pins (the analog inputs of CtrlInputs come from the loop).
struct SocInputs {
    bool en = false;
    std::uint8_t ratio = 3;
    bool we = false;
    std::uint8_t addr = 7;  // STATUS, so that rdata shows the state
    std::uint8_t wdata = 0;
};

// The output's duty and the duty detector as the model gives them (model::DutyModel): duty =
// duty_mid + (trim - 32) x step; the detector reads duty + offset with chop low and duty - offset
// with chop high.
struct DutyStandIn {
    double duty_mid = 0.5;
    double step = 0.0025;
    double offset = 0;
    double duty(int trim) const { return duty_mid + (trim - 32) * step; }
};

// The SoC's side of the logic: a Controller in front of the Verilated logic that drives en, ratio
// and the register port (we, addr, wdata) from SocInputs and passes the loop's inputs through.
class SocPort : public Controller {
public:
    void set_soc(const SocInputs& soc) {
        soc_ = soc;
        apply();
    }
    void reset(bool asserted) override { logic_.reset(asserted); }
    void set_inputs(const CtrlInputs& in) override {
        in_ = in;
        apply();
    }
    void ref_edge(bool rising) override {
        logic_.ref_edge(rising);
        if (rising && on_ref_rise) on_ref_rise();
    }
    void fb_edge(bool rising) override {
        logic_.fb_edge(rising);
        if (rising && on_fb_rise) on_fb_rise();
    }
    std::function<void()> on_ref_rise, on_fb_rise;  // called at each rising edge of ref, of fb
    CtrlOutputs outputs() const override { return logic_.outputs(); }

private:
    void apply() {
        CtrlInputs x = in_;
        x.en = soc_.en;
        x.ratio = soc_.ratio;
        x.we = soc_.we;
        x.addr = soc_.addr;
        x.wdata = soc_.wdata;
        logic_.set_inputs(x);
    }
    model::VerilatedController logic_;
    SocInputs soc_;
    CtrlInputs in_;
};

// One rising edge of ref at the PFD.
struct RefSample {
    double t = 0;            // s
    double phase_error = 0;  // s, fb lagging positive (the nearest fb edge); NaN with no fb edge
    double vctrl = 0;        // V
    CtrlOutputs out;         // the logic's outputs after this edge
};

class LoopSim {
public:
    virtual ~LoopSim() = default;
    virtual double now() const = 0;
    virtual double vctrl() const = 0;                        // the filter's output now, V
    virtual void set_reset(bool asserted) = 0;               // the logic's rst_n, at once
    // Runs to time t; calls on_ref at each rising edge of ref, on_change after each clock edge
    // that changed the logic's outputs.
    virtual void run_until(double t) = 0;
    virtual void set_soc(const SocInputs& soc) = 0;          // the model's own SoC pins, from now on
    virtual void stop_ref(double duration) = 0;              // from now: ref stays low
    virtual void ref_phase_jump(double dt) = 0;              // every later ref edge dt later
    virtual void ref_period(double period) = 0;              // from now
    virtual void fb_jitter(double amplitude, std::uint64_t seed) = 0;  // uniform +-amplitude; 0: off
    virtual void set_duty(const DutyStandIn& d) = 0;         // the output's duty and the detector
    std::function<void(const RefSample&)> on_ref;
    std::function<void(double t, const CtrlOutputs&)> on_change;
};

// Makes a loop at these parameters around this controller (which outlives it).
using LoopFactory = std::function<std::unique_ptr<LoopSim>(const CornerParams&, Controller&)>;

// One run of a case: the logic, a loop around it, and what it recorded.
class Run {
public:
    Run(const LoopFactory& make, const CornerParams& p, const DutyStandIn& duty = {});
    // rst_n low for 20 ns with en low, then released; four reference cycles later (the release
    // has passed its synchroniser) the pump code of each ratio is written from the parameters'
    // icp_code (where not 0), then before_en runs (more register writes), then en rises with the
    // given ratio. t0() is the time of the release.
    void start(int ratio, const std::function<void(Run&)>& before_en = nullptr);
    void run_for(double dt) { sim_->run_until(sim_->now() + dt); }
    void run_until(double t) { sim_->run_until(t); }
    LoopSim& sim() { return *sim_; }
    SocInputs& soc() { return soc_; }
    void apply_soc();  // soc() to the logic's pins (and the model's)
    // Writes a register: we high for two reference periods, then low (addr back to STATUS).
    void write_reg(std::uint8_t addr, std::uint8_t value);
    // Reads a register: addr for three reference periods (rdata is registered), then back to
    // STATUS. The samples of those periods show that register in rdata, not the state.
    int read_reg(std::uint8_t addr);
    double now() const { return sim_->now(); }
    double t0() const { return t0_; }
    const std::vector<RefSample>& samples() const { return samples_; }
    const std::vector<std::pair<double, CtrlOutputs>>& changes() const { return changes_; }
    const std::vector<double>& ref_rises() const { return ref_rises_; }  // ref's rising edges at the logic
    const std::vector<double>& fb_rises() const { return fb_rises_; }    // fb's rising edges at the logic
    CtrlOutputs out() const { return ctrl_.outputs(); }

    // The lock flag's changes from time `from` on, as lock_timing wants them.
    std::vector<meas::FlagEvent> lock_events(double from) const;
    // Lock time from `from`: the later of the flag for good and |phase error| <= tol for good.
    meas::LockTiming lock_time(double from, double tol = 20e-12) const;
    // The sequencer's state after the first ref edge at or after t (STATUS read through rdata:
    // valid while addr is 7).
    int state_at(double t) const;
    // Checks that hold over a whole run; each returns "" or what was wrong.
    std::string oe_only_with_lock(double from) const;  // oe never high without lock, no pulse < 1 ref period
    // The flag never high from `from` on.
    std::string never(const char* what, bool CtrlOutputs::*flag, double from) const;
    // lock never low from `from` on.
    std::string lock_held(double from) const;

private:
    SocPort ctrl_;
    std::unique_ptr<LoopSim> sim_;
    SocInputs soc_;
    double t0_ = 0;
    std::array<int, 4> icp_code_;
    std::vector<RefSample> samples_;
    std::vector<std::pair<double, CtrlOutputs>> changes_;
    std::vector<double> ref_rises_, fb_rises_;
};

// A case: a name, one line on what it holds, and its body, which returns "" on a pass and the
// reason of a miss otherwise (a thrown error is a miss too). Lines of detail go to `log`.
struct CaseEnv {
    LoopFactory make;
    const CornerParams* tt = nullptr;  // the typical corner's parameters (required)
    const CornerParams* ss = nullptr;  // the slow and fast corners' parameters (the bench
    const CornerParams* ff = nullptr;  // fails every case when a corner's file can't be read)
    std::function<void(const std::string&)> log;
};

// Thrown by a case whose input is missing (a corner's parameters): the bench counts it as a miss,
// with the reason (a check that can't run fails).
struct Skip : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Case {
    std::string name;
    std::string about;
    std::function<std::string(const CaseEnv&)> run;
};

// The cases of docs/logic.md, in the order the bench prints them.
std::vector<Case> logic_cases();

// The loop model behind LoopSim (logic_model.cpp).
LoopFactory model_loop_factory();

// A corner's parameters: tests/cases/params-CORNER.txt (the model bench's, copied) under root.
// `origin` receives the file read. Throws when the file is missing or bad.
CornerParams load_corner_params(const std::string& root, const std::string& corner, std::string* origin);

}  // namespace rannoch::logicbench
