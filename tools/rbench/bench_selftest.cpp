// selftest: proves the driver on a single RC (benches/selftest.sp), no block of the IP in it.
// Prints selftest_tau_ps (measured from the raw file as (t90 - t10) / ln 9 of the step response)
// and selftest_tau_expected_ps (R x C x rfac x cfac), and fails when they differ by more than 1 %.
#include <cmath>
#include <string>

#include "driver.hpp"

namespace {

using rannoch::bench::Context;
using rannoch::meas::Error;
using rannoch::meas::Slope;

void bench_selftest(Context& cx) {
    const double r = 1e3, c = 100e-15;
    const double vdd = cx.vdd(), expected = r * c * cx.rfac() * cx.cfac();  // read before the run
    auto run = cx.run("selftest", {{"r_ohm", "1k"}, {"c_farad", "100f"}});
    const auto& tran = run.data.plot("transient");
    const auto& t = tran.scale();
    const auto& v = tran.real("v(out)");
    auto t10 = rannoch::meas::edge_times(t, v, Slope::Rising, 0.1 * vdd);
    auto t90 = rannoch::meas::edge_times(t, v, Slope::Rising, 0.9 * vdd);
    if (t10.size() != 1 || t90.size() != 1)
        throw Error("selftest: expected one 10 % and one 90 % crossing, got " + std::to_string(t10.size()) + " and " +
                    std::to_string(t90.size()));
    const double tau = (t90[0] - t10[0]) / std::log(9.0);
    cx.figure("selftest_tau_ps", tau * 1e12);
    cx.figure("selftest_tau_expected_ps", expected * 1e12);
    if (std::fabs(tau / expected - 1) > 0.01) throw Error("selftest: tau differs from R*C by more than 1 %");
}

}  // namespace

RBENCH_REGISTER("selftest", "RC step response; proves the driver, measures tau from the raw file", bench_selftest);
