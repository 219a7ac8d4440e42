// blocks_meas: block measurements for the loop model, made on transistors at the bench's corner.
// The model and loop benches call them; each runs its own short decks (benches/blocks_*.sp) through
// Context::run, reads the raw files with the measurement library and throws on any failure (a failed
// run, a missing edge, an output that does not settle). Each is meant to take under a minute of one
// thread per corner. The `blocks` bench (registered in blocks_meas.cpp) prints them all.
//
// Cells each needs in $SIGNOFF_NETLIST:
//   measure_delays  div2 fbdiv refbuf pfd lockwin vwin
//   measure_bias    bias cp dutydet lpf vwin
//   measure_vwin    vwin refbuf bias
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "driver.hpp"
#include "rannoch/params.hpp"

namespace rannoch::bench {

// (a) Delays (benches/blocks_delay.sp), with div2 -> fbdiv and refbuf loaded as in spice/pll.sp.
//   div_s: from ckp's falling edge that ends a count (div2 toggles on ckp's falling edge: the
//          oscillator's edge that the model counts) to fb's rising edge at the PFD's input, both at
//          vdd/2, through the ck2 rising edge between them. Measured at N = 16 with the oscillator
//          at 4.8 GHz (schematic, tt: 111.4 ps; at N = 10 and 3.0 GHz 110.8 ps, so one ratio
//          serves). The oscillator is a stand-in with sharp edges (its own driver, 4 fins).
//   refbuf_s: from the reference source's 50 % point (the off-chip source, through the line's
//          50 ohm and the pad's 50 fF) to ref's rising edge at vdd/2 at the PFD's input.
struct DelayDetail {
    double div2_s = 0;                    // ckp falling to ck2 rising (N = 16 run)
    double fbdiv_s = 0;                   // ck2 rising to fb rising (N = 16 run)
    double ref_rise_s = 0;                // ref's 10-90 % rise time
    double ref_fall_s = 0;                // ref's 90-10 % fall time
    double seconds = 0;                   // ngspice wall time
};
model::Delays measure_delays(const Context& cx, DelayDetail* detail = nullptr);

// (b) The bias block from en rising (benches/blocks_bias.sp): en through 1 kOhm from the logic;
// ibias_cp into the real pump (cp, its enable low as in the BIAS state), ibias_dd into the real duty
// detector, ibias_vco into a stand-in of the VCO's bias input (a PMOS diode with the bias filter's
// 1 pF bypassed onto it, as while `byp` is high); vlo, vhi on vwin's inputs; vmid on the filter's
// preset switches (the real lpf). t_settle_s: from en's 50 % point at the bias pin until every
// output (the three currents, vmid, vlo, vhi) stays within 1 % of its final value (the mean over
// the 20 ns before the preset turns on). t_preset_s: from the preset pin's 50 % point (preset turns
// on once the bias has settled) until C1's node stays within 1 mV of vmid; the worse of C1 starting
// at 0 V and near vdd (one run: preset on, off, C1 pulled up, on again).
struct BiasDetail {
    double i_cp_a = 0, i_vco_a = 0, i_dd_a = 0;  // final output currents (sunk by the bias block)
    std::vector<std::string> slowest;             // the output(s) that set t_settle_s
    double t_preset_from0_s = 0, t_preset_fromvdd_s = 0;
    double power_w = 0;                           // bias block's supply power once settled
    double seconds = 0;
};
model::Bias measure_bias(const Context& cx, BiasDetail* detail = nullptr);

// (c) vwin's trip points (benches/blocks_vwin.sp): clocked by ref through refbuf from the 300 MHz
// source, vlo and vhi from the bias block, vctrl ramped by a source through the filter's C2 and
// 100 ohm: up through vlo, a jump, up through vhi, then down through vhi and vlo; without mismatch
// +-8 mV around each nominal threshold at 1 mV per reference cycle, with mismatch +-48 mV at 4 mV.
// Each trip point is the mean of vctrl at the last decision before and the first after the flip
// (resolution +-0.5 or +-2 mV); a ramp with no flip, or more than one, is an error. Offsets are
// trip points less the threshold at vwin's pin.
// seed 0 runs without mismatch; seed n > 0 gives every transistor its delvtrand for seed n.
// step_v > 0 sets the ramps' step per reference cycle in place of 1 mV (4 mV with mismatch): the
// model bench uses 2 mV (resolution +-1 mV) for half the run.
struct VwinTrips {
    double vlo_v = 0, vhi_v = 0;            // thresholds at vwin's pins (from the bias block)
    double lo_up_v = 0, lo_down_v = 0;      // lo falls as vctrl rises past this; rises as it falls
    double hi_up_v = 0, hi_down_v = 0;      // hi rises as vctrl rises past this; falls as it falls
    double offset_lo_v() const;             // the larger in magnitude of lo_up - vlo, lo_down - vlo
    double offset_hi_v() const;             // the same for hi
    double worst_offset_v() const;          // the larger in magnitude of the two, with its sign
    double seconds = 0;
};
VwinTrips measure_vwin(const Context& cx, std::uint64_t seed = 0, double step_v = 0);

}  // namespace rannoch::bench
