// model_blocks: the loop model's parameters measured at the bench's corner (rannoch/params.hpp),
// each part by the function of its block's bench, in this run (benches share no results):
//
//   vco, vco_bias  the oscillator's table and its filtered bias after byp falls   tools/rbench/vco_table.*
//   pump           I_up, I_dn per code over the window; leakage                 tools/rbench/pump_table.*
//   pfd, lockwin   the PFD's transfer; lockwin's threshold                       tools/rbench/pfd_transfer.*
//   delays, bias   the dividers' and refbuf's delays; the bias start-up, vmid,   tools/rbench/blocks_meas.*
//                  vwin's thresholds, the preset's settling
//   filter         R, C1, C2 from spice/lpf.sp's values (its instance in spice/pll.sp) at the corner's
//                  rfac and cfac, read from the netlist here
//   icp_code       the pump code of each ratio: the logic's register reset values, read through its
//                  register port (docs/logic.md: ICP10..ICP16 at addresses 1..4)
//
// A part whose function is not built yet makes measure_params throw, naming it: the model's figures
// are never made from parameters that were not measured in the run.
#pragma once

#include <array>
#include <string>

#include "driver.hpp"
#include "rannoch/controller.hpp"
#include "rannoch/params.hpp"

namespace rannoch::bench {

// Every part, measured at the context's corner.
model::CornerParams measure_params(const Context& cx);

// The filter's R, C1 and C2 at the corner: the lpf subcircuit's resistor, the capacitance on its
// vctrl port (C2) and on the resistor's other node (C1), each element's value evaluated with the
// subcircuit's defaults overridden by pll.sp's instance parameters and the globals rfac, cfac,
// cwl, cwx. Throws when the network is not one resistor with capacitors to vss at both ends.
model::Filter filter_from_netlist(const std::string& lpf_sp, const std::string& pll_sp, double rfac, double cfac,
                                  double cwl, double cwx);

// The pump code of each ratio (N = 10, 12, 14, 16) as a controller holds it after reset: the
// registers ICP10..ICP16 (addresses 1..4) read through the register port (rdata shows the
// register addressed at the previous rising edge). Throws on a code outside 1..15.
std::array<int, 4> icp_codes_from_logic(model::Controller& ctrl);

}  // namespace rannoch::bench
