// rannoch/meas.hpp: the measurement library of rannoch-clock (build/lib/libmeas.a).
//   raw.hpp   ngspice raw-file reader
//   wave.hpp  edges, period, duty, phase error, worst value, means, power, spur
#pragma once

#include "rannoch/raw.hpp"
#include "rannoch/wave.hpp"
