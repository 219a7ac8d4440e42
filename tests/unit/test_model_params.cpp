// Unit tests of the model's parameter files (model/params.cpp): an exact round trip, and every kind
// of defect the reader must refuse (missing, unknown or repeated key; short, long or unsorted table;
// a non-finite or garbled number; a code out of range; a missing file).
#include <array>
#include <cmath>
#include <fstream>
#include <string>

#include "rannoch/param_sources.hpp"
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

namespace {
void write(const std::string& path, const std::string& text) { std::ofstream(path) << text; }

// A register file behind the controller interface: ICP10..ICP16 at 1..4, rdata registered.
class Regs : public rannoch::model::Controller {
public:
    std::array<int, 4> icp{};
    void reset(bool) override {}
    void set_inputs(const CtrlInputs& in) override { in_ = in; }
    void ref_edge(bool rising) override {
        if (!rising) return;
        out_.rdata = static_cast<std::uint8_t>(in_.addr >= 1 && in_.addr <= 4 ? icp[in_.addr - 1] : 0);
    }
    void fb_edge(bool) override {}
    CtrlOutputs outputs() const override { return out_; }

private:
    CtrlInputs in_;
    CtrlOutputs out_;
};
}  // namespace

UNIT_CASE(model_filter_from_netlist) {
    // R = 20k from the instance (the default 10k overridden) x rfac 1.15; C1 = 15p x cfac 1.1 plus a
    // wire of cwl x cfac on its node; C2 = 0.5p x 1.1 plus 2 x cwl x 1.1 on vctrl
    const std::string lpf = (unit::tmp() / "lpf.sp").string(), pll = (unit::tmp() / "pll.sp").string();
    write(lpf, "* lpf\n.subckt lpf vctrl vmid preset vdd vss r=10k c1=15p c2=0.5p\nR1 vctrl nc1 {r*rfac}\n"
               "C1 nc1 vss {c1*cfac}\nC2 vctrl vss {c2*cfac}\nCw1 nc1 vss {cwl*cfac}\nCw2 vss vctrl {2*cwl*cfac}\n"
               "Cw3 presetb vss {cwl*cfac}\n.ends lpf\n");
    write(pll, "* pll\n.subckt pll vctrl vmid preset vdd vss\nXlpf vctrl vmid preset vdd vss lpf r=20k\n"
               "Cx vctrl vss {cwx*cfac}\n.ends pll\n");
    const Filter f = filter_from_netlist(lpf, pll, 1.15, 1.1, 0.15e-15, 1e-15);
    CHECK_NEAR(f.r_ohm, 23e3, 1e-9);
    CHECK_NEAR(f.c1_f, (15e-12 + 0.15e-15) * 1.1, 1e-24);
    CHECK_NEAR(f.c2_f, (0.5e-12 + 0.3e-15) * 1.1, 1e-24);
    // two resistors, a capacitor not to vss, no pll instance, a missing file: refused
    write(lpf, "* lpf\n.subckt lpf vctrl vmid preset vdd vss\nR1 vctrl nc1 10k\nR2 nc1 nc2 1k\nC1 nc2 vss 15p\n"
               "C2 vctrl vss 1p\n.ends lpf\n");
    CHECK_THROWS(filter_from_netlist(lpf, pll, 1, 1, 0, 0));
    write(lpf, "* lpf\n.subckt lpf vctrl vmid preset vdd vss\nR1 vctrl nc1 10k\nC1 nc1 vmid 15p\nC2 vctrl vss 1p\n.ends lpf\n");
    CHECK_THROWS(filter_from_netlist(lpf, pll, 1, 1, 0, 0));
    write(lpf, "* lpf\n.subckt lpf vctrl vmid preset vdd vss\nR1 vctrl nc1 10k\nC1 nc1 vss 15p\nC2 vctrl vss 1p\n.ends lpf\n");
    CHECK_NEAR(filter_from_netlist(lpf, pll, 1, 1, 0, 0).c1_f, 15e-12, 1e-24);
    write(pll, "* pll\n.subckt pll a b\nR9 a b 1k\n.ends pll\n");
    CHECK_THROWS(filter_from_netlist(lpf, pll, 1, 1, 0, 0));
    CHECK_THROWS(filter_from_netlist((unit::tmp() / "none.sp").string(), pll, 1, 1, 0, 0));
}

UNIT_CASE(model_icp_codes_from_logic) {
    Regs r;
    r.icp = {5, 7, 9, 15};
    const std::array<int, 4> c = icp_codes_from_logic(r);
    CHECK(c[0] == 5 && c[1] == 7 && c[2] == 9 && c[3] == 15);
    r.icp = {5, 0, 9, 15};
    CHECK_THROWS(icp_codes_from_logic(r));
}

// The pump's unmeasured codes from its legs: a known sum (unequal legs, so a swapped leg or a
// missing one shows), the measured codes kept, the list round-tripped, and bad lists refused.
UNIT_CASE(model_params_pump_codes_from_legs) {
    PumpTable t;
    t.vctrl = {0.2, 0.5};
    const double up[16] = {0, 2.6e-6, 5.1e-6, 0, 9.8e-6, 0, 15.9e-6, 0, 19.4e-6};
    for (int c = 0; c < 16; ++c) {
        t.i_up[c] = {c <= 8 ? up[c] : 0.0, c <= 8 ? 0.9 * up[c] : 0.0};
        t.i_dn[c] = {c <= 8 ? 1.01 * up[c] : 0.0, c <= 8 ? 0.95 * up[c] : 0.0};
    }
    t.measured_codes = {1, 2, 4, 6, 8};
    PumpTable u = t;
    pump_codes_from_legs(u);
    CHECK(u.i_up[6][0] == 15.9e-6);                                     // measured: kept, not 2 + 4
    CHECK(std::fabs(u.i_up[3][0] - 7.7e-6) < 1e-15);                    // 1 + 2
    CHECK(std::fabs(u.i_up[12][1] - 0.9 * (9.8e-6 + 19.4e-6)) < 1e-15); // 4 + 8, second point
    CHECK(std::fabs(u.i_dn[15][0] - 1.01 * 36.9e-6) < 1e-15);           // every leg
    CHECK(std::fabs(u.i_up[9][0] - 22.0e-6) < 1e-15);                   // 1 + 8, not 2 + 8
    // the list round-trips through a file; a file without it reads as every code measured
    CornerParams p = standin::params();
    p.pump = u;
    const CornerParams q = read_params(write_params(p), "measured codes");
    CHECK(q.pump.measured_codes == u.measured_codes);
    CHECK(read_params(write_params(standin::params()), "no list").pump.measured_codes.empty());
    // refused: a missing leg, a code out of range, an unsorted list
    PumpTable bad = t;
    bad.measured_codes = {1, 2, 6, 8};
    CHECK_THROWS(pump_codes_from_legs(bad));
    bad.measured_codes = {1, 2, 4, 8, 16};
    CHECK_THROWS(pump_codes_from_legs(bad));
    bad.measured_codes = {2, 1, 4, 8};
    CHECK_THROWS(pump_codes_from_legs(bad));
    const std::string text = write_params(p);
    CHECK_THROWS(read_params(edit(text, "pump.measured_codes", "pump.measured_codes = 1 2 6 8"), "no leg 4"));
    CHECK_THROWS(read_params(edit(text, "pump.measured_codes", "pump.measured_codes = 1 2 4 8 x"), "garbled"));
    CHECK_THROWS(read_params(edit(text, "pump.measured_codes", "pump.measured_codes = 1 2 4 6.5 8"), "code 6.5"));
}
