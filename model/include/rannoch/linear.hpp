// rannoch/linear.hpp: the loop's linear part at one corner and ratio.
//
// Open loop, phase at fb against phase at ref (both at the reference rate), with the reference
// sampling delay e^(-sT/2) (T the reference period):
//
//   G(s) = Kpd Z(s) Kvco / (N s) e^(-sT/2)
//   Kpd  = Icp / (2 pi)                      A/rad (a full period of phase error gives Icp for T)
//   Kvco = 2 pi K_hz                         rad/s/V, K_hz = df/dvctrl of the oscillator (Hz/V)
//   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))   R in series with C1, C2 across
//
// so G(s) = Icp K_hz Z(s) e^(-sT/2) / (N s). The closed loop from the reference's phase to the
// output's is N G / (1 + G); its -3 dB bandwidth is that of H = G / (1 + G) (DC gain 1). The phase
// margin is 180 deg + arg G at |G| = 1, the delay included.
//
// The operating point of ratio r (N = 10, 12, 14, 16): the target N f_ref; the band whose control
// voltage for the target lies inside vwin's window [vlo, vhi] and nearest vmid (the band the
// logic's search aims at: the nearest centre); K_hz the table's slope there (the piece that holds
// it); Icp the mean of I_up and I_dn of the ratio's pump code (icp_code) at that voltage.
#pragma once

#include <complex>

#include "rannoch/params.hpp"

namespace rannoch::model {

struct OperatingPoint {
    int ratio = 0, n = 0, band = 0, icp_code = 0;
    double f_target_hz = 0;
    double vctrl_v = 0;
    double kvco_hz_per_v = 0;
    double icp_a = 0;
    bool in_window = false;  // vctrl inside [vlo, vhi]; else the nearest band inside the table's grid
};

// Throws rannoch::meas::Error when no band reaches the target inside the table's grid.
OperatingPoint operating_point(const CornerParams& p, int ratio);

// G and H = G / (1 + G) at f (Hz), with the loop gain scaled by k (1: as measured).
std::complex<double> open_loop(const CornerParams& p, const OperatingPoint& op, double f_hz, double k = 1);
std::complex<double> closed_loop(const CornerParams& p, const OperatingPoint& op, double f_hz, double k = 1);

struct LinearFigures {
    OperatingPoint op;
    double fc_hz = 0;    // unity-gain crossover of G
    double pm_deg = 0;   // phase margin, delay included
    double bw_hz = 0;    // closed-loop -3 dB bandwidth
    double zero_hz = 0;  // 1 / (2 pi R C1)
    double pole_hz = 0;  // (C1 + C2) / (2 pi R C1 C2)
};
LinearFigures linear_figures(const CornerParams& p, const OperatingPoint& op, double k = 1);

// The loop gain's room against a window of bandwidth and margin (review R6): the factors k by which
// the loop gain (Icp K_hz / N) may be scaled before the bandwidth leaves [bw_lo, bw_hi] or the
// margin falls below pm_min. k_bw_lo and k_bw_hi are where the bandwidth reaches bw_lo and bw_hi
// (it grows with k); k_pm_lo and k_pm_hi where the margin falls to pm_min below and above the gain
// of its peak (0 and infinity when it does not within [1/64, 64]); lo_x = max(k_bw_lo, k_pm_lo),
// hi_x = min(k_bw_hi, k_pm_hi). The measured loop sits inside the window when lo_x <= 1 <= hi_x.
struct Window {
    double bw_lo_hz = 0, bw_hi_hz = 0, pm_min_deg = 0;
};
struct GainWindow {
    double k_bw_lo = 0, k_bw_hi = 0, k_pm_lo = 0, k_pm_hi = 0;
    double lo_x = 0, hi_x = 0;
};
GainWindow gain_window(const CornerParams& p, const OperatingPoint& op, const Window& w);

}  // namespace rannoch::model
