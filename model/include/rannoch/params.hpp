// rannoch/params.hpp: the loop model's parameters at one corner, as the block benches measure them
// on transistors (the `model` bench writes them; tests/cases/params-CORNER.txt keep copies).
//
// Every quantity is in SI units (s, Hz, V, A, F, Ohm). Tables are sampled on increasing grids and
// read by linear interpolation; a value asked for outside a grid is an error, never an
// extrapolation (rannoch/tables.hpp: interp). The loop model, which must follow vctrl wherever the
// loop takes it, holds a table's end value outside its grid and counts the time spent there
// (Loop::stats), so that a run that leaves the measured window says so. A block bench fills its
// own part:
//   vco        f(band, vctrl) over the control window, every band         (oscillator bench code)
//   vco_bias   the filtered fixed bias after `byp` falls                    (oscillator bench code)
//   pump       I_up, I_dn against vctrl for every code; leakage when off   (pump bench code)
//   pfd        on-times of up and dn against the phase error at the PFD     (PFD bench code)
//   filter     R, C1, C2 at the corner (the netlist's values x rfac, cfac)
//   dividers   the VCO edge to fb edge delay; refbuf's delay
//   bias       en rising to bias settled; vmid, vlo, vhi; preset settling  (bias bench code)
//   lockwin    the width above which `wide` is set                          (PFD bench code)
#pragma once

#include <array>
#include <string>
#include <vector>

namespace rannoch::model {

// f(band, vctrl): f_hz[band][k] at vctrl[k], for all 16 band codes (0 fastest): the oscillator in
// operation, byp low and its filtered bias settled (VcoBiasSettling gives f with byp high).
struct VcoTable {
    std::vector<double> vctrl;                    // V, increasing
    std::array<std::vector<double>, 16> f_hz;     // Hz, each the size of vctrl
};

// The VCO's fixed bias after `byp` falls (review L3): the frequency moves by rel_step (f_after/f_before
// - 1 at the same band and vctrl) with time constant tau (first order).
struct VcoBiasSettling {
    double rel_step = 0;  // dimensionless
    double tau_s = 0;     // s
};

// Pump currents into vctrl (positive: up sources into vctrl; i_dn positive: dn sinks from it) for
// codes 1..15 (index 0 unused, all zero), on one vctrl grid; leak_a: the net current into vctrl
// with cp_en low (positive raises vctrl).
// measured_codes: the codes measured on transistors, increasing; every other code's currents are
// the sums of its binary legs' (codes 1, 2, 4, 8, which must then be among the measured; the pump's
// legs share only their steering nodes: the sum was within 2.2 % of the measured current for every
// code at tt, docs/notes/model-bench-time.md). Empty: every code measured.
struct PumpTable {
    std::vector<double> vctrl;                 // V, increasing
    std::array<std::vector<double>, 16> i_up;  // A, per code
    std::array<std::vector<double>, 16> i_dn;  // A, per code
    double leak_a = 0;
    std::vector<int> measured_codes;
};

// Fills every code of t that is not in t.measured_codes with the sum of its legs' currents. Throws
// rannoch::meas::Error when measured_codes is not increasing inside 1..15, lacks a leg (1, 2, 4, 8),
// or a measured code's table is not the grid's size. Does nothing when measured_codes is empty.
void pump_codes_from_legs(PumpTable& t);

// The PFD's measured transfer: for a phase error phi (s; positive when fb lags, as
// rannoch::meas::phase_errors), the time that the pump's up and dn switches are on in that
// reference cycle (each including its share of the dead-zone reset pulse). Sampled on phi over
// (-T, T).
struct PfdTransfer {
    std::vector<double> phi_s;   // increasing
    std::vector<double> t_up_s;  // up on-time
    std::vector<double> t_dn_s;  // dn on-time
};

struct Filter {
    double r_ohm = 0, c1_f = 0, c2_f = 0;  // at the corner (rfac, cfac applied)
};

struct Delays {
    double refbuf_s = 0;  // refclk_in to ref (the PFD's input)
    double div_s = 0;     // the VCO edge that ends a count to fb's rising edge at the PFD
};

struct Bias {
    double t_settle_s = 0;  // en rising to every bias output within 1 % of its final value
    double vmid_v = 0, vlo_v = 0, vhi_v = 0;
    double t_preset_s = 0;  // preset on: C1's node within 1 mV of vmid, from the bias settled
};

struct Lockwin {
    double tau_s = 0;  // |phase error| above which `wide` is set
};

struct CornerParams {
    std::string corner;    // "tt", "ss", "ff"
    std::string origin;    // the run that measured them (bench, corner, date), one line
    double vdd = 0;        // V
    double temp_c = 0;     // deg C
    double f_ref_hz = 300e6;
    VcoTable vco;
    VcoBiasSettling vco_bias;
    PumpTable pump;
    PfdTransfer pfd;
    Filter filter;
    Delays delays;
    Bias bias;
    Lockwin lockwin;
    std::array<int, 4> icp_code{};  // the register's reset pump code for each ratio (N = 10..16)
};

// Text form: one "key = value ..." line each, '#' comments; arrays as blank-separated numbers
// (e.g. "vco.f_hz.7 = 3.1e9 3.3e9 ..."). write_params and read_params round-trip exactly (up to 17
// significant digits). Keys: corner, origin, vdd, temp_c, f_ref_hz, vco.vctrl, vco.f_hz.0..15,
// vco_bias.rel_step, vco_bias.tau_s, pump.vctrl, pump.i_up.1..15, pump.i_dn.1..15, pump.leak_a,
// pump.measured_codes (optional: absent, every code measured), pfd.phi_s, pfd.t_up_s, pfd.t_dn_s, filter.r_ohm, filter.c1_f, filter.c2_f, delays.refbuf_s,
// delays.div_s, bias.t_settle_s, bias.vmid_v, bias.vlo_v, bias.vhi_v, bias.t_preset_s,
// lockwin.tau_s, icp_code (four codes). Besides the errors below it refuses values out of their
// physical range (a frequency, R or C not positive, vlo < vmid < vhi broken, a code outside
// 1..15, the PFD's grid not inside (-T, T) or not spanning both signs).
// read_params throws rannoch::meas::Error on a missing key, an unknown key, a short or unsorted
// table, or a non-finite number.
std::string write_params(const CornerParams& p);
CornerParams read_params(const std::string& text, const std::string& origin);
CornerParams read_params_file(const std::string& path);

}  // namespace rannoch::model
