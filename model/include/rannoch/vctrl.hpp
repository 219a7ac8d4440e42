// rannoch/vctrl.hpp: the Verilated rannoch_ctrl (rtl/) behind the loop model's Controller
// interface (rannoch/controller.hpp). Built by mk/logic.mk into build/lib/libvctrl.a, with the
// Verilated model's own archives; linked into rbench and the unit tests.
//
// Each call sets the RTL's pins and evaluates it: ref_edge(rising) drives clk_ref to `rising`,
// fb_edge(rising) drives clk_fb, reset(asserted) drives rst_n to !asserted. Inputs given by
// set_inputs() stay on the pins until the next call. Verilator's types stay behind the pointer,
// so a user of this header needs no Verilator include path.
#pragma once

#include <cstdint>
#include <memory>

#include "rannoch/controller.hpp"

namespace rannoch::model {

class VerilatedController : public Controller {
public:
    VerilatedController();
    ~VerilatedController() override;
    VerilatedController(const VerilatedController&) = delete;
    VerilatedController& operator=(const VerilatedController&) = delete;

    void reset(bool asserted) override;
    void set_inputs(const CtrlInputs& in) override;
    void ref_edge(bool rising) override;
    void fb_edge(bool rising) override;
    CtrlOutputs outputs() const override;

    // Clock edges seen so far (rising edges of clk_ref and clk_fb), for a bench's bookkeeping.
    std::uint64_t ref_rises() const { return ref_rises_; }
    std::uint64_t fb_rises() const { return fb_rises_; }

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
    std::uint64_t ref_rises_ = 0, fb_rises_ = 0;
};

}  // namespace rannoch::model
