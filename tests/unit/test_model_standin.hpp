// test_model_standin.hpp: test inputs of the loop model's unit tests, written here: analytic corner
// parameters (nothing in them is measured) and a small stand-in for the logic that acts on the
// model's pins the way docs/logic.md describes, in fewer states. Neither is product code: the
// model bench measures its parameters on transistors, and closes the loop around the Verilated
// rannoch_ctrl.
#pragma once

#include <cmath>
#include <cstdint>

#include "rannoch/controller.hpp"
#include "rannoch/params.hpp"

namespace standin {

// Analytic parameters: 16 bands a near-geometric 7.5 % apart (band 0 at 6.0 GHz at 0.35 V), each
// f = f_b (1 + 0.5 (v - 0.35)/V) over 0.1 ... 0.6 V; pump code c gives c x 2.5 uA up and down with a
// 2 % slope over the window; PFD on-times |phi| + a reset pulse of 20 ps that fades over +-10 ps;
// the architecture's example filter (12 kOhm, 15 pF, 0.45 pF); code 9 (22.5 uA) for every ratio.
inline rannoch::model::CornerParams params() {
    rannoch::model::CornerParams p;
    p.corner = "tt";
    p.origin = "analytic test parameters (tests/unit/test_model_standin.hpp), not measured";
    p.vdd = 0.7;
    p.temp_c = 25;
    p.f_ref_hz = 300e6;
    for (int k = 0; k <= 20; ++k) p.vco.vctrl.push_back(0.1 + 0.025 * k);
    for (int b = 0; b < 16; ++b)
        for (double v : p.vco.vctrl) p.vco.f_hz[b].push_back(6.0e9 * std::pow(1.075, -b) * (1 + 0.5 * (v - 0.35)));
    p.vco_bias.rel_step = 0;
    p.vco_bias.tau_s = 0;
    for (int k = 0; k <= 6; ++k) p.pump.vctrl.push_back(0.1 + 0.1 * k);
    for (int c = 0; c < 16; ++c)
        for (double v : p.pump.vctrl) {
            p.pump.i_up[c].push_back(c * 2.5e-6 * (1 - 0.02 * (v - 0.35) / 0.25));
            p.pump.i_dn[c].push_back(c * 2.5e-6 * (1 + 0.02 * (v - 0.35) / 0.25));
        }
    p.pump.leak_a = 0;
    const double T = 1 / p.f_ref_hz;
    for (double phi = -T + 20e-12; phi < T - 19e-12; phi += (std::fabs(phi) < 20e-12 ? 1e-12 : 20e-12)) {
        const double r = 20e-12 * std::fmax(0.0, 1 - std::fabs(phi) / 10e-12);
        p.pfd.phi_s.push_back(phi);
        p.pfd.t_up_s.push_back(std::fmax(0.0, phi) + r);
        p.pfd.t_dn_s.push_back(std::fmax(0.0, -phi) + r);
    }
    p.filter = {12e3, 15e-12, 0.45e-12};
    p.delays = {20e-12, 60e-12};
    p.bias.t_settle_s = 50e-9;
    p.bias.vmid_v = 0.35;
    p.bias.vlo_v = 0.25;
    p.bias.vhi_v = 0.45;
    p.bias.t_preset_s = 50e-9;
    p.lockwin.tau_s = 100e-12;
    p.icp_code = {9, 9, 9, 9};
    return p;
}

// A stand-in for the logic: OFF -> BIAS (aen, byp, preset; bias_cycles) -> SEARCH (preset on, pump
// off: a count of fb edges over 48 reference cycles at band 7, the band from the count and the
// 7.5 % band ratio, a check count over 64 and a step of one band when it is off by more than 1) ->
// ACQUIRE (preset and byp off, pump on) -> LOCKED after 16 reference cycles without `wide`. A ratio
// change predicts the band from the stored one and goes back to ACQUIRE. `hold_band` >= 0 skips the
// search and uses that band.
class Sequencer : public rannoch::model::Controller {
public:
    enum State { Off, Bias, Coarse, Check, Acquire, Locked };
    int bias_cycles = 20;
    int hold_band = -1;
    int icp_code = 9;

    void reset(bool asserted) override {
        rst_ = asserted;
        if (asserted) {
            st_ = Off;
            o_ = rannoch::model::CtrlOutputs{};
        }
    }
    void set_inputs(const rannoch::model::CtrlInputs& in) override { in_ = in; }
    void fb_edge(bool rising) override {
        if (rising && counting_) ++count_;
    }
    void ref_edge(bool rising) override {
        if (!rising || rst_) return;
        if (!in_.en) {
            st_ = Off;
            o_ = rannoch::model::CtrlOutputs{};
            return;
        }
        const int sel = in_.ratio & 3;
        switch (st_) {
        case Off:
            st_ = Bias;
            n_ = 0;
            o_.aen = true;
            o_.byp = true;
            o_.preset = true;
            o_.cp_en = false;
            o_.icp = static_cast<std::uint8_t>(icp_code);
            o_.div_sel = static_cast<std::uint8_t>(sel);
            o_.band = 7;
            sel_ = sel;
            break;
        case Bias:
            if (++n_ >= bias_cycles) {
                if (hold_band >= 0) {
                    o_.band = static_cast<std::uint8_t>(hold_band);
                    acquire();
                } else {
                    start_count(Coarse, 48);
                }
            }
            break;
        case Coarse:
        case Check:
            if (++n_ >= window_) {
                counting_ = false;
                const double c = count_;
                if (st_ == Coarse) {
                    int b = 7 + static_cast<int>(std::lround(std::log(std::fmax(c, 1.0) / 48.0) / std::log(1.075)));
                    o_.band = static_cast<std::uint8_t>(std::min(15, std::max(0, b)));
                    start_count(Check, 64);
                } else {
                    int b = o_.band;
                    if (c > 65) b += 1;
                    if (c < 63) b -= 1;
                    o_.band = static_cast<std::uint8_t>(std::min(15, std::max(0, b)));
                    acquire();
                }
            }
            break;
        case Acquire:
            if (in_.wide) n_ = 0;
            else if (++n_ >= 16) {
                st_ = Locked;
                o_.lock = true;
            }
            break;
        case Locked:
            break;
        }
        if (st_ >= Acquire && sel != sel_) {  // ratio change
            const int nb = o_.band - static_cast<int>(std::lround(std::log((5.0 + sel) / (5.0 + sel_)) / std::log(1.075)));
            o_.band = static_cast<std::uint8_t>(std::min(15, std::max(0, nb)));
            o_.div_sel = static_cast<std::uint8_t>(sel);
            sel_ = sel;
            acquire();
        }
    }
    rannoch::model::CtrlOutputs outputs() const override { return o_; }
    State state() const { return st_; }

private:
    void start_count(State s, int w) {
        st_ = s;
        n_ = 0;
        window_ = w;
        count_ = 0;
        counting_ = true;
    }
    void acquire() {
        st_ = Acquire;
        n_ = 0;
        o_.preset = false;
        o_.byp = false;
        o_.cp_en = true;
        o_.lock = false;
    }
    rannoch::model::CtrlInputs in_;
    rannoch::model::CtrlOutputs o_;
    State st_ = Off;
    bool rst_ = false, counting_ = false;
    int n_ = 0, window_ = 0, count_ = 0, sel_ = 3;
};

}  // namespace standin
