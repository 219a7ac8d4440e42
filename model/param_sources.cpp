// Corner parameters from the design's own files (rannoch/param_sources.hpp).
#include "rannoch/param_sources.hpp"

#include <cctype>
#include <map>

#include "rannoch/netlist.hpp"

namespace rannoch::model {

using meas::Error;

Filter filter_from_netlist(const std::string& lpf_sp, const std::string& pll_sp, double rfac, double cfac, double cwl,
                           double cwx) {
    const meas::Netlist net = meas::parse_netlist_files({lpf_sp, pll_sp}, false);
    auto it = net.subckts.find("lpf");
    if (it == net.subckts.end()) throw Error("filter: no subcircuit lpf in " + lpf_sp);
    const meas::Subckt& lpf = it->second;
    const std::map<std::string, double> globals{{"rfac", rfac}, {"cfac", cfac}, {"cwl", cwl}, {"cwx", cwx}};
    // the lpf instance in pll.sp: its parameters override the defaults
    std::map<std::string, double> scope;
    for (const auto& [k, v] : lpf.defaults) scope[k] = meas::eval_value(v, scope, globals);
    auto pll = net.subckts.find("pll");
    if (pll == net.subckts.end()) throw Error("filter: no subcircuit pll in " + pll_sp);
    int instances = 0;
    for (const meas::Element& e : pll->second.elements)
        if (e.model == "lpf") {
            ++instances;
            for (const auto& [k, v] : e.params) scope[k] = meas::eval_value(v, {}, globals);
        }
    if (instances != 1) throw Error("filter: pll.sp holds " + std::to_string(instances) + " lpf instances (one expected)");
    if (lpf.ports.empty() || lpf.ports[0] != "vctrl") throw Error("filter: lpf's first port is not vctrl");
    const std::string vctrl = "vctrl", gnd = "vss";
    const meas::Element* res = nullptr;
    for (const meas::Element& e : lpf.elements) {
        const char k = static_cast<char>(std::tolower(static_cast<unsigned char>(e.name[0])));
        if (k != 'r') continue;
        if (res) throw Error("filter: lpf holds more than one resistor");
        res = &e;
    }
    if (!res || res->nodes.size() != 2) throw Error("filter: lpf holds no resistor");
    std::string n1;
    if (res->nodes[0] == vctrl) n1 = res->nodes[1];
    else if (res->nodes[1] == vctrl) n1 = res->nodes[0];
    else throw Error("filter: lpf's resistor does not touch vctrl");
    Filter f;
    f.r_ohm = meas::eval_value(res->model, scope, globals);
    for (const meas::Element& e : lpf.elements) {
        const char k = static_cast<char>(std::tolower(static_cast<unsigned char>(e.name[0])));
        if (k != 'c' || e.nodes.size() != 2) continue;
        std::string a = e.nodes[0], b = e.nodes[1];
        if (a == gnd) std::swap(a, b);
        if (b != gnd) throw Error("filter: capacitor " + e.name + " is not to vss");
        const double c = meas::eval_value(e.model, scope, globals);
        if (a == vctrl) f.c2_f += c;
        else if (a == n1) f.c1_f += c;
    }
    if (!(f.r_ohm > 0 && f.c1_f > 0 && f.c2_f > 0)) throw Error("filter: R, C1 or C2 is not positive");
    return f;
}

std::array<int, 4> icp_codes_from_logic(Controller& ctrl) {
    CtrlInputs in;
    ctrl.reset(true);
    ctrl.set_inputs(in);
    for (int k = 0; k < 2; ++k) {
        ctrl.ref_edge(true);
        ctrl.ref_edge(false);
    }
    ctrl.reset(false);
    for (int k = 0; k < 4; ++k) {  // the reset's release on the logic's clock
        ctrl.ref_edge(true);
        ctrl.ref_edge(false);
    }
    std::array<int, 4> codes{};
    for (int r = 0; r < 4; ++r) {
        in.addr = static_cast<std::uint8_t>(1 + r);
        ctrl.set_inputs(in);
        ctrl.ref_edge(true);
        ctrl.ref_edge(false);
        ctrl.ref_edge(true);
        ctrl.ref_edge(false);
        codes[r] = ctrl.outputs().rdata & 0xF;
        if (codes[r] < 1 || codes[r] > 15)
            throw Error("pump codes: the logic's ICP register for N = " + std::to_string(2 * (5 + r)) + " reads " +
                        std::to_string(codes[r]) + " (1..15 expected)");
    }
    return codes;
}

}  // namespace rannoch::model
