// Unit tests of the model's parameter files (model/params.cpp): an exact round trip, and every kind
// of defect the reader must refuse (missing, unknown or repeated key; short, long or unsorted table;
// a non-finite or garbled number; a code out of range; a missing file).
#include <cmath>
#include <fstream>
#include <string>

#include "rannoch/params.hpp"
#include "test_model_standin.hpp"
#include "unit.hpp"

using namespace rannoch::model;

namespace {

// The text with the line that starts with `key =` replaced (or removed when repl is empty).
std::string edit(const std::string& text, const std::string& key, const std::string& repl) {
    const std::string head = key + " = ";
    std::size_t at = text.rfind("\n" + head);
    if (at == std::string::npos) throw unit::Failure{"no line " + key};
    ++at;
    const std::size_t end = text.find('\n', at);
    return text.substr(0, at) + (repl.empty() ? "" : repl + "\n") + text.substr(end + 1);
}

}  // namespace

UNIT_CASE(model_params_round_trip) {
    CornerParams p = standin::params();
    p.vco.f_hz[3][2] = 4.123456789012345678e9;  // a value that needs all 17 digits
    p.pump.leak_a = -1.25e-10;
    p.vco_bias = {0.0123, 2.5e-6};
    const std::string text = write_params(p);
    const CornerParams q = read_params(text, "round trip");
    CHECK(q.corner == "tt");
    CHECK(q.origin == p.origin);
    CHECK(q.vco.f_hz[3][2] == p.vco.f_hz[3][2]);
    CHECK(q.vco.vctrl == p.vco.vctrl);
    for (int b = 0; b < 16; ++b) CHECK(q.vco.f_hz[b] == p.vco.f_hz[b]);
    for (int c = 1; c < 16; ++c) CHECK(q.pump.i_up[c] == p.pump.i_up[c] && q.pump.i_dn[c] == p.pump.i_dn[c]);
    CHECK(q.pfd.phi_s == p.pfd.phi_s && q.pfd.t_up_s == p.pfd.t_up_s && q.pfd.t_dn_s == p.pfd.t_dn_s);
    CHECK(q.pump.leak_a == p.pump.leak_a);
    CHECK(q.vco_bias.rel_step == 0.0123 && q.vco_bias.tau_s == 2.5e-6);
    CHECK(q.filter.r_ohm == 12e3 && q.filter.c1_f == 15e-12 && q.filter.c2_f == 0.45e-12);
    CHECK(q.delays.div_s == 60e-12 && q.delays.refbuf_s == 20e-12);
    CHECK(q.bias.vmid_v == 0.35 && q.bias.t_preset_s == 50e-9);
    CHECK(q.lockwin.tau_s == 100e-12);
    CHECK(q.icp_code[0] == 9 && q.icp_code[3] == 9);
    CHECK(write_params(q) == text);
    // a file on disk, with a comment and blank lines added
    const std::string path = (unit::tmp() / "params-rt.txt").string();
    std::ofstream(path) << "# a comment\n\n" << text << "\n   # indented comment\n";
    const CornerParams r = read_params_file(path);
    CHECK(write_params(r) == text);
}

UNIT_CASE(model_params_origin_keeps_hash) {
    CornerParams p = standin::params();
    p.origin = "model bench, corner tt, run #3";
    const CornerParams q = read_params(write_params(p), "hash");
    CHECK(q.origin == p.origin);
}

UNIT_CASE(model_params_refused) {
    const std::string t = write_params(standin::params());
    CHECK_THROWS(read_params(edit(t, "filter.c1_f", ""), "missing"));
    CHECK_THROWS(read_params(edit(t, "lockwin.tau_s", ""), "missing"));
    CHECK_THROWS(read_params(t + "filter.c3_f = 1e-12\n", "unknown"));
    CHECK_THROWS(read_params(t + "filter.r_ohm = 12000\n", "twice"));
    CHECK_THROWS(read_params(t + "this line has no equals sign\n", "garbled"));
    CHECK_THROWS(read_params(edit(t, "vco.f_hz.7", "vco.f_hz.7 = 3e9 3.1e9"), "short table"));
    CHECK_THROWS(read_params(edit(t, "pump.i_dn.4", "pump.i_dn.4 = 1e-5 1e-5 1e-5 1e-5 1e-5 1e-5 1e-5 1e-5"), "long table"));
    CHECK_THROWS(read_params(edit(t, "vco.vctrl", "vco.vctrl = 0.1"), "one-point grid"));
    CHECK_THROWS(read_params(edit(t, "pump.vctrl", "pump.vctrl = 0.1 0.3 0.2 0.4 0.5 0.6 0.7"), "unsorted"));
    CHECK_THROWS(read_params(edit(t, "pump.vctrl", "pump.vctrl = 0.1 0.2 0.2 0.4 0.5 0.6 0.7"), "repeated point"));
    CHECK_THROWS(read_params(edit(t, "filter.r_ohm", "filter.r_ohm = nan"), "nan"));
    CHECK_THROWS(read_params(edit(t, "filter.r_ohm", "filter.r_ohm = inf"), "inf"));
    CHECK_THROWS(read_params(edit(t, "filter.r_ohm", "filter.r_ohm = 1e999"), "overflow"));
    CHECK_THROWS(read_params(edit(t, "filter.r_ohm", "filter.r_ohm = 12k"), "suffix"));
    CHECK_THROWS(read_params(edit(t, "filter.r_ohm", "filter.r_ohm = 1.2.3"), "garbled number"));
    CHECK_THROWS(read_params(edit(t, "filter.r_ohm", "filter.r_ohm = 12000 13000"), "two numbers"));
    CHECK_THROWS(read_params(edit(t, "filter.r_ohm", "filter.r_ohm ="), "empty"));
    CHECK_THROWS(read_params(edit(t, "filter.c2_f", "filter.c2_f = -1e-12"), "negative capacitor"));
    CHECK_THROWS(read_params(edit(t, "icp_code", "icp_code = 9 9 9"), "three codes"));
    CHECK_THROWS(read_params(edit(t, "icp_code", "icp_code = 9 9 16 9"), "code 16"));
    CHECK_THROWS(read_params(edit(t, "icp_code", "icp_code = 9 9 8.5 9"), "code 8.5"));
    CHECK_THROWS(read_params(edit(t, "bias.vlo_v", "bias.vlo_v = 0.5"), "vlo above vmid"));
    CHECK_THROWS(read_params(edit(t, "pfd.t_dn_s", "pfd.t_dn_s = 0 1e-12 2e-12"), "short pfd table"));
    CHECK_THROWS(read_params_file((unit::tmp() / "no-such-file.txt").string()));
    // the PFD grid must lie inside (-T, T) and span both signs
    CHECK_THROWS(read_params(edit(t, "f_ref_hz", "f_ref_hz = 600e6"), "grid beyond T"));
}
