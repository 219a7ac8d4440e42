// rannoch/jitter.hpp: the random-jitter estimate of the locked loop at one operating point, from
// the noise sources' phase-noise densities (rannoch/phase_noise.hpp). It is an estimate: ngspice's
// devices are silent in transient, so every source comes from .noise and simulated sensitivities,
// never from a noiseless run's jitter.
//
// Noise transfer to the output's phase (G(s) of rannoch/linear.hpp, the sampling delay e^(-sT/2)
// included, s = j 2 pi f):
//   Entry::Vco        S_out(f) = |1 / (1 + G(j2pif))|^2      S_phi(f)    (high-passed)
//   Entry::Reference  S_out(f) = |N G / (1 + G)|^2           S_phi(f)    (low-passed, gain N in band)
// Each source's table is read by linear interpolation of log S_phi against log f (a power law
// between its points); an offset outside the table is an error, never an extrapolation.
//
// Integral: over [f_lo, f_hi] (10 kHz to 150 MHz for the row) on a grid of points_per_decade
// log-spaced points a decade (both ends on the grid), with S_out taken as a power law between
// adjacent points: over [f_a, f_b], with r = f_b / f_a and k = ln(S_b / S_a) / ln r,
//   int S df = S_a f_a (r^(k+1) - 1) / (k + 1)       (S_a f_a ln r when k = -1)
// which is exact for S = A f^k. The output phase's variance is that integral (one-sided densities);
// the rms jitter at the output frequency f_out = N f_ref:
//   sigma_t = sqrt(int S_out df) / (2 pi f_out)
// by source, and the total as the root sum of squares (the sources are independent). The
// single-sideband density L(f) = S_phi / 2 (dBc/Hz = 10 log10(S_phi / 2)).
//
// The conversions that make a source's S_phi from what a block's .noise gives (each an equation
// here, applied by the bench's drivers, tools/rbench/loop_noise.*):
//   timing at the PFD's input (s^2/Hz) to rad of the reference:  S_phi = (2 pi f_ref)^2 S_t
//   a sampled edge: the edge samples its node's voltage noise once a period, at the switching point
//     with slope dv/dt; its timing density (one-sided, the sampled sequence's, f up to f_s / 2)
//       S_t(f) = sum_k S_v(|f - k f_s|) / slope^2, k over all integers
//   a gated current (the pump's sources reach vctrl only while on, a fraction d = t_on / T of the
//     period, a pulse train w(t) of Fourier coefficients c_k, |c_k|^2 = d^2 sinc^2(pi k d)):
//       S_eff(f) = sum_k |c_k|^2 S_i(|f - k f_s|)
//     (d^2 S_i for slow noise, d S_i for white noise); past the table's top the white level at
//     the top stands for S_i, weighted by what remains of sum_k |c_k|^2 = d
//   the pump's current to rad of the reference: S_phi = S_eff / Kpd^2, Kpd = Icp / (2 pi)
//   a voltage at vctrl (the open loop's, the pump's current off) to the free-running oscillator's
//     phase: S_phi = S_v (K_hz / f)^2  (phi = 2 pi K_hz v / s); an Entry::Vco source
//   the filter's resistor: a voltage noise 4 k T R in series with R; with C2 from vctrl to ground
//     and R + C1 beside it, vctrl = v_n (C1 / (C1 + C2)) / (1 + s R C1 C2 / (C1 + C2)), which the
//     loop closes around as any vctrl noise (phi_out (1 + G) = (2 pi K_hz / s) vctrl_n)
#pragma once

#include <string>
#include <vector>

#include "rannoch/linear.hpp"
#include "rannoch/params.hpp"
#include "rannoch/phase_noise.hpp"

namespace rannoch::model {

struct JitterBand {
    double f_lo_hz = 10e3;
    double f_hi_hz = 150e6;
    int points_per_decade = 200;
};

// |T(f)|^2 from a source's phase to the output's phase, for its entry (above).
double noise_transfer(const CornerParams& p, const OperatingPoint& op, NoiseSource::Entry entry, double f_hz);

// Throws rannoch::meas::Error when the table is empty, of unequal sizes, not increasing, holds an
// offset not > 0 or a density not finite and > 0, or does not cover [f_lo, f_hi].
void check_source(const NoiseSource& s, double f_lo_hz, double f_hi_hz);

// S_phi at f by log-log interpolation of the source's table (throws outside it).
double source_density(const NoiseSource& s, double f_hz);
// The same on a bare table (f ascending > 0, s > 0).
double loglog_interp(const std::vector<double>& f, const std::vector<double>& s, double f_hz);

// int s df over the grid f (ascending), s a power law between adjacent points (above). Throws on
// fewer than two points, unequal sizes, a grid not increasing or a value not finite and > 0.
double integrate_power_law(const std::vector<double>& f, const std::vector<double>& s);

// The log-spaced grid of the band (both ends on it).
std::vector<double> band_grid(const JitterBand& band);

double ssb_dbc_hz(double s_phi);                        // L = 10 log10(S_phi / 2)
double jitter_s(double var_rad2, double f_out_hz);      // sqrt(var) / (2 pi f_out)

struct SourceJitter {
    std::string name;
    NoiseSource::Entry entry = NoiseSource::Entry::Vco;
    std::vector<double> s_out;  // the output's S_phi from this source on the grid, rad^2/Hz
    double var_rad2 = 0;        // its integral over the band
    double rj_s = 0;            // its rms jitter at the output
};

struct JitterEstimate {
    double f_out_hz = 0;
    JitterBand band;
    std::vector<double> f_hz;           // the grid
    std::vector<SourceJitter> sources;  // in the order given
    std::vector<double> s_total;        // sum over the sources on the grid
    double var_rad2 = 0;                // sum of the sources' variances
    double rj_s = 0;                    // root sum of squares: jitter_s(var_rad2, f_out)
};

// The estimate at the operating point (f_out = op.n f_ref). Throws on no source, two sources of one
// name, or a source that check_source refuses.
JitterEstimate random_jitter(const CornerParams& p, const OperatingPoint& op, const std::vector<NoiseSource>& sources,
                             const JitterBand& band = {});

// ---- conversions (above) -----------------------------------------------------------------

// Timing density at the PFD's input (s^2/Hz) to rad^2/Hz of the reference.
double timing_to_reference_phase(double s_t, double f_ref_hz);

// A sampled edge's timing density (s^2/Hz) at f (<= f_s / 2) from its node's voltage noise table
// (V^2/Hz, log-log read) and its slope (V/s): the sum over k of S_v(|f - k f_s|) while |f - k f_s|
// lies inside the table. Throws when f is outside the table or above f_s / 2.
double sampled_edge_timing(const std::vector<double>& f, const std::vector<double>& s_v, double slope_v_per_s,
                           double f_s_hz, double f_hz);

// A gated current's density (A^2/Hz) at f (<= f_s / 2) from its table (A^2/Hz) and its duty d in
// (0, 1): the sum over k of d^2 sinc^2(pi k d) S_i(|f - k f_s|) inside the table, and past its top
// the top's level times the rest of the weights (d minus those used).
double gated_current_density(const std::vector<double>& f, const std::vector<double>& s_i, double duty, double f_s_hz,
                             double f_hz);

// The pump's current density (A^2/Hz) to rad^2/Hz of the reference, Icp the pump current (A).
double pump_to_reference_phase(double s_i, double icp_a);

// A voltage density at vctrl (V^2/Hz) to the free-running oscillator's S_phi at f.
double vctrl_to_vco_phase(double s_v, double kvco_hz_per_v, double f_hz);

// |vctrl / v_n|^2 for a voltage v_n in series with the filter's R (above).
double filter_resistor_transfer(const Filter& flt, double f_hz);

}  // namespace rannoch::model
