// rannoch/isf.hpp: an oscillator's phase noise from its impulse sensitivity function (ISF) and the
// device noise at its cycle's bias points (Hajimiri and Lee, "A general theory of phase noise in
// electrical oscillators", IEEE JSSC 33(2), 1998, sections III-IV), and from a current's frequency
// sensitivity. The equations are written beside each function; every density is one-sided.
//
//   kick_shifts      the phase shift of each small charge kick in one transient, read from the ring's
//                    edge trains before and after it, and the phase of the cycle at which it came
//   fit_period       the period of those trains over a window (one slope, an offset a train)
//   Isf              the ISF as sampled by the kicks: h(theta) = dphi / dq in rad/C, theta in [0, 2 pi)
//   isf_at, cycle_mean, cycle_rms
//                    its periodic linear interpolation and its mean and rms over the cycle
//   ring_s_phi       S_phi(f) of cyclostationary device noise through the ISF (white: through
//                    mean(h^2 S_w); flicker: up-converted through the DC part of h sqrt(S_fl))
//   current_s_phi    S_phi(f) of a noise current whose effect is a frequency shift K_I i(t)
//   integrated_jitter_s, l_dbc
//                    rms jitter of S_phi over a band, and L(f) = S_phi / 2 in dBc/Hz
#pragma once

#include <cstddef>
#include <vector>

#include "rannoch/raw.hpp"

namespace rannoch::meas {

struct KickShift {
    double t_kick = 0;  // s, the kick's time (its charge's centre)
    double theta = 0;   // rad in [0, 2 pi): where in the cycle the kick came, from the reference
                        // train's edge (the reference train's edge is theta = 0)
    double dphi = 0;    // rad: the phase shift, positive when the edges after the kick come earlier
    double period = 0;  // s, the period fitted over the kick's two windows
    std::size_t edges = 0;  // edges used (both windows, every train)
};

// Phase shifts of kicks from the edge times of a periodic signal's phases (the ring's nodes, each
// rising or falling: `trains`, each strictly increasing and unbroken: one edge a period). Kick k's
// windows: before = [t_kick[k-1] + settle, t_kick[k]) (for k = 0: [t_begin, t_kick[0])), after =
// [t_kick[k] + settle, t_kick[k+1]) (for the last kick: up to t_end). In the two windows every train
// is fitted by e = a + T n (n the edge's index in its train), one period T for all and an offset a
// for each train and window (least squares, T shared); the shift is the mean over the trains of
// a_after - a_before, and dphi = -2 pi (a_after - a_before) / T. theta = 2 pi frac((t_kick - a_ref) / T)
// with a_ref the reference train's line before the kick. A train needs one edge in each window; T
// comes from the trains with two or more. Throws when kick times don't increase by more than
// settle, when a window holds no edge of some train, when no train has two edges in a window, or
// when a train is broken (a gap between consecutive edges off the median period by more than 25 %).
std::vector<KickShift> kick_shifts(const std::vector<std::vector<double>>& trains, std::size_t ref_train,
                                   const std::vector<double>& t_kick, double settle, double t_begin, double t_end);

// The period of the trains' edges inside [t0, t1): e = a_j + T n fitted with one T for all trains
// (least squares; n the edge's index in its train). Throws when no train has two edges there or a
// train's edges don't increase.
double fit_period(const std::vector<std::vector<double>>& trains, double t0, double t1);

struct Isf {
    std::vector<double> theta;  // rad, increasing, in [0, 2 pi)
    std::vector<double> h;      // rad/C at theta: dphi / dq
};
// From kick shifts of charge q (C, nonzero): h = dphi / q, sorted by theta. Throws on fewer than 8
// kicks, on a largest gap between neighbouring phases (periodic) above pi / 4, or on equal phases.
Isf isf_from_kicks(const std::vector<KickShift>& k, double q);

// h at theta (any real: taken modulo 2 pi), linear between the samples, periodic across 2 pi.
double isf_at(const Isf& isf, double theta);

// Mean and rms over the cycle of the periodic linear interpolation (exact for the piecewise line).
double cycle_mean(const Isf& isf);
double cycle_rms(const Isf& isf);

// One noise generator's one-sided current density into the node at the cycle's points:
// s_white[k][i], s_flicker[k][i] at theta[k] (rad, increasing, in [0, 2 pi)) and f_hz[i], A^2/Hz.
// The current leaves through the generator's other terminal, whose own ISF (taken as constant over
// the cycle) is h_return: the current moves the phase by (h - h_return) i. 0 for a terminal on a
// fixed rail; for a device between the node and a ring supply fed by a current source, the
// supply's ISF, 2 pi K_I (K_I = df / dI of a current into the supply: a charge q there moves the
// phase by 2 pi K_I q).
struct CycleNoise {
    std::vector<double> theta;
    std::vector<std::vector<double>> s_white;
    std::vector<std::vector<double>> s_flicker;
    double h_return = 0;  // rad/C
};

// S_phi(f), one-sided rad^2/Hz, at f_hz, of the given generators (independent of each other), each
// a current into the node whose ISF is `isf`, times `nodes` (equal nodes, independent generators):
//   phi(t) = integral h(w0 t') i(t') dt'                     (h = Gamma / q_max: rad/C; below, h
//                                                             stands for h - h_return of the generator)
//   white, cyclostationary i = alpha(w0 t) i0:  S_phi = mean_theta[h^2 S_w(theta)] / (2 pi f)^2
//     (the excess phase integrates h i, whose slow part has the density mean(h^2 S_w))
//   flicker, one slow source modulated by the cycle:  S_phi = (mean_theta[h sqrt(S_fl(theta, f))])^2
//     / (2 pi f)^2  (its DC part c0/2 of the effective ISF h alpha up-converts it; the harmonics
//     fold noise from near n f0, where flicker is gone)
// The cycle means are taken on a uniform grid of 4096 points of the cycle, each side interpolated
// linearly and periodically (sqrt(S_fl) is interpolated, not S_fl). Throws on mismatched sizes, a
// negative density, fewer than 8 points of the cycle, or f <= 0.
std::vector<double> ring_s_phi(const Isf& isf, const std::vector<CycleNoise>& gens, const std::vector<double>& f_hz,
                               double nodes);

// S_phi(f) of a noise current i (one-sided S_i, A^2/Hz) that moves the frequency by K_I i (K_I in
// Hz/A): S_f = K_I^2 S_i, S_phi = S_f / f^2. Throws on size mismatch, f <= 0 or S_i < 0.
std::vector<double> current_s_phi(double k_i_hz_per_a, const std::vector<double>& s_i, const std::vector<double>& f_hz);

// rms jitter (s) of S_phi over [f1, f2] at the carrier f0: sqrt(integral S_phi df) / (2 pi f0), each
// interval between grid points taken as a power law (exact for S_phi = c f^-n); the band's ends are
// read the same way. Throws when the grid does not cover [f1, f2], S_phi <= 0, or f0 <= 0.
double integrated_jitter_s(const std::vector<double>& f_hz, const std::vector<double>& s_phi, double f1, double f2,
                           double f0);

// L(f) in dBc/Hz at f (log-log interpolation): 10 log10(S_phi / 2).
double l_dbc(const std::vector<double>& f_hz, const std::vector<double>& s_phi, double f);

}  // namespace rannoch::meas
