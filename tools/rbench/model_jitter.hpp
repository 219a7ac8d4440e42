// model_jitter: the model bench's jitter stage, the random-jitter estimate at N = 16 (row
// random_jitter; rannoch/jitter.hpp), after the block parameters are measured. An estimate from
// .noise and the oscillator's impulse sensitivity function: ngspice's devices are silent in
// transient, and no noiseless run's jitter is taken for random jitter.
//
// At the operating point of ratio 3 (rannoch/linear.hpp: band, vctrl, K_hz, Icp of the measured
// parameters) it runs side by side (run_parallel, at most Context::jobs() ngspice runs; inside the
// pool RANNOCH_JOBS is 1, as in the block parts, so a part's own pool runs one run at a time):
//   the oscillator's sources     measure_vco_noise (vco_noise.hpp): vco_ring, vco_bias_header,
//                                vco_vi_mirror (Entry::Vco)
//   the loop's own sources       loop_noise.hpp: pump, refbuf, dividers (Entry::Reference),
//                                filter_r (Entry::Vco)
// then integrates each source's output density over 10 kHz to 150 MHz and prints, in this order:
//   rj_<source>_ps       each source's rms jitter at 4.8 GHz
//   rj_ps                the total (root sum of squares): the row's figure
//   rj_pn_1mhz_dbc_hz    L(f) of the total at 1 MHz
//   rj_pump_on_ps, rj_pump_noise_pa_rthz (at 1 MHz, sources on), rj_pump_net_na, rj_filter_check
//   (the filter's .noise at 100 kHz over 4kTR through the filter, about 1), rj_refbuf_edge_fs and
//   rj_dividers_edge_fs (the stages' rms timing noise a single edge, all offsets)
//   rj_loop_ngspice_s    the loop's own parts' ngspice time (one thread each: their core-seconds)
//   rj_vco_wall_s        measure_vco_noise's own time
//   rj_wall_s, rj_core_s the stage's elapsed time and core-seconds (this process and its runs)
// and writes $SIGNOFF_DIR/phase_noise-CORNER.txt: a line an offset (the integration grid, 200 a
// decade), the output's S_phi (rad^2/Hz, one-sided) from each source and the total
// (docs/plots/phase-noise.gp plots L(f) from it).
//
// The oscillator's part is measure_vco_noise (vco_noise.hpp), run beside the loop's own parts.
#pragma once

#include "driver.hpp"
#include "rannoch/params.hpp"

namespace rannoch::bench {

void run_jitter(const Context& cx, const model::CornerParams& p);

}  // namespace rannoch::bench
