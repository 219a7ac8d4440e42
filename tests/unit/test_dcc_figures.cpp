// Unit tests of parse_figures (tools/rbench/dcc_spice.hpp): the dcc bench reads each seed's figures
// back from the seed's own process and prints them in the seeds' order.
#include "dcc_spice.hpp"
#include "unit.hpp"

using rannoch::bench::parse_figures;

UNIT_CASE(parse_figures_keeps_names_values_and_order) {
    const auto f = parse_figures("seed = 3\nduty_trimmed_pct = 50.4123\nduty_untrimmed_pct = 57.66\ncmp_mv = -0.15\n", "t");
    CHECK(f.size() == 4);
    CHECK(f[0].first == "seed" && f[0].second == 3);
    CHECK(f[1].first == "duty_trimmed_pct");
    CHECK_NEAR(f[1].second, 50.4123, 1e-12);
    CHECK(f[2].first == "duty_untrimmed_pct");  // the order printed, not sorted by name
    CHECK_NEAR(f[2].second, 57.66, 1e-12);
    CHECK_NEAR(f[3].second, -0.15, 1e-12);  // the sign kept
    const auto g = parse_figures("b = 2e-09\na = 1\n", "t");
    CHECK(g[0].first == "b" && g[1].first == "a");
    CHECK_NEAR(g[0].second, 2e-9, 1e-21);
}

UNIT_CASE(parse_figures_rejects_garbled_or_missing_figures) {
    CHECK_THROWS(parse_figures("", "t"));                       // nothing printed
    CHECK_THROWS(parse_figures("seed = 1\nrbench dcc-seed: FAILED: x\n", "t"));
    CHECK_THROWS(parse_figures("seed = \n", "t"));              // no value
    CHECK_THROWS(parse_figures("seed = 1x\n", "t"));            // trailing text
    CHECK_THROWS(parse_figures("seed = nan\n", "t"));           // not finite
    CHECK_THROWS(parse_figures("seed = inf\n", "t"));
    CHECK_THROWS(parse_figures("bad name = 1\n", "t"));
    CHECK_THROWS(parse_figures("seed=1\n", "t"));               // not as Context::figure prints
}
