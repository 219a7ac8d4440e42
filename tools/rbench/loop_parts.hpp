// loop_parts: the pieces of the loop bench (bench_loop.cpp) that stand apart: the oscillator's law
// at the corner and its fit, the preset, and the expression that the settling run's behavioural
// oscillator evaluates.
#pragma once

#include <array>
#include <string>
#include <vector>

#include "driver.hpp"
#include "rannoch/params.hpp"
#include "rannoch/pfd.hpp"
#include "rannoch/settling.hpp"

namespace rannoch::bench {

// f(band, vctrl) of the oscillator at this corner: for each measured band its points and a fitted
// polynomial in vctrl. Bands not measured have no points; the settling run's oscillator gives them
// no frequency law (the bench fails if the logic selects one).
struct VcoLaw {
    std::array<meas::Vec, 16> v;      // measured vctrl points, V
    std::array<meas::Vec, 16> f;      // measured frequencies, Hz
    std::array<meas::Poly, 16> fit;   // fitted law, where measured
    std::array<bool, 16> have{};
    std::array<double, 16> v_lo{}, v_hi{};  // each band's span of measured vctrl
    double worst_residual_hz = 0;     // largest |fit - point| over every band
    std::string source;               // the run that measured it
    double seconds = 0;               // its ngspice runs' wall times, summed
    double elapsed = 0;               // its elapsed wall time (two staircases run side by side)
};

// The law from the oscillator's table as the oscillator's own bench measures it
// (rannoch::model::VcoTable: every band on one vctrl grid), fitted band by band (fit_vco_law). Not
// called yet: it takes measure_vco_law's place once tools/rbench/vco_table.* is in the tree.
VcoLaw law_from_table(const model::VcoTable& table, const std::string& source);

// Fits each measured band about the middle of its points: a quadratic, a cubic from six points on, a
// quartic from nine (a widened law; fewer points than four: order points - 1).
void fit_vco_law(VcoLaw& law);

// Measures the law at the corner on benches/loop_vco.sp (vco, bias, loaded as in pll.sp): bands 0 and 4
// at the middle of the window first (the band step between them taken as geometric), then the band
// predicted to reach f_target there at three control voltages across the window [v_lo, v_hi] and its
// two neighbours at the window's ends, then the preset band (choose_preset) at its f_target voltage
// and 15 mV either side. Four staircases, 14.5 ns of the oscillator deck in all: the predicted band's
// and its neighbours' run side by side (at most Context::jobs() at once), so that the law takes the
// time of 10.5 ns of that deck.
VcoLaw measure_vco_law(const Context& cx, double f_target, double v_lo, double v_hi);

// The law of one band widened beyond the window, for a settling run from a large start (at ss from
// fb 1.6 ns behind, vctrl rose 35 mV above the window's top): `band` measured at v_lo, half way
// from v_lo to the window's slow end, half way from its fast end to v_hi and at v_hi (one staircase
// on benches/loop_vco.sp), the points added to the band's own and the law fitted again (a quartic
// through its ten). A level where the ring runs under three cycles gives no point (the law's span
// ends at the last level measured).
void widen_vco_law(const Context& cx, VcoLaw& law, int band, double v_lo, double v_hi, double win_lo, double win_hi);

struct Preset {
    int band = 0;
    double vctrl = 0;  // the fitted law's f_target voltage in this band
};

// The band whose law reaches f_target nearest the middle of [v_lo, v_hi], with its voltage there.
// Throws when no measured band reaches it inside the window.
Preset choose_preset(const VcoLaw& law, double f_target, double v_lo, double v_hi);

// The settling run's expression for fb's frequency in GHz: the law of the band that the band pins
// carry (each pin high above vdd/2), at v(vctrl), divided by N = 2 (5 + sel) from the sel pins; a
// band with no law gives 0.
std::string fctl_expression(const VcoLaw& law);

std::string num(double x);

// ---- the model's side of the step comparison (loop_model.cpp)

// The largest step of every loop deck with the PFD or the pump on transistors (the settling run, the
// PFD's transfer run below): 10 ps. With 50 ps the settling run stopped in the solver at ff from a
// large start at the first dn pulse of about 200 ps; with 10 ps it ran through in the same wall time
// (docs/notes/loop-settling-steps.md, "The largest step at 10 ps").
constexpr double kLoopTmax = 10e-12;

// The PFD's transfer from benches/loop_pfd.sp: the settling run's transistor blocks and loads with
// the loop open, fb from its driver at one phase error a reference cycle (a warm-up cycle at 0,
// then -40, -10, -3, 0, 3, 10, 40, 110 ps), the pump at icp_code, vctrl and C1's node starting at
// vctrl0, the largest step tmax and the charge tolerance chgtol. Throws when the pins do not show
// one fb edge for each reference edge placed.
struct LoopPfd {
    model::PfdTransfer transfer;            // the model's table (pfd_transfer.hpp: pfd_transfer)
    std::vector<meas::PfdCycle> cycles;     // the planned cycles, warm-up left out
    double refbuf_s = 0;                    // refbuf's delay: the source's 50 % point to ref at vdd/2
    double vmid_v = 0, vlo_v = 0, vhi_v = 0;  // the bias block's outputs at the end of the run
    double seconds = 0;                     // ngspice wall time
};
LoopPfd measure_loop_pfd(const Context& cx, int icp_code, double vctrl0, double tmax, double chgtol);

// The loop model's parameters for the comparison with the settling run, at this corner:
//   vco       the settling run's own oscillator law (measured in this run), every fitted band on
//             one grid of 41 points over the span the measured bands share; bands with no law 0 Hz
//             (the comparison holds the logic, so the band stays the preset's);
//   pump      I_up, I_dn of the preset code at the window's ends and at the preset voltage, and the
//             leakage there, by the pump bench's function (pump_table.hpp: measure_pump); other
//             codes 0 (not used: the code is held);
//   pfd       measure_loop_pfd; delays: refbuf's from that run, div_s 0 (the settling run's fb is
//             its behavioural oscillator's edge through fb's driver);
//   filter    from the netlist at the corner; bias: vmid, vlo, vhi from the PFD run, start-up and
//             preset times 0 (not used: the bias starts settled and preset stays off); lockwin 0
//             (not used: the held logic reads no `wide`); icp_code the logic's reset codes.
struct ModelSide {
    model::CornerParams params;
    LoopPfd pfd;
    double i_up = 0, i_dn = 0;   // the preset code's currents at the preset voltage (A)
    double pump_seconds = 0;     // ngspice wall time of the pump's run
};
// wide_lo < wide_hi: the oscillator's grid spans [wide_lo, wide_hi] in the preset band alone (every
// other band 0 Hz: the code is held), read from the preset band's fitted law as the settling run's
// oscillator reads it, and the pump's grid adds wide_lo and wide_hi; for the settling runs from a
// large start (rbench loop-start). Otherwise (the loop bench) as above.
ModelSide measure_model_side(const Context& cx, const VcoLaw& law, const Preset& pre, const std::array<int, 4>& icp_codes,
                             const model::Filter& filt, double tmax, double wide_lo = 0, double wide_hi = 0);

}  // namespace rannoch::bench
