// rannoch/controller.hpp: the logic's pins as the loop model sees them, and the interface through
// which the model drives the logic (the Verilated rannoch_ctrl, or a test's stand-in).
//
// The model calls ref_edge() and fb_edge() at the event times of the reference and feedback
// clocks (both edges of each), after set_inputs() has given the analog side's present outputs;
// outputs() is read after every call. Names and widths are those of rtl/rannoch_ctrl.sv
// (docs/logic.md).
#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

namespace rannoch::model {

struct CornerParams;  // rannoch/params.hpp

struct CtrlInputs {
    bool en = false;         // SoC: enable
    std::uint8_t ratio = 3;  // SoC: 0..3 -> N = 10, 12, 14, 16
    bool we = false;         // SoC register port (ref domain)
    std::uint8_t addr = 0;   // 4 bits
    std::uint8_t wdata = 0;  // 8 bits
    bool wide = false;       // lockwin: |phase error| above its window
    bool lo = false;         // vwin: vctrl below vlo
    bool hi = false;         // vwin: vctrl above vhi
    bool dec = false;        // dutydet: 1 = duty above 50 %
};

struct CtrlOutputs {
    bool aen = false;          // analog enable (bias, vco en)
    std::uint8_t band = 0;     // 4 bits: 0 fastest, 15 slowest
    std::uint8_t icp = 0;      // 4 bits: pump current = icp x 2.5 uA
    std::uint8_t trim = 32;    // 6 bits: 32 middle, lower = lower duty
    std::uint8_t div_sel = 3;  // 2 bits: N = 2 x (5 + div_sel)
    bool preset = false;       // filter preset (vmid on vctrl and C1)
    bool cp_en = false;        // pfd and pump enable
    bool byp = false;          // vco bias-filter bypass
    bool oe = false;           // output enable
    bool chop = false;         // duty detector chop phase
    bool dclk = false;         // duty detector decision clock
    bool lock = false;         // SoC: lock flag
    bool ready = false;        // SoC: ready (locked and trimmed)
    bool cal_fail = false;     // SoC: calibration failed
    std::uint8_t rdata = 0;    // SoC register read data
};

class Controller {
public:
    virtual ~Controller() = default;
    // rst_n low while asserted (asynchronous assert; the logic synchronises the release).
    virtual void reset(bool asserted) = 0;
    virtual void set_inputs(const CtrlInputs& in) = 0;
    virtual void ref_edge(bool rising) = 0;  // clk_ref
    virtual void fb_edge(bool rising) = 0;   // clk_fb
    virtual CtrlOutputs outputs() const = 0;
};

// ---- named makers -------------------------------------------------------------------------------
// A program that links a controller registers a maker under a name, so that the model's runs (the
// `model` bench, `make long`) can ask for it without naming its class: the logic's build registers
// the Verilated rannoch_ctrl as "rtl" from an object that the link keeps (an object linked directly,
// or one that the program references), e.g.
//     static rannoch::model::ControllerRegistrar reg("rtl", [](const CornerParams& p) { ... });
// The maker gets the corner's parameters (e.g. the BIAS state's time from bias.t_settle_s).
using ControllerMaker = std::unique_ptr<Controller> (*)(const CornerParams&);

struct ControllerRegistrar {
    ControllerRegistrar(const char* name, ControllerMaker maker);  // a name registered twice aborts
};

// The maker registered under name, or nullptr when none is.
ControllerMaker find_controller(const std::string& name);
// The names registered, in order of registration.
std::vector<std::string> controller_names();

// ---- a controller that holds its outputs ---------------------------------------------------------
// No logic acts: the outputs stay as given (codes, enables) whatever the inputs and clocks do. For
// runs that start from preset codes with the logic held, such as the step response that the loop
// bench compares with the transistors. Counts the clock edges it was given.
class HeldController : public Controller {
public:
    explicit HeldController(const CtrlOutputs& held) : out_(held) {}
    void reset(bool asserted) override { in_reset_ = asserted; }
    void set_inputs(const CtrlInputs& in) override { in_ = in; }
    void ref_edge(bool rising) override { if (rising) ++ref_rises_; }
    void fb_edge(bool rising) override { if (rising) ++fb_rises_; }
    CtrlOutputs outputs() const override { return out_; }

    void hold(const CtrlOutputs& o) { out_ = o; }
    const CtrlInputs& inputs() const { return in_; }
    long ref_rises() const { return ref_rises_; }
    long fb_rises() const { return fb_rises_; }
    bool in_reset() const { return in_reset_; }

private:
    CtrlOutputs out_;
    CtrlInputs in_;
    long ref_rises_ = 0, fb_rises_ = 0;
    bool in_reset_ = false;
};

}  // namespace rannoch::model
