// Unit tests of the model's oscillator table as the model bench builds it: the tuning curves of a
// sweep of 8 vctrl levels on one grid (rannoch::meas::common_grid), the loop's gain read from it as
// the model reads it (the local slope of the piece that holds the operating point,
// model::interp_sample, as model::operating_point does), and the table's round trip through a
// parameter file, 8 points a band and the earlier files' 4.
#include <cmath>
#include <string>
#include <vector>

#include "rannoch/kvco.hpp"
#include "rannoch/params.hpp"
#include "rannoch/tables.hpp"
#include "vco_table.hpp"
#include "test_model_standin.hpp"
#include "unit.hpp"

using namespace rannoch::meas;
using namespace rannoch::model;

namespace {

// A curved law, as the ring's is: f = f_b (1 + a (v - 0.35) + c (v - 0.35)^2), f_b 6 GHz / 1.07^b;
// its slope f_b (a + 2 c (v - 0.35)).
constexpr double kA = 2.0, kC = -4.0;
double f_of(int b, double v) { return 6e9 / std::pow(1.07, b) * (1 + kA * (v - 0.35) + kC * (v - 0.35) * (v - 0.35)); }
double slope_of(int b, double v) { return 6e9 / std::pow(1.07, b) * (kA + 2 * kC * (v - 0.35)); }

// The model's table from a sweep of n levels over 0.192 .. 0.508 V (the window 0.2 .. 0.5 V at tt
// with the sweep's 8 mV outside), each band's samples a few mV off the levels.
VcoTable table_of(int n) {
    std::vector<TuningCurve> curves(16);
    for (int b = 0; b < 16; ++b)
        for (int j = 0; j < n; ++j) {
            const double v = 0.192 + (0.508 - 0.192) * j / (n - 1) + 0.001 * ((b + j) % 3) - 0.001;
            curves[b].v.push_back(v);
            curves[b].f.push_back(f_of(b, v));
        }
    const CurveTable g = common_grid(curves);
    VcoTable t;
    t.vctrl = g.v;
    for (int b = 0; b < 16; ++b) t.f_hz[b] = g.f[b];
    return t;
}

// The largest |slope read - true slope| over the window, band 7, in Hz/V.
double worst_slope_error(const VcoTable& t) {
    double w = 0;
    for (double v = 0.2; v <= 0.5; v += 0.001) w = std::max(w, std::fabs(interp_sample(t.vctrl, t.f_hz[7], v).slope - slope_of(7, v)));
    return w;
}

}  // namespace

UNIT_CASE(model_vco_table_eight_points) {
    const VcoTable t8 = table_of(8);
    CHECK(t8.vctrl.size() == 8);
    for (int b = 0; b < 16; ++b) CHECK(t8.f_hz[b].size() == 8);
    // the grid spans the window: its ends inside every band's samples, at most 9 mV beyond 0.2, 0.5 V
    CHECK(t8.vctrl.front() > 0.191 && t8.vctrl.front() < 0.2);
    CHECK(t8.vctrl.back() > 0.5 && t8.vctrl.back() < 0.509);
    // each point on the curve: a band is read between its samples by straight pieces, which sag from
    // the curve by |c| f_b d (h - d) at d from a sample; the grid lies up to 2 mV off a band's samples
    const double h8 = (0.508 - 0.192) / 7;
    for (int b = 0; b < 16; ++b)
        for (std::size_t k = 0; k < t8.vctrl.size(); ++k)
            CHECK_NEAR(t8.f_hz[b][k], f_of(b, t8.vctrl[k]), std::fabs(kC) * 6e9 / std::pow(1.07, b) * 0.002 * h8 * 1.1);
}

UNIT_CASE(model_vco_table_local_slope) {
    // a piece's slope is the curve's at the piece's middle; within one piece of width h it errs by
    // up to |2 c f_b| h / 2 ... h. With 8 points (h 45 mV) the worst error over the window is about
    // 0.36 GHz/V of 12.3 at band 7; with 4 (h 105 mV) about 0.85: the finer table halves it.
    const double fb = 6e9 / std::pow(1.07, 7);
    const double e8 = worst_slope_error(table_of(8)), e4 = worst_slope_error(table_of(4));
    const double h8 = (0.508 - 0.192) / 7;
    CHECK(e8 <= std::fabs(2 * kC * fb) * h8 * 1.05);
    CHECK(e8 >= std::fabs(2 * kC * fb) * h8 * 0.4);
    CHECK(e4 >= 2 * e8);
    // the slope at the middle: positive, within that error of the curve's (a sign or a factor of 2
    // would miss by its whole size)
    const VcoTable t8 = table_of(8);
    const double s = interp_sample(t8.vctrl, t8.f_hz[7], 0.35).slope;
    CHECK(s > 0);
    CHECK_NEAR(s, slope_of(7, 0.35), std::fabs(2 * kC * fb) * h8);
}

UNIT_CASE(model_vco_table_file_round_trip) {
    // 8 points a band (the model bench's files) and 4 (the files written before it) read back alike
    for (int n : {8, 4}) {
        CornerParams p = standin::params();
        p.vco = table_of(n);
        const CornerParams q = read_params(write_params(p), "vco table of " + std::to_string(n));
        CHECK(q.vco.vctrl == p.vco.vctrl);
        for (int b = 0; b < 16; ++b) CHECK(q.vco.f_hz[b] == p.vco.f_hz[b]);
    }
    // a band with 7 values on the 8-point grid is refused
    CornerParams p = standin::params();
    p.vco = table_of(8);
    std::string text = write_params(p);
    const std::string key = "\nvco.f_hz.5 = ";
    const std::size_t at = text.find(key);
    if (at == std::string::npos) throw unit::Failure{"no vco.f_hz.5 line"};
    const std::size_t end = text.find('\n', at + 1);
    const std::size_t last = text.rfind(' ', end);
    text.erase(last, end - last);
    CHECK_THROWS(read_params(text, "short band"));
}

// The osc sweep's window floors (tools/rbench/vco_table.hpp, band_floors): the probe's f of bands 0
// and 15 at the slow end, the period on the straight line between them, times the share.
UNIT_CASE(band_floors_follow_the_period_line) {
    // a ring whose period is 0.2 ns + 0.01 ns a code: 5 GHz at band 0, 1/0.35 ns at band 15
    const auto fl = rannoch::bench::band_floors(5e9, 1 / 0.35e-9, 0.8);
    for (int b = 0; b < 16; ++b) CHECK_NEAR(fl[b], 0.8 / (0.2e-9 + 0.01e-9 * b), 1e3);
    CHECK(fl[0] > fl[15]);  // band 0 is the fastest: a swap of the two inputs would turn this round
    CHECK_NEAR(fl[0], 4e9, 1e3);
    // the other order of unequal inputs: the line goes the other way
    const auto up = rannoch::bench::band_floors(1 / 0.35e-9, 5e9, 0.8);
    CHECK_NEAR(up[0], 0.8 / 0.35e-9, 1e3);
    CHECK_NEAR(up[15], 4e9, 1e3);
    CHECK_NEAR(up[7], 0.8 / (0.35e-9 - 0.01e-9 * 7), 1e3);
}

UNIT_CASE(band_floors_refuse_bad_inputs) {
    CHECK_THROWS(rannoch::bench::band_floors(0, 3e9, 0.8));
    CHECK_THROWS(rannoch::bench::band_floors(5e9, -3e9, 0.8));
    CHECK_THROWS(rannoch::bench::band_floors(std::nan(""), 3e9, 0.8));
    CHECK_THROWS(rannoch::bench::band_floors(5e9, 3e9, 0));
    CHECK_THROWS(rannoch::bench::band_floors(5e9, 3e9, 1.5));
}
