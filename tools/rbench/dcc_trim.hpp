// dcc_trim.hpp: the Verilated duty-trim search (rtl/rannoch_trim.sv, built by mk/trim.mk) as the dcc
// bench and the unit tests step it, one reference edge at a time.
//
// rise(start, dec) applies the inputs and makes a rising reference edge; fall() makes the falling
// edge. pins() reads the outputs: after rise(), trim and chop are the values for the cycle that
// has just begun, and dclk tells whether the detector's decision clock is high in its first half.
#pragma once

#include <memory>

#include "Vrannoch_trim.h"
#include "verilated.h"

namespace rannoch::bench {

struct TrimPins {
    int trim = 32;
    bool chop = false;
    bool dclk = false;
    bool busy = false;
    bool done = false;
    int flip0 = 0;
    int flip1 = 0;
};

class TrimLogic {
public:
    TrimLogic() : ctx_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vrannoch_trim>(ctx_.get(), "trim")) {
        reset();
    }
    ~TrimLogic() { top_->final(); }
    TrimLogic(const TrimLogic&) = delete;
    TrimLogic& operator=(const TrimLogic&) = delete;

    // rst_n falls with the clock low (a falling edge, which the asynchronous reset needs), then
    // is released (the caller of the module synchronises the release).
    void reset() {
        top_->clk = 0;
        top_->start = 0;
        top_->dec = 0;
        top_->rst_n = 1;
        top_->eval();
        top_->rst_n = 0;
        top_->eval();
        top_->rst_n = 1;
        top_->eval();
    }
    void rise(bool start, bool dec) {
        top_->start = start ? 1 : 0;
        top_->dec = dec ? 1 : 0;
        top_->clk = 1;
        top_->eval();
    }
    void fall() {
        top_->clk = 0;
        top_->eval();
    }
    TrimPins pins() const {
        TrimPins p;
        p.trim = top_->trim;
        p.chop = top_->chop != 0;
        p.dclk = top_->dclk != 0;
        p.busy = top_->busy != 0;
        p.done = top_->done != 0;
        p.flip0 = top_->flip0;
        p.flip1 = top_->flip1;
        return p;
    }

private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vrannoch_trim> top_;
};

}  // namespace rannoch::bench
