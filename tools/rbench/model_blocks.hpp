// model_blocks: the loop model's parameters measured at the bench's corner (rannoch/params.hpp),
// each part by the function of its block's bench, in this run (benches share no results):
//
//   vco, vco_bias  the oscillator's table and its filtered bias after byp falls   tools/rbench/vco_table.*
//   pump           I_up, I_dn per code over the window; leakage                 tools/rbench/pump_table.*
//   pfd, lockwin   the PFD's transfer; lockwin's threshold                       tools/rbench/pfd_transfer.*
//   delays, bias   the dividers' and refbuf's delays; the bias start-up, vmid,   tools/rbench/blocks_meas.*
//                  vwin's thresholds, the preset's settling
//   filter         R, C1, C2 from spice/lpf.sp's values (its instance in spice/pll.sp) at the corner's
//                  rfac and cfac (rannoch/param_sources.hpp)
//   icp_code       the pump code of each ratio: the logic's register reset values, read through its
//                  register port (rannoch/param_sources.hpp)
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

}  // namespace rannoch::bench
