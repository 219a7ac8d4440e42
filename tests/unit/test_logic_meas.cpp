// Tests of the logic bench's measurements (rannoch/logic.hpp).
#include <string>

#include "rannoch/logic.hpp"
#include "unit.hpp"

namespace {

using namespace rannoch::meas;

const std::vector<std::string> kPhases = {"reset", "enabled"};
const std::vector<PortWidth> kPorts = {{"lock", 1}, {"band", 4}};

}  // namespace

UNIT_CASE(logic_unknowns_counts_x_and_z) {
    const std::string text =
        "VCD info: ignored line\n"
        "reset lock 0\nreset band 01x1\n"
        "enabled lock z\nenabled band XXZ1\n"
        "done\n";
    UnknownCount u = count_unknowns(text, kPhases, kPorts);
    CHECK(u.total == 5);
    CHECK(u.by_phase.size() == 2);
    CHECK(u.by_phase[0].first == "reset" && u.by_phase[0].second == 1);
    CHECK(u.by_phase[1].first == "enabled" && u.by_phase[1].second == 4);
}

UNIT_CASE(logic_unknowns_clean_is_zero) {
    const std::string text = "reset lock 0\nreset band 0111\nenabled lock 1\nenabled band 1010\ndone\n";
    CHECK(count_unknowns(text, kPhases, kPorts).total == 0);
}

UNIT_CASE(logic_unknowns_bad_output_fails) {
    const std::string ok = "reset lock 0\nreset band 0111\nenabled lock 1\nenabled band 1010\n";
    CHECK_THROWS(count_unknowns("", kPhases, kPorts));                        // nothing at all
    CHECK_THROWS(count_unknowns(ok, kPhases, kPorts));                        // no 'done': cut short
    CHECK_THROWS(count_unknowns("reset lock 0\nreset band 0111\ndone\n", kPhases, kPorts));  // a phase missing
    CHECK_THROWS(count_unknowns("reset lock 0\nreset band 0111\nenabled lock 1\ndone\n", kPhases, kPorts));
    CHECK_THROWS(count_unknowns(ok + "enabled band 1010\ndone\n", kPhases, kPorts));  // printed twice
    CHECK_THROWS(count_unknowns("reset lock 0\nreset band 011\nenabled lock 1\nenabled band 1010\ndone\n",
                                kPhases, kPorts));                                       // short width
    CHECK_THROWS(count_unknowns("reset lock 0\nreset band 01?1\nenabled lock 1\nenabled band 1010\ndone\n",
                                kPhases, kPorts));                                       // garbled bit
    CHECK_THROWS(count_unknowns("reset lock 0\nreset band 0111\nreset foo 1\nenabled lock 1\nenabled band 1010\ndone\n",
                                kPhases, kPorts));                                       // unknown port
    CHECK_THROWS(count_unknowns("reset lock 0 1\nreset band 0111\nenabled lock 1\nenabled band 1010\ndone\n",
                                kPhases, kPorts));                                       // extra field
}

UNIT_CASE(logic_unknowns_port_list_matches_ctrl) {
    int bits = 0;
    for (const PortWidth& p : ctrl_output_ports()) bits += p.width;
    CHECK(ctrl_output_ports().size() == 15);
    CHECK(bits == 34);
}

UNIT_CASE(logic_lock_timing_flag_later) {
    // flag rises at 1.5 us (after a false start at 0.9 us); the error is inside 20 ps from 1.0 us
    std::vector<FlagEvent> flag = {{0.9e-6, true}, {1.0e-6, false}, {1.5e-6, true}};
    Vec t, e;
    for (int k = 0; k <= 600; ++k) {
        t.push_back(0.1e-6 + k * 3.3333e-9);
        const double tk = t.back();
        e.push_back(tk < 1.0e-6 ? -60e-12 : 5e-12);  // negative: fb leads; the magnitude counts
    }
    LockTiming r = lock_timing(0.1e-6, flag, t, e, 20e-12);
    CHECK_NEAR(r.flag_s, 1.4e-6, 1e-15);
    CHECK(r.settle_s > 0.899e-6 && r.settle_s < 0.904e-6);
    CHECK_NEAR(r.lock_s, 1.4e-6, 1e-15);
}

UNIT_CASE(logic_lock_timing_settle_later) {
    // the flag comes first (0.5 us); the error leaves +-20 ps for the last time at 1.2 us
    std::vector<FlagEvent> flag = {{0.5e-6, true}};
    Vec t, e;
    for (int k = 0; k < 600; ++k) {
        t.push_back(k * 3.3333e-9);
        e.push_back(t.back() < 1.2e-6 ? 25e-12 : -3e-12);
    }
    LockTiming r = lock_timing(0.0, flag, t, e, 20e-12);
    CHECK_NEAR(r.flag_s, 0.5e-6, 1e-15);
    CHECK(r.settle_s >= 1.2e-6 && r.settle_s < 1.2e-6 + 3.34e-9);
    CHECK_NEAR(r.lock_s, r.settle_s, 1e-15);
    // a factor of 2 in the tolerance moves it: at 30 ps every sample is inside
    CHECK_NEAR(lock_timing(0.0, flag, t, e, 30e-12).lock_s, 0.5e-6, 1e-15);
}

UNIT_CASE(logic_lock_timing_bad_input_fails) {
    Vec t = {1e-9, 2e-9, 3e-9}, e = {1e-12, 1e-12, 1e-12};
    CHECK_THROWS(lock_timing(0.0, {}, t, e, 20e-12));                                  // never flagged
    CHECK_THROWS(lock_timing(0.0, {{1e-9, true}, {2e-9, false}}, t, e, 20e-12));       // flag ends low
    CHECK_THROWS(lock_timing(0.0, {{1e-9, true}}, {}, {}, 20e-12));                    // no samples
    CHECK_THROWS(lock_timing(0.0, {{1e-9, true}}, t, {1e-12, 1e-12}, 20e-12));         // unequal
    CHECK_THROWS(lock_timing(0.0, {{1e-9, true}}, t, {1e-12, 1e-12, 50e-12}, 20e-12)); // not settled
    CHECK_THROWS(lock_timing(0.0, {{2e-9, true}, {1e-9, false}}, t, e, 20e-12));       // out of order
    CHECK_THROWS(lock_timing(0.0, {{1e-9, true}}, {3e-9, 2e-9, 4e-9}, e, 20e-12));
    CHECK_THROWS(lock_timing(0.0, {{1e-9, true}}, t, {1e-12, std::nan(""), 1e-12}, 20e-12));
}
