// loop_parts: the pieces of the loop bench (bench_loop.cpp) that stand apart: the oscillator's law
// at the corner and its fit, the preset, and the expression that the settling run's behavioural
// oscillator evaluates.
#pragma once

#include <array>
#include <string>
#include <vector>

#include "driver.hpp"
#include "rannoch/params.hpp"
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
    double seconds = 0;               // its ngspice wall time
};

// The law from the oscillator's table as the oscillator's own bench measures it
// (rannoch::model::VcoTable: every band on one vctrl grid), fitted band by band (fit_vco_law). Not
// called yet: it takes measure_vco_law's place once tools/rbench/vco_table.* is in the tree.
VcoLaw law_from_table(const model::VcoTable& table, const std::string& source);

// Fits each measured band about the middle of its points: a quadratic, a cubic from six points on
// (fewer points than four: order points - 1).
void fit_vco_law(VcoLaw& law);

// Measures the law at the corner on benches/loop_vco.sp (vco, bias, loaded as in pll.sp): band 7
// at the middle of the window first, then the band predicted to reach f_target there and its two
// neighbours, each at three control voltages across the window [v_lo, v_hi], then the preset band
// (choose_preset) at its f_target voltage and 15 mV either side.
VcoLaw measure_vco_law(const Context& cx, double f_target, double v_lo, double v_hi);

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

}  // namespace rannoch::bench
