// logic_model.cpp: the loop model (rannoch/loop_model.hpp) behind the logic bench's LoopSim, and
// the corner parameters that the cases run at.
#include <sys/stat.h>

#include "logic_loop.hpp"
#include "rannoch/loop_model.hpp"

namespace rannoch::logicbench {

namespace {

class ModelLoop : public LoopSim {
public:
    ModelLoop(const CornerParams& p, Controller& c) : loop_(p, c) {
        loop_.keep_records(false);
        loop_.on_cycle([this](const model::CycleRecord& r) {
            if (!on_ref) return;
            RefSample s;
            s.t = r.t;
            s.phase_error = r.phase_error_s;
            s.vctrl = r.vctrl_v;
            s.out = r.out;
            on_ref(s);
        });
        loop_.on_outputs([this](double t, const CtrlOutputs& o) {
            if (on_change) on_change(t, o);
        });
    }
    double now() const override { return loop_.now(); }
    double vctrl() const override { return loop_.vctrl(); }
    void set_reset(bool asserted) override { loop_.set_reset(asserted); }
    void run_until(double t) override { loop_.run_until(t); }
    void set_soc(const SocInputs& soc) override {
        // the logic's own pins are driven by the SocPort in front of it; the model's copy is kept
        // equal (its register port is not used: no write goes through it)
        loop_.set_enable(soc.en);
        loop_.set_ratio(soc.ratio);
    }
    void stop_ref(double duration) override { loop_.stop_ref_for(duration); }
    void ref_phase_jump(double dt) override { loop_.jump_ref_phase(dt); }
    void ref_period(double period) override { loop_.set_ref_frequency(1.0 / period); }
    void fb_jitter(double amplitude, std::uint64_t seed) override { loop_.set_fb_jitter(amplitude, seed); }
    void set_duty(const DutyStandIn& d) override {
        loop_.offsets().duty.duty_mid = d.duty_mid;
        loop_.offsets().duty.step = d.step;
        loop_.offsets().duty.detector_offset = d.offset;
    }

private:
    model::Loop loop_;
};

bool is_file(const std::string& path) {
    struct stat st;
    return ::stat(path.c_str(), &st) == 0 && S_ISREG(st.st_mode);
}

}  // namespace

LoopFactory model_loop_factory() {
    return [](const CornerParams& p, Controller& c) -> std::unique_ptr<LoopSim> {
        return std::make_unique<ModelLoop>(p, c);
    };
}

CornerParams load_corner_params(const std::string& root, const std::string& corner, std::string* origin) {
    std::string rel = "tests/cases/params-" + corner + ".txt";  // printed relative to the project's root
    if (!is_file(root + "/" + rel)) throw meas::Error("no " + rel + " (the model bench's parameters at " + corner + ")");
    CornerParams p = model::read_params_file(root + "/" + rel);
    if (origin) *origin = rel + " (origin: " + p.origin + ")";
    return p;
}

}  // namespace rannoch::logicbench
