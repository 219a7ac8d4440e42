// rannoch/param_sources.hpp: two parts of the corner parameters that come from the design's own
// files rather than from a simulation: the loop filter's values from its netlist, and the pump code
// of each ratio from the logic's registers.
#pragma once

#include <array>
#include <string>

#include "rannoch/controller.hpp"
#include "rannoch/params.hpp"

namespace rannoch::model {

// The filter's R, C1 and C2 at a corner: the lpf subcircuit's one resistor, the capacitance to vss
// on its first port vctrl (C2) and on the resistor's other node (C1), each element's value
// evaluated with the subcircuit's defaults, overridden by the parameters of its one instance in the
// pll subcircuit, and the globals rfac, cfac, cwl, cwx. Throws rannoch::meas::Error when the
// network is not one resistor with capacitors to vss at its ends, or the files lack lpf or pll.
Filter filter_from_netlist(const std::string& lpf_sp, const std::string& pll_sp, double rfac, double cfac, double cwl,
                           double cwx);

// The pump code of each ratio (N = 10, 12, 14, 16) as the logic holds it after reset: the
// registers ICP10..ICP16 at addresses 1..4 (docs/logic.md), read through the register port, whose
// rdata shows the register addressed at the previous rising edge. The controller is reset first.
// Throws on a code outside 1..15.
std::array<int, 4> icp_codes_from_logic(Controller& ctrl);

}  // namespace rannoch::model
