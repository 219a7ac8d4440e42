// rannoch/controller.hpp: the logic's pins as the loop model sees them, and the interface through
// which the model drives the logic (the Verilated rannoch_ctrl, or a test's stand-in).
//
// The model calls ref_edge() and fb_edge() at the event times of the reference and feedback
// clocks (both edges of each), after set_inputs() has given the analog side's present outputs;
// outputs() is read after every call. Names and widths are those of rtl/rannoch_ctrl.sv
// (docs/logic.md).
#pragma once

#include <cstdint>

namespace rannoch::model {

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

}  // namespace rannoch::model
