// Unit tests of the duty-trim search (rtl/rannoch_trim.sv, Verilated by mk/trim.mk): the search
// stepped against a stand-in detector with known thresholds in each chop phase. Checks the flip
// codes, the midpoint, the dclk protocol (one decision per reference cycle, dclk high in the
// first half of the cycles 1..12 after start), done and busy, and the reset state.
#include <functional>
#include <string>
#include <vector>

#include "dcc_trim.hpp"
#include "unit.hpp"

using rannoch::bench::TrimLogic;
using rannoch::bench::TrimPins;

namespace {

struct Run {
    TrimPins end;
    std::vector<int> trials0, trials1;  // codes decided in each chop phase, in order
    std::vector<int> dclk_cycles;       // cycles (counted from the start edge) whose first half had dclk high
    int done_cycle = -1;
};

// dec(code, chop): the stand-in detector. The decision on the code and chop of a cycle whose
// first half had dclk high is given at the next rising edge, as dutydet does.
Run search(const std::function<bool(int, bool)>& dec) {
    TrimLogic logic;
    Run r;
    bool pending = false, pend_dec = false;
    for (int cyc = 0; cyc < 20; ++cyc) {
        logic.rise(cyc == 0, pending ? pend_dec : false);
        const TrimPins p = logic.pins();
        if (p.done) {
            CHECK(r.done_cycle < 0);
            r.done_cycle = cyc;
            r.end = p;
        }
        pending = false;
        if (p.dclk) {
            r.dclk_cycles.push_back(cyc);
            (p.chop ? r.trials1 : r.trials0).push_back(p.trim);
            pending = true;
            pend_dec = dec(p.trim, p.chop);
        }
        logic.fall();
        CHECK(!logic.pins().dclk);  // low in the second half
    }
    return r;
}

void expect(int f0, int f1) {
    auto dec = [=](int code, bool chop) { return code > (chop ? f1 : f0); };
    const Run r = search(dec);
    CHECK(r.done_cycle == 13);
    CHECK(r.end.flip0 == f0);
    CHECK(r.end.flip1 == f1);
    CHECK(r.end.trim == (f0 + f1 + 1) / 2);
    CHECK(!r.end.busy);
    CHECK(r.trials0.size() == 6);
    CHECK(r.trials1.size() == 6);
    CHECK(r.trials0.front() == 32);
    CHECK(r.trials1.front() == 32);
    std::vector<int> cycles;
    for (int c = 1; c <= 12; ++c) cycles.push_back(c);
    CHECK(r.dclk_cycles == cycles);
}

}  // namespace

UNIT_CASE(trim_search_known_flips) {
    expect(10, 20);
    expect(20, 10);  // the other order: same midpoint
    expect(31, 32);
    expect(40, 27);
}

UNIT_CASE(trim_search_range_ends) {
    expect(0, 0);
    expect(63, 63);
    expect(0, 63);
    // a detector that says "above" at every code: both flips 0 (the search cannot go lower)
    const Run hi = search([](int, bool) { return true; });
    CHECK(hi.end.flip0 == 0 && hi.end.flip1 == 0 && hi.end.trim == 0);
    // and "below" at every code: both 63
    const Run lo = search([](int, bool) { return false; });
    CHECK(lo.end.flip0 == 63 && lo.end.flip1 == 63 && lo.end.trim == 63);
}

UNIT_CASE(trim_search_sar_sequence) {
    // flips at 37 (chop 0): trials 32 (below) 48 (above) 40 (above) 36 (below) 38 (above) 37 (below)
    const Run r = search([](int code, bool chop) { return code > (chop ? 5 : 37); });
    CHECK((r.trials0 == std::vector<int>{32, 48, 40, 36, 38, 37}));
    CHECK((r.trials1 == std::vector<int>{32, 16, 8, 4, 6, 5}));
    CHECK(r.end.trim == 21);
}

UNIT_CASE(trim_reset_state) {
    TrimLogic logic;
    const TrimPins p = logic.pins();
    CHECK(p.trim == 32);
    CHECK(!p.chop && !p.dclk && !p.busy && !p.done);
    logic.rise(false, true);  // no start: nothing moves
    CHECK(logic.pins().trim == 32 && !logic.pins().busy && !logic.pins().dclk);
}
