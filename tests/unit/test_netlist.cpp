// Unit tests of the netlist reader, the junction rule and the mismatch generator
// (meas/netlist.cpp, meas/mismatch.cpp): known answers that catch a factor of 2 and a swapped
// source and drain, inputs that must fail, and the project's own netlists held to the rule.
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "rannoch/mismatch.hpp"
#include "rannoch/netlist.hpp"
#include "unit.hpp"

namespace fs = std::filesystem;
using namespace rannoch::meas;

namespace {

Netlist parse(const std::string& text) {
    Netlist n;
    parse_netlist_text(n, text, "t.sp", false);
    return n;
}

const char* kStack =
    "* a NAND2 pull-down stack and a contacted inverter\n"
    ".subckt nd a b y vdd vss\n"
    "N1 y a x vss nmos_rvt l=20n nfin=2   $ top of the stack\n"
    "N2 x b vss vss nmos_rvt l=20n nfin=2\n"
    "Cx x vss 0.15f\n"
    "N3 y a vdd vdd pmos_rvt l=20n nfin=4\n"
    ".ends nd\n";

UNIT_CASE(junction_rule_known_values) {
    Netlist n = parse(kStack);
    auto rule = junction_rule(n);
    // N1: drain y contacted (2 fins: 2*27n*27n, 2*27n + 54n), source x shared (half area, 27n)
    const Junctions j1 = rule.at("t.sp:3");
    CHECK_NEAR(j1.adej, 1.458e-15, 1e-19);
    CHECK_NEAR(j1.pdej, 108e-9, 1e-12);
    CHECK_NEAR(j1.asej, 0.729e-15, 1e-19);
    CHECK_NEAR(j1.psej, 27e-9, 1e-12);
    // N2: drain x shared, source vss contacted (swapped against N1: catches a swapped s/d)
    const Junctions j2 = rule.at("t.sp:4");
    CHECK_NEAR(j2.adej, 0.729e-15, 1e-19);
    CHECK_NEAR(j2.asej, 1.458e-15, 1e-19);
    // N3: 4 fins, both contacted: twice N1's drain area
    const Junctions j3 = rule.at("t.sp:6");
    CHECK_NEAR(j3.asej, 2 * 1.458e-15, 1e-19);
    CHECK_NEAR(j3.psej, 4 * 27e-9 + 54e-9, 1e-12);
}

UNIT_CASE(junction_rule_gate_or_port_contacts) {
    // x also drives a gate: no longer a shared diffusion
    Netlist n = parse(".subckt g a y vdd vss\nN1 y a x vss nmos_rvt nfin=2\nN2 x a vss vss nmos_rvt nfin=2\n"
                      "N3 z x vss vss nmos_rvt nfin=1\n.ends\n");
    auto rule = junction_rule(n);
    CHECK_NEAR(rule.at("t.sp:2").asej, 1.458e-15, 1e-19);
    // x is a port
    Netlist p = parse(".subckt g a x y vss\nN1 y a x vss nmos_rvt nfin=2\nN2 x a vss vss nmos_rvt nfin=2\n.ends\n");
    CHECK_NEAR(junction_rule(p).at("t.sp:2").asej, 1.458e-15, 1e-19);
}

UNIT_CASE(junction_apply_and_check) {
    const std::string fixed = apply_junction_rule(kStack, "t.sp");
    CHECK(check_junction_rule(fixed, "t.sp").empty());
    CHECK(fixed.find("$ top of the stack") != std::string::npos);  // comment kept
    CHECK(check_junction_rule(kStack, "t.sp").size() == 3);
    // a wrong value is found, a missing one too
    std::string bad = fixed;
    bad.replace(bad.find("asej=7.29e-16"), 13, "asej=1.458e-15");
    CHECK(check_junction_rule(bad, "t.sp").size() == 1);
    // applying twice changes nothing
    CHECK(apply_junction_rule(fixed, "t.sp") == fixed);
    // a transistor continued on a + line can't be rewritten
    CHECK_THROWS(apply_junction_rule(".subckt c a y vdd vss\nN1 y a vss vss nmos_rvt\n+ nfin=2\n.ends\n", "t.sp"));
    // garbled: a transistor with too few nodes
    CHECK_THROWS(apply_junction_rule(".subckt c a y vdd vss\nN1 y a vss nmos_rvt nfin=2\n.ends\n", "t.sp"));
}

UNIT_CASE(junction_rule_project_netlists) {
    // the project's own netlists follow the rule (run from the project's root)
    int files = 0;
    for (const char* dir : {"spice", "benches"}) {
        if (!fs::is_directory(dir)) throw unit::Failure{std::string("no folder ") + dir + " here: run from the project's root"};
        for (const auto& e : fs::directory_iterator(dir)) {
            if (e.path().extension() != ".sp") continue;
            std::ifstream in(e.path());
            std::stringstream ss;
            ss << in.rdbuf();
            for (const std::string& line : check_junction_rule(ss.str(), e.path().string())) throw unit::Failure{line};
            ++files;
        }
    }
    CHECK(files >= 10);
}

UNIT_CASE(eval_values) {
    CHECK_NEAR(eval_value("20n", {}), 20e-9, 1e-20);
    CHECK_NEAR(eval_value("{2*k+1}", {{"k", 3}}), 7, 1e-12);
    CHECK_NEAR(eval_value("{(a-b)/2}", {{"a", 5}}, {{"b", 1}}), 2, 1e-12);
    CHECK_NEAR(eval_value("1meg", {}), 1e6, 1e-6);
    CHECK_NEAR(eval_value("2.5e-3", {}), 2.5e-3, 1e-15);
    CHECK_THROWS(eval_value("{k}", {}));
    CHECK_THROWS(eval_value("{sqrt(4)}", {}));
    CHECK_THROWS(eval_value("{2*}", {}));
    CHECK_THROWS(eval_value("abc", {}));
}

const char* kNested =
    ".subckt inv a y vdd vss k=2\n"
    "N1 y a vdd vdd pmos_rvt l=20n nfin=2 m={k}\n"
    "N2 y a vss vss nmos_rvt l=20n nfin=3 m={2*k}\n"
    ".ends\n"
    ".subckt two a y vdd vss kk=1\n"
    "X1 a m vdd vss inv k={kk}\n"
    "X2 m y vdd vss inv\n"
    ".ends\n"
    "Xt a y vdd 0 two kk=5\n"
    "N9 y a 0 0 nmos_rvt nfin=4\n";

UNIT_CASE(flatten_names_and_multipliers) {
    // names and m as ngspice gives them (checked with ngspice's `show` on this netlist)
    std::vector<FlatDevice> d = flatten_transistors(parse(kNested));
    CHECK(d.size() == 5);
    CHECK(d[0].path == "n.xt.x1.n1");
    CHECK_NEAR(d[0].m, 5, 0);
    CHECK(d[1].path == "n.xt.x1.n2");
    CHECK_NEAR(d[1].m, 10, 0);
    CHECK_NEAR(d[1].nfin, 3, 0);
    CHECK(d[2].path == "n.xt.x2.n1");
    CHECK_NEAR(d[2].m, 2, 0);
    CHECK(d[4].path == "n9");
    CHECK_NEAR(d[4].nfin, 4, 0);
}

UNIT_CASE(flatten_skips_osdi_devices_that_are_not_transistors) {
    // a bench's OSDI device (benches/step_window.va: one node and its model) is no transistor: no
    // offset, no junction; a transistor line short of a node still fails
    Netlist n = parse("Nsw 0 stepwin\nN1 y a 0 0 nmos_lvt nfin=2\nNw2 a b stepwin2 period=1n\nN2 y a vdd vdd pmos_lvt nfin=3\n");
    std::vector<FlatDevice> d = flatten_transistors(n);
    CHECK(d.size() == 2);
    CHECK(d[0].path == "n1");
    CHECK(d[1].path == "n2");
    CHECK_NEAR(d[1].nfin, 3, 0);
    CHECK(junction_rule(n).size() == 2);
    CHECK(n.top[0].nodes.size() == 1);
    CHECK(n.top[0].model == "stepwin");
    CHECK_THROWS(parse("N1 y a 0 nmos_lvt nfin=2\n"));
    CHECK_THROWS(parse("N1 y a 0 0 0 pmos_lvt nfin=2\n"));
}

UNIT_CASE(flatten_bad_inputs) {
    CHECK_THROWS(flatten_transistors(parse("X1 a b nosuch\n")));
    CHECK_THROWS(flatten_transistors(parse(".subckt s a b\nN1 a b a a nmos_rvt\n.ends\nX1 a s\n")));      // port count
    CHECK_THROWS(flatten_transistors(parse(".subckt s a b\nN1 a b a a nmos_rvt\n.ends\nX1 a b s m=2\n"))); // m on X
    CHECK_THROWS(parse(".subckt s a b\nN1 a b a a nmos_rvt\n.ends\n.subckt s a b\n.ends\n"));               // twice
    CHECK_THROWS(parse(".subckt s a b\nN1 a b a a nmos_rvt\n"));                                           // no .ends
}

UNIT_CASE(mismatch_sigma_per_instance) {
    std::vector<FlatDevice> d = {{"n.x1.n1", 2, 1, 2}, {"n.x2.n1", 2, 1, 2}, {"n3", 4, 1, 1}, {"n4", 1, 1, 1}};
    std::vector<Offset> o = draw_offsets(d, 7);
    CHECK_NEAR(o[0].sigma, 0.010, 1e-12);   // 20 mV / sqrt(4)
    CHECK_NEAR(o[2].sigma, 0.010, 1e-12);
    CHECK_NEAR(o[3].sigma, 0.020, 1e-12);   // one fin: 20 mV, not 10 (a factor of 2)
    CHECK(o[0].delvt != o[1].delvt);        // two instances of one subcircuit draw apart
    CHECK(draw_offsets(d, 7)[1].delvt == o[1].delvt);  // the same seed repeats
    CHECK(draw_offsets(d, 8)[1].delvt != o[1].delvt);  // another seed moves it
    for (const Offset& z : draw_offsets(d, 0)) CHECK(z.delvt == 0.0);  // seed 0: none
    // the draw of one device does not depend on the others
    std::vector<FlatDevice> one = {d[1]};
    CHECK(draw_offsets(one, 7)[0].delvt == o[1].delvt);
    CHECK_THROWS(draw_offsets({{"n5", 0, 1, 1}}, 3));
}

UNIT_CASE(mismatch_statistics) {
    // 20000 one-fin and 20000 four-fin devices: sample sigma within 3 % of 20 mV and 10 mV, mean ~ 0
    for (double fins : {1.0, 4.0}) {
        std::vector<FlatDevice> d;
        for (int k = 0; k < 20000; ++k) d.push_back({"n.x" + std::to_string(k) + ".n1", fins, 1, 1});
        double s = 0, s2 = 0;
        for (const Offset& o : draw_offsets(d, 12345)) s += o.delvt, s2 += o.delvt * o.delvt;
        const double mean = s / d.size(), sd = std::sqrt(s2 / d.size() - mean * mean);
        const double want = 0.020 / std::sqrt(fins);
        CHECK_NEAR(sd, want, 0.03 * want);
        CHECK_NEAR(mean, 0, 4 * want / std::sqrt(20000.0));
    }
}

UNIT_CASE(mismatch_alter_lines) {
    std::vector<Offset> o = {{"n.x1.n2", 0.01, -0.0123}, {"n9", 0.02, 0.5e-3}};
    CHECK(alter_lines(o) == "alter @n.x1.n2[delvtrand]=-0.0123\nalter @n9[delvtrand]=0.0005\n");
}

}  // namespace
