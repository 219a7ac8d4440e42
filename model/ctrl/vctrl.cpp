// The Verilated rannoch_ctrl behind rannoch::model::Controller (rannoch/vctrl.hpp).
#include "rannoch/vctrl.hpp"

#include "Vrannoch_ctrl.h"
#include "verilated.h"

namespace rannoch::model {

struct VerilatedController::Impl {
    VerilatedContext context;
    Vrannoch_ctrl top{&context, "rannoch_ctrl"};
};

VerilatedController::VerilatedController() : impl_(std::make_unique<Impl>()) {
    Vrannoch_ctrl& t = impl_->top;
    t.clk_ref = 0;
    t.clk_fb = 0;
    t.rst_n = 1;
    set_inputs(CtrlInputs{});
}

VerilatedController::~VerilatedController() { impl_->top.final(); }

void VerilatedController::reset(bool asserted) {
    impl_->top.rst_n = asserted ? 0 : 1;
    impl_->top.eval();
}

void VerilatedController::set_inputs(const CtrlInputs& in) {
    Vrannoch_ctrl& t = impl_->top;
    t.en = in.en;
    t.ratio = in.ratio & 0x3;
    t.we = in.we;
    t.addr = in.addr & 0xF;
    t.wdata = in.wdata;
    t.wide = in.wide;
    t.lo = in.lo;
    t.hi = in.hi;
    t.dec = in.dec;
    t.eval();
}

void VerilatedController::ref_edge(bool rising) {
    if (rising) ++ref_rises_;
    impl_->top.clk_ref = rising ? 1 : 0;
    impl_->top.eval();
}

void VerilatedController::fb_edge(bool rising) {
    if (rising) ++fb_rises_;
    impl_->top.clk_fb = rising ? 1 : 0;
    impl_->top.eval();
}

CtrlOutputs VerilatedController::outputs() const {
    const Vrannoch_ctrl& t = impl_->top;
    CtrlOutputs o;
    o.aen = t.aen;
    o.band = t.band;
    o.icp = t.icp;
    o.trim = t.trim;
    o.div_sel = t.div_sel;
    o.preset = t.preset;
    o.cp_en = t.cp_en;
    o.byp = t.byp;
    o.oe = t.oe;
    o.chop = t.chop;
    o.dclk = t.dclk;
    o.lock = t.lock;
    o.ready = t.ready;
    o.cal_fail = t.cal_fail;
    o.rdata = t.rdata;
    return o;
}

}  // namespace rannoch::model
