// Unit tests of the band-drift measurement (meas/drift.cpp): the header moved to another
// temperature and supply (known answer; a header missing or doubling a line, or setting the
// temperature in an option, must throw); one band's vctrl at two conditions on straight-line curves
// with known answers, tight enough to catch a swapped condition, window end or sign; the bound when
// the target lies beyond the second curve; the worst case picked from unequal margins in both
// orders; bad inputs that must throw.
#include <cmath>
#include <string>
#include <vector>

#include "rannoch/drift.hpp"
#include "unit.hpp"

using namespace rannoch::meas;

namespace {

// f = f0 (1 + k (v - 0.35)) at v = 0.12, 0.2, ..., 0.6 (Kvco = f0 k, straight)
TuningCurve line(double f0, double k) {
    TuningCurve c;
    for (int i = 0; i <= 6; ++i) {
        const double v = 0.12 + 0.08 * i;
        c.v.push_back(v);
        c.f.push_back(f0 * (1 + k * (v - 0.35)));
    }
    return c;
}

// 16 bands, band b at f0 / step^b at 0.35 V, each 0.6 f0 per V
std::vector<TuningCurve> bank(double f0, double step = 1.07) {
    std::vector<TuningCurve> b;
    for (int i = 0; i < 16; ++i) b.push_back(line(f0 / std::pow(step, i), 0.6));
    return b;
}

const std::string kHeader =
    "* tt\n.include /models/7nm_TT.pm\n.option seed=1 \n.temp 25\n.param vdd=0.7\n.param rfac=1.0\n.param cwx=1e-15\n";

}  // namespace

UNIT_CASE(drift_condition_header) {
    const std::string h = condition_header(kHeader, -40, 0.735);
    CHECK(h == "* tt\n.include /models/7nm_TT.pm\n.option seed=1 \n.temp -40\n.param vdd=0.735\n.param rfac=1.0\n"
               ".param cwx=1e-15\n");
    // spaces around '=' and upper case are read as the same line
    const std::string h2 = condition_header("* x\n.TEMP 125\n.param vdd = 0.665\n", 125, 0.7);
    CHECK(h2 == "* x\n.temp 125\n.param vdd=0.7\n");
}

UNIT_CASE(drift_condition_header_bad) {
    CHECK_THROWS(condition_header("* no temp\n.param vdd=0.7\n", 25, 0.7));
    CHECK_THROWS(condition_header("* no vdd\n.temp 25\n.param vddx=0.7\n", 25, 0.7));
    CHECK_THROWS(condition_header("* two temps\n.temp 25\n.temp 27\n.param vdd=0.7\n", 25, 0.7));
    CHECK_THROWS(condition_header("* two vdd\n.temp 25\n.param vdd=0.7\n.param vdd=0.7\n", 25, 0.7));
    CHECK_THROWS(condition_header("* option\n.temp 25\n.options temp=27\n.param vdd=0.7\n", 25, 0.7));
    CHECK_THROWS(condition_header("* more on the line\n.temp 25\n.param vdd=0.7 cfac=1\n", 25, 0.7));
    CHECK_THROWS(condition_header(kHeader, 25, 0));
    CHECK_THROWS(condition_header(kHeader, NAN, 0.7));
    CHECK_THROWS(condition_header("", 25, 0.7));
}

UNIT_CASE(drift_of_one_band_known_answer) {
    // band 3 at the first condition: f0 = 4 GHz at 0.35 V, 2.4 GHz/V; at the second the whole bank
    // 5 % slower, so the same target needs vctrl higher by 0.05 f0 / (0.95 * 0.6 f0) = 87.7 mV
    const std::vector<TuningCurve> a = bank(4e9 * std::pow(1.07, 3));
    const std::vector<TuningCurve> b = bank(0.95 * 4e9 * std::pow(1.07, 3));
    const Window ctrl_a{0.2, 0.535}, ctrl_b{0.2, 0.465}, vwin_b{0.2375, 0.4275};
    const BandDrift d = drift_of_band(a, ctrl_a, b, ctrl_b, vwin_b, 3, 4e9);
    CHECK(d.found && d.band == 3 && d.beyond == 0);
    CHECK_NEAR(d.v_first, 0.35, 1e-9);
    CHECK_NEAR(d.margin_first, 0.15, 1e-9);  // 0.35 - 0.2 (the nearer end)
    const double v2 = 0.35 + (1 / 0.95 - 1) / 0.6;
    CHECK_NEAR(d.v_second, v2, 1e-9);
    CHECK_NEAR(d.margin_ctrl, 0.465 - v2, 1e-9);   // the upper end is the nearer: 0.0773 V
    CHECK_NEAR(d.margin_vwin, 0.4275 - v2, 1e-9);  // -0.0102 V: outside vwin's window
    // the other way round: the same shift downwards
    const BandDrift r = drift_of_band(b, ctrl_b, a, ctrl_a, vwin_b, 3, 4e9);
    CHECK_NEAR(r.v_first, v2, 1e-9);
    CHECK_NEAR(r.v_second, 0.35, 1e-9);
    CHECK_NEAR(r.margin_ctrl, 0.15, 1e-9);
}

UNIT_CASE(drift_beyond_the_second_curve) {
    // the second bank 40 % slower: band 3's curve tops out at 0.6 f0 (1 + 0.15) < the target
    const std::vector<TuningCurve> a = bank(4e9 * std::pow(1.07, 3));
    const std::vector<TuningCurve> b = bank(0.6 * 4e9 * std::pow(1.07, 3));
    const Window ctrl{0.2, 0.5}, vwin{0.25, 0.45};
    const BandDrift d = drift_of_band(a, ctrl, b, ctrl, vwin, 3, 4e9);
    CHECK(d.beyond == 1);
    CHECK_NEAR(d.v_second, 0.6, 1e-12);
    CHECK_NEAR(d.margin_ctrl, -0.1, 1e-12);  // a bound: vctrl lies higher still
    // 40 % faster: below the first sample
    const std::vector<TuningCurve> c = bank(1.6 * 4e9 * std::pow(1.07, 3));
    const BandDrift e = drift_of_band(a, ctrl, c, ctrl, vwin, 3, 4e9);
    CHECK(e.beyond == -1);
    CHECK_NEAR(e.margin_ctrl, 0.12 - 0.2, 1e-12);
}

UNIT_CASE(drift_band_picked_nearest_centre) {
    // bank of 7 % steps at f0 = 6 GHz: 4 GHz lies at band b with 6 / 1.07^b (1 + 0.6 (v - 0.35)) = 4
    const std::vector<TuningCurve> a = bank(6e9), b = bank(0.97 * 6e9);
    const Window vwin{0.25, 0.47}, ctrl{0.2, 0.5};
    const BandDrift d = band_drift(a, vwin, ctrl, b, ctrl, vwin, 4e9);
    CHECK(d.found);
    // v(b) = 0.35 + (4 / (6 / 1.07^b) - 1) / 0.6: b = 6 gives 0.3508, the nearest the centre 0.36
    CHECK(d.band == 6);
    CHECK_NEAR(d.v_first, 0.35 + (4.0 / (6.0 / std::pow(1.07, 6)) - 1) / 0.6, 1e-9);
    // bands whose vctrl lies in [0.25, 0.47] at the first condition: 6 and 7 (0.4675); 5 (0.2417) not
    const std::vector<BandDrift> kept = kept_band_drifts(a, vwin, ctrl, b, ctrl, vwin, 4e9);
    CHECK(kept.size() == 2);
    CHECK(kept[0].band == 6 && kept[1].band == 7);
    // the slower band 7 sits near the top: 3 % slower at the second condition needs 0.5227 V, past 0.5;
    // band 6 needs 0.4024 V (margin 97.6 mV)
    CHECK(worst_drift(kept) == 1);
    CHECK_NEAR(kept[1].margin_ctrl, 0.5 - (0.35 + (4.0 / (0.97 * 6.0 / std::pow(1.07, 7)) - 1) / 0.6), 1e-9);
    CHECK(kept[1].margin_ctrl < -0.02);
    CHECK_NEAR(kept[0].margin_ctrl, 0.5 - (0.35 + (4.0 / (0.97 * 6.0 / std::pow(1.07, 6)) - 1) / 0.6), 1e-9);
    // a target no band reaches inside the window
    CHECK(!band_drift(a, vwin, ctrl, b, ctrl, vwin, 9e9).found);
}

UNIT_CASE(drift_worst_both_orders) {
    BandDrift p, q;
    p.found = q.found = true;
    p.margin_ctrl = 0.030;
    q.margin_ctrl = -0.010;
    CHECK(worst_drift({p, q}) == 1);
    CHECK(worst_drift({q, p}) == 0);
    q.margin_ctrl = 0.031;
    CHECK(worst_drift({p, q}) == 0);
    CHECK(worst_drift({q, p}) == 1);
    CHECK(worst_drift({p, p}) == 0);  // the first on a tie
}

UNIT_CASE(drift_budget_known_answer) {
    const TuningCurve a = line(4e9, 0.6), b = line(1.3 * 4e9, 0.6);
    CHECK_NEAR(drift_at(a, b, 0.35), 0.30, 1e-12);           // 30 % faster at b
    CHECK_NEAR(drift_at(b, a, 0.35), 1 / 1.3 - 1, 1e-12);     // the other way: -23 %
    CHECK_NEAR(drift_at(a, b, 0.2), 0.30, 1e-12);            // a scaled curve moves by the same share everywhere
    // f(0.5) / f(0.2) - 1 = (1 + 0.6 * 0.15) / (1 - 0.6 * 0.15) - 1 = 0.19780
    CHECK_NEAR(window_reach(a, Window{0.2, 0.5}), 1.09 / 0.91 - 1, 1e-12);
    CHECK_NEAR(window_reach(a, Window{0.2, 0.465}), (1 + 0.6 * 0.115) / 0.91 - 1, 1e-12);
    CHECK_THROWS(window_reach(a, Window{0.5, 0.2}));
    CHECK_THROWS(window_reach(a, Window{0.1, 0.5}));  // outside the curve
    CHECK_THROWS(drift_at(a, b, 0.65));
    TuningCurve g = b;
    g.f[2] = NAN;
    CHECK_THROWS(drift_at(a, g, 0.35));
}

UNIT_CASE(drift_bad_input) {
    const std::vector<TuningCurve> a = bank(6e9);
    const Window ctrl{0.2, 0.5}, vwin{0.25, 0.45};
    CHECK_THROWS(worst_drift({}));
    BandDrift none;
    CHECK_THROWS(worst_drift({none}));
    CHECK_THROWS(drift_of_band(a, ctrl, a, ctrl, vwin, 16, 4e9));             // no such band
    CHECK_THROWS(drift_of_band(a, ctrl, a, Window{0.5, 0.2}, vwin, 6, 4e9));  // a swapped window
    CHECK_THROWS(drift_of_band(a, ctrl, std::vector<TuningCurve>(a.begin(), a.end() - 1), ctrl, vwin, 6, 4e9));
    CHECK_THROWS(drift_of_band(a, ctrl, a, ctrl, vwin, 0, 4e9));  // band 0 doesn't reach 4 GHz
    CHECK_THROWS(drift_of_band(a, ctrl, a, ctrl, vwin, 6, -4e9));
    std::vector<TuningCurve> g = a;
    g[6].f[3] = NAN;  // a garbled curve at the second condition
    CHECK_THROWS(drift_of_band(a, ctrl, g, ctrl, vwin, 6, 4e9));
    std::vector<TuningCurve> e = a;
    e[6].f.clear();
    CHECK_THROWS(drift_of_band(a, ctrl, e, ctrl, vwin, 6, 4e9));
    CHECK_THROWS(band_drift(a, Window{0.45, 0.25}, ctrl, a, ctrl, vwin, 4e9));
}
