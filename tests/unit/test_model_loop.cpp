// Unit tests of the event-driven loop model (model/loop_model.cpp and its parts): the filter's exact
// solution against a fine numerical integration; table look-ups; the PFD's transfer and its
// edge-detector rule; the phase error's sign and size in an open loop; the pump's charge per cycle
// inside and outside the dead zone; no wrong-sign charge however far the frequency is off (no blind
// zone); lockwin, vwin and dutydet as the logic's inputs, seen one edge later; the reference's hooks;
// the modulus hook; the bias start-up and the VCO's filtered bias (L3); the noise sources; lock and
// relock around the test's stand-in logic; a short long run.
#include <cmath>
#include <memory>
#include <vector>

#include "rannoch/filter.hpp"
#include "rannoch/lock_runs.hpp"
#include "rannoch/loop_model.hpp"
#include "rannoch/noise.hpp"
#include "rannoch/tables.hpp"
#include "test_model_standin.hpp"
#include "unit.hpp"

using namespace rannoch::model;

namespace {

constexpr double kT = 1 / 300e6;

// The analytic parameters with every band flat at f (Hz): the phase does not depend on vctrl.
CornerParams flat(double f) {
    CornerParams p = standin::params();
    for (auto& fb : p.vco.f_hz)
        for (double& x : fb) x = f;
    return p;
}

// The logic's outputs of a loop held at N = 16, band 3, pump code 9, the bias on.
CtrlOutputs held(bool cp_en) {
    CtrlOutputs o;
    o.aen = true;
    o.band = 3;
    o.icp = 9;
    o.div_sel = 3;
    o.cp_en = cp_en;
    return o;
}

// A start whose fb rising edges reach the PFD delta after the reference's, from the first reference
// edge on (flat VCO at 16 f_ref). The reference's first edge reaches the PFD refbuf = 20 ps after
// t_first, fb's first edge (16 - theta0)/f + div (60 ps) after t = 0; t_first is T when fb's first
// edge would otherwise come before the reference's (so that the PFD's first pairing is this one).
LoopStart start_with(double delta, double vctrl = 0.35) {
    const double f = 16 * 300e6;
    LoopStart s;
    s.t_first_ref = delta < 40e-12 ? kT : 0;
    const double lead = s.t_first_ref + delta - 40e-12;  // (16 - theta0)/f, in (0, T]
    if (!(lead > 0 && lead <= kT)) throw unit::Failure{"start_with: delta out of range"};
    s.fb_phase = 1 - lead * f / 16;
    s.bias_on = true;
    s.vctrl_v = s.vc1_v = vctrl;
    return s;
}

double charge(const Loop& l, const CornerParams& p) { return p.filter.c1_f * l.vc1() + p.filter.c2_f * l.vctrl(); }

// Records the inputs the logic was given at each reference rising edge.
class Recorder : public HeldController {
public:
    using HeldController::HeldController;
    void ref_edge(bool rising) override {
        HeldController::ref_edge(rising);
        if (rising) seen.push_back(inputs());
    }
    std::vector<CtrlInputs> seen;
};

std::unique_ptr<Controller> make_standin(const CornerParams&) { return std::make_unique<standin::Sequencer>(); }

}  // namespace

UNIT_CASE(model_filter_exact) {
    // the closed form against RK4 with 1 ps steps, for a current on then off
    const LoopFilter f(12e3, 15e-12, 0.45e-12);
    FilterState s{0.30, 0.36}, r = s;
    double vint = 0, rint = 0;
    const double i = 20e-6, dt = 3e-9;
    s = f.step(s, i, dt, &vint);
    auto d = [&](const FilterState& x, double cur) {
        const double ir = (x.v2 - x.v1) / 12e3;
        return FilterState{ir / 15e-12, (cur - ir) / 0.45e-12};
    };
    for (int k = 0; k < 3000; ++k) {
        const double h = 1e-12;
        auto k1 = d(r, i);
        auto k2 = d({r.v1 + h / 2 * k1.v1, r.v2 + h / 2 * k1.v2}, i);
        auto k3 = d({r.v1 + h / 2 * k2.v1, r.v2 + h / 2 * k2.v2}, i);
        auto k4 = d({r.v1 + h * k3.v1, r.v2 + h * k3.v2}, i);
        const double v2_before = r.v2;
        r.v1 += h / 6 * (k1.v1 + 2 * k2.v1 + 2 * k3.v1 + k4.v1);
        r.v2 += h / 6 * (k1.v2 + 2 * k2.v2 + 2 * k3.v2 + k4.v2);
        rint += h / 2 * (v2_before + r.v2);
    }
    CHECK_NEAR(s.v1, r.v1, 1e-9);
    CHECK_NEAR(s.v2, r.v2, 1e-9);
    CHECK_NEAR(vint, rint, 1e-15);
    // charge: exactly I dt more
    CHECK_NEAR(15e-12 * s.v1 + 0.45e-12 * s.v2 - (15e-12 * 0.30 + 0.45e-12 * 0.36), i * dt, 1e-20);
    // no current: the nodes meet at the charge-weighted mean
    const FilterState e = f.step(s, 0, 1e-6);
    const double mean = (15e-12 * s.v1 + 0.45e-12 * s.v2) / 15.45e-12;
    CHECK_NEAR(e.v1, mean, 1e-9);
    CHECK_NEAR(e.v2, mean, 1e-9);
    // preset: tau_p from the 1 mV rule: at t_preset both nodes within 1 mV of vmid from 0 V
    const double tau_p = 50e-9 / std::log(0.35 / 1e-3);
    const FilterState ps = LoopFilter::preset_step({0, 0}, 0.35, tau_p, 50e-9);
    CHECK_NEAR(ps.v1, 0.35 - 1e-3, 1e-9);
    CHECK_NEAR(ps.v2, 0.35 - 1e-3, 1e-9);
    CHECK_THROWS(LoopFilter(0, 1e-12, 1e-12));
    CHECK_THROWS(f.step(s, 1e-6, -1e-12));
}

UNIT_CASE(model_tables) {
    const std::vector<double> x{0.1, 0.2, 0.4}, y{1, 3, 4};
    CHECK_NEAR(interp(x, y, 0.15), 2, 1e-12);
    CHECK_NEAR(interp(x, y, 0.3), 3.5, 1e-12);
    CHECK_NEAR(interp_sample(x, y, 0.2).slope, 0.5 * (20 + 5), 1e-9);
    CHECK_THROWS(interp(x, y, 0.41));
    CHECK_THROWS(interp(x, y, 0.05));
    const Sample h = interp_held(x, y, 0.5);
    CHECK(!h.inside && h.value == 4 && h.slope == 0);
    CHECK_THROWS(interp({0.1}, {1}, 0.1));
    CHECK_THROWS(interp(x, {1, 2}, 0.1));
}

UNIT_CASE(model_pfd_transfer) {
    // on-times 3 ps short of |phi| outside +-10 ps: the start delay is 3 ps
    PfdTransfer t;
    for (double phi : {-3e-9, -1e-9, -10e-12, 0.0, 10e-12, 1e-9, 3e-9}) {
        t.phi_s.push_back(phi);
        const double a = std::fabs(phi) >= 10e-12 ? std::fabs(phi) - 3e-12 : 15e-12;
        t.t_up_s.push_back(phi > 0 ? a : (phi == 0 ? 15e-12 : 0));
        t.t_dn_s.push_back(phi < 0 ? a : (phi == 0 ? 15e-12 : 0));
    }
    const PfdModel m(t, kT);
    CHECK_NEAR(m.start_delay(), 3e-12, 1e-18);
    CHECK_NEAR(m.on_times(2e-9).up, 2e-9 - 3e-12, 1e-18);
    CHECK_NEAR(m.on_times(2e-9).dn, 0, 1e-18);
    CHECK_NEAR(m.on_times(-2e-9).dn, 2e-9 - 3e-12, 1e-18);
    // beyond the table (a leading output held over a second leading edge): the end's offset kept
    CHECK_NEAR(m.on_times(5e-9).up, 5e-9 - 3e-12, 1e-18);
    CHECK_NEAR(m.on_times(-5e-9).dn, 5e-9 - 3e-12, 1e-18);
    CHECK_NEAR(m.on_times(-5e-9).up, 0, 1e-18);
    // a transfer whose on-times fall far short of the error is not a PFD's
    PfdTransfer bad = t;
    bad.t_up_s.back() = 1e-9;
    CHECK_THROWS(PfdModel(bad, kT));
}

UNIT_CASE(model_open_loop_phase_sign) {
    // fb lagging by 100 ps gives +100 ps, leading by 100 ps gives -100 ps, every cycle
    for (double delta : {100e-12, -100e-12, 1234e-12}) {
        const CornerParams p = flat(4.8e9);
        HeldController c(held(false));
        Loop l(p, c, start_with(delta));
        l.run_cycles(20);
        CHECK(l.records().size() >= 18);
        for (const CycleRecord& r : l.records()) CHECK_NEAR(r.phase_error_s, delta > kT / 2 ? delta - kT : delta, 1e-15);
        CHECK_NEAR(l.records()[3].t - l.records()[2].t, kT, 1e-18);
        CHECK_NEAR(l.records()[0].f_vco_hz, 4.8e9, 1);
    }
}

UNIT_CASE(model_pump_charge_per_cycle) {
    // ten pairings at a fixed error (flat VCO): the filter's charge grows by I x (t_up - t_dn) each
    const double i = 9 * 2.5e-6;  // code 9 at 0.35 V
    for (double delta : {100e-12, -100e-12, 4e-12, -4e-12}) {
        const CornerParams p = flat(4.8e9);
        HeldController c(held(true));
        Loop l(p, c, start_with(delta));
        const double q0 = charge(l, p);
        l.run_cycles(10);
        l.run_until(l.now() + kT / 2);
        CHECK_NEAR((charge(l, p) - q0) / (10 * i * delta), 1.0, 3e-3);
    }
    // outside the dead zone the lagging output never sets; inside it both pulse
    for (double delta : {100e-12, 4e-12}) {
        const CornerParams p = flat(4.8e9);
        HeldController c(held(true));
        Loop l(p, c, start_with(delta));
        const double t_fb = start_with(delta).t_first_ref + 20e-12 + delta;  // the first pairing
        l.run_until(t_fb + 1e-12);
        CHECK(l.dn_on() == (delta < 10e-12));
        l.run_until(t_fb + 30e-12);
        CHECK(!l.dn_on() && !l.up_on());
    }
}

UNIT_CASE(model_no_blind_zone) {
    // the oscillator 40 % slow or 60 % fast: every reference cycle's charge has the right sign
    // (never a cycle of the wrong sign as the errors wrap past +-T), and `wide` is set throughout
    for (double ratio : {0.6, 1.6}) {
        const CornerParams p = flat(4.8e9 * ratio);
        HeldController c(held(true));
        Loop l(p, c, start_with(100e-12));
        double q = charge(l, p);
        for (int k = 0; k < 60; ++k) {
            l.run_cycles(1);
            const double qn = charge(l, p);
            if (k > 0) CHECK(ratio < 1 ? qn >= q - 1e-22 : qn <= q + 1e-22);
            q = qn;
        }
        int wide = 0;
        for (const CycleRecord& r : l.records()) wide += r.wide;
        CHECK(wide >= static_cast<int>(l.records().size()) - 2);
        CHECK(l.stats().pfd_beyond_table > 0 || ratio > 1);
    }
}

UNIT_CASE(model_lockwin_wide) {
    // tau = 100 ps: set at +-150 ps, clear at +-50 ps and in the dead zone; the logic sees the
    // capture of one edge at its next edge
    for (double delta : {150e-12, -150e-12, 50e-12, -50e-12, 3e-12, 0.0}) {
        const CornerParams p = flat(4.8e9);
        Recorder c(held(true));
        Loop l(p, c, start_with(delta));
        l.run_cycles(12);
        const bool want = std::fabs(delta) > 100e-12;
        const auto& rs = l.records();
        for (std::size_t k = 2; k < rs.size(); ++k) CHECK(rs[k].wide == want);
        for (std::size_t k = 3; k < c.seen.size(); ++k) CHECK(c.seen[k].wide == want);
        if (want) CHECK(!c.seen[0].wide);  // the first edge saw nothing captured yet
    }
}

UNIT_CASE(model_vwin_and_offsets) {
    const CornerParams p = flat(4.8e9);
    for (double v : {0.2, 0.35, 0.5}) {
        Recorder c(held(false));
        Loop l(p, c, start_with(0, v));
        l.run_cycles(3);
        CHECK(c.seen[2].lo == (v < 0.25));
        CHECK(c.seen[2].hi == (v > 0.45));
    }
    Recorder c(held(false));
    Loop l(p, c, start_with(0, 0.2));
    l.offsets().vlo_v = -0.1;  // vlo at 0.15 V
    l.run_cycles(3);
    CHECK(!c.seen[2].lo);
    l.offsets().vhi_v = -0.2;  // vhi at 0.25 V: 0.2 V is not above it
    l.run_cycles(2);
    CHECK(!c.seen.back().hi);
}

UNIT_CASE(model_dutydet_dec) {
    const CornerParams p = flat(4.8e9);
    struct Case {
        int trim;
        bool chop;
        double offset;
        bool dec;
    };
    // duty = 0.5 + (trim - 32) x 0.25 %; the offset's sign flips with chop
    for (const Case& k : {Case{40, false, 0, true}, Case{28, false, 0, false}, Case{28, false, 0.02, true},
                          Case{28, true, 0.02, false}, Case{36, true, 0.02, false}, Case{36, true, -0.02, true}}) {
        CtrlOutputs o = held(false);
        o.oe = true;
        o.trim = static_cast<std::uint8_t>(k.trim);
        o.chop = k.chop;
        Recorder c(o);
        Loop l(p, c, start_with(0));
        l.offsets().duty.detector_offset = k.offset;
        l.run_cycles(1);
        o.dclk = true;
        c.hold(o);
        l.run_cycles(2);  // the loop sees dclk rise at the first edge; the logic reads dec at the next
        CHECK(c.seen.back().dec == k.dec);
    }
}

UNIT_CASE(model_register_write_one_edge) {
    const CornerParams p = flat(4.8e9);
    Recorder c(held(false));
    Loop l(p, c, start_with(0));
    l.run_cycles(2);
    l.write_register(5, 0xA7);
    l.run_cycles(3);
    CHECK(!c.seen[1].we);
    CHECK(c.seen[2].we && c.seen[2].addr == 5 && c.seen[2].wdata == 0xA7);
    CHECK(!c.seen[3].we && !c.seen[4].we);
    CHECK_THROWS(l.write_register(16, 0));
}

UNIT_CASE(model_reference_hooks) {
    const CornerParams p = flat(4.8e9);
    HeldController c(held(false));
    Loop l(p, c, start_with(100e-12));
    l.run_cycles(5);
    // a phase jump of +40 ps: the reference comes later, fb now lags by 60 ps
    l.jump_ref_phase(40e-12);
    l.run_cycles(5);
    CHECK_NEAR(l.records().back().phase_error_s, 60e-12, 1e-15);
    // stopped for 1 us: no reference edge, then the next one period after the restart
    const long n = l.stats().ref_rises;
    l.stop_ref();
    CHECK_THROWS(l.run_cycles(1));
    l.run_until(l.now() + 1e-6);
    CHECK(l.stats().ref_rises == n);
    const double t_start = l.now();
    l.start_ref();
    l.run_cycles(1);
    CHECK_NEAR(l.now() - t_start, kT, 1e-15);
    // a frequency shift: periods of 1/301 MHz after the next edge
    l.set_ref_frequency(301e6);
    l.run_cycles(4);
    const auto& rs = l.records();
    CHECK_NEAR(rs[rs.size() - 1].t - rs[rs.size() - 2].t, 1 / 301e6, 1e-15);
    CHECK_THROWS(l.set_ref_frequency(0));
}

UNIT_CASE(model_modulus_hook) {
    const CornerParams p = flat(4.8e9);
    // default: div_sel 0 gives N = 10, so 4.8 GHz gives fb at 480 MHz
    CtrlOutputs o = held(false);
    o.div_sel = 0;
    HeldController c(o);
    Loop l(p, c, LoopStart{0, 0, 0, 0, true, true, 0});
    l.run_until(1e-6);
    CHECK(std::abs(l.stats().fb_rises - 480) <= 1);
    // a hook that alternates 11 and 13: the mean modulus 12 gives 400 MHz
    HeldController c2(o);
    Loop l2(p, c2, LoopStart{0, 0, 0, 0, true, true, 12});
    int calls = 0;
    l2.set_modulus_hook([&](const ModulusQuery& q) {
        ++calls;
        CHECK(q.div_sel == 0);
        return q.count % 2 ? 11 : 13;
    });
    l2.run_until(1e-6);
    CHECK(std::abs(l2.stats().fb_rises - 400) <= 1);
    CHECK(calls == l2.stats().fb_rises);
    HeldController c3(o);
    Loop l3(p, c3, LoopStart{0, 0, 0, 0, true, true, 12});
    l3.set_modulus_hook([](const ModulusQuery&) { return 1; });
    CHECK_THROWS(l3.run_until(1e-8));
}

UNIT_CASE(model_bias_startup_and_l3) {
    CornerParams p = flat(4.8e9);
    p.vco_bias = {0.02, 1e-6};  // f moves +2 % after byp falls, tau 1 us
    CtrlOutputs o = held(false);
    o.aen = false;
    o.byp = true;
    HeldController c(o);
    Loop l(p, c, start_with(0));
    l.run_cycles(2);
    CHECK(l.vco_frequency() == 0);
    o.aen = true;
    c.hold(o);
    const double t_aen = l.now() + kT / 2;  // the next edge (the reference's falling one) applies it
    l.run_cycles(1);
    l.run_until(t_aen + 50e-9);  // t_settle: within 1 %
    CHECK_NEAR(l.vco_frequency() / (4.8e9 / 1.02), 0.99, 1e-6);
    l.run_until(t_aen + 300e-9);
    CHECK_NEAR(l.vco_frequency() / (4.8e9 / 1.02), 1.0, 1e-6);
    o.byp = false;  // byp falls: the filtered bias moves the frequency to the table's with tau
    c.hold(o);
    l.run_cycles(1);
    const double t_byp = l.now();
    l.run_until(t_byp + 1e-6);
    const double g = (1 + 0.02 * (1 - std::exp(-1.0))) / 1.02;
    CHECK_NEAR(l.vco_frequency() / (4.8e9 * g), 1.0, 2e-4);
    l.run_until(t_byp + 10e-6);
    CHECK_NEAR(l.vco_frequency() / 4.8e9, 1.0, 1e-4);
}

UNIT_CASE(model_noise_sources) {
    // the flicker bank's density is h/f inside its band (within 15 %)
    NoiseOptions o;
    o.vco_flicker_dbc_hz = -100;
    const VcoNoise n(o, 1e-9);
    const double h = 2 * 1e-10 * 1e18;
    CHECK_NEAR(n.flicker_h(), h, h * 1e-12);
    for (double f : {1e3, 1e4, 1e5, 1e6, 1e7}) CHECK_NEAR(n.flicker_density(f) * f / h, 1.0, 0.15);
    // white FM: the phase gained over 1000 slots of 1 ns has variance (S_f/2) x 1 us
    NoiseOptions w;
    w.vco_white_dbc_hz = -90;
    VcoNoise nw(w, 1e-9);
    Rng rng(7);
    double s2 = 0;
    const int runs = 2000;
    for (int r = 0; r < runs; ++r) {
        double ph = 0;
        for (int k = 0; k < 1000; ++k) ph += nw.next_slot(rng) * 1e-9;
        s2 += ph * ph;
    }
    const double want = nw.white_density() / 2 * 1e-6;
    CHECK_NEAR(s2 / runs / want, 1.0, 0.1);
    // seeds: the same seed repeats a run exactly, another differs
    auto run = [](std::uint64_t seed) {
        const CornerParams p = flat(4.8e9);
        HeldController c(held(false));
        NoiseOptions no;
        no.seed = seed;
        no.ref_jitter_s = 0.5e-12;
        no.vco_white_dbc_hz = -90;
        Loop l(p, c, start_with(0), no);
        l.run_cycles(50);
        return l.records().back().phase_error_s;
    };
    CHECK(run(3) == run(3));
    CHECK(run(3) != run(4));
    CHECK(run(3) != 0);
    NoiseOptions bad;
    bad.vco_white_dbc_hz = std::nan("");
    CHECK_THROWS(VcoNoise(bad, 1e-9));
}

UNIT_CASE(model_closed_loop_step) {
    // held codes at N = 16, vctrl at the operating point, fb lagging by 100 ps: the pump raises
    // vctrl at once and the error decays to below 1 ps within 2 us
    const CornerParams p = standin::params();
    const double v = 0.35 + 2 * (4.8e9 * std::pow(1.075, 3) / 6e9 - 1);  // f(band 3, v) = 4.8 GHz
    HeldController c(held(true));
    LoopStart s;
    s.bias_on = true;
    s.vctrl_v = s.vc1_v = v;
    const double f = 4.8e9, lead = 100e-12 - 40e-12;
    s.fb_phase = 1 - lead * f / 16;
    Loop l(p, c, s);
    l.run_cycles(2);
    CHECK(l.vctrl() > v);
    CHECK_NEAR(l.records()[0].phase_error_s, 100e-12, 0.5e-12);
    l.run_until(2e-6);
    CHECK(std::fabs(l.records().back().phase_error_s) < 1e-12);
    CHECK_NEAR(l.records().back().f_vco_hz, 4.8e9, 20e3);
}

UNIT_CASE(model_lock_and_relock_standin) {
    const CornerParams p = standin::params();
    for (int r = 0; r < 4; ++r) {
        const LockRun lr = lock_run(p, make_standin, r, 0.3);
        CHECK(lr.locked);
        CHECK(lr.time_s > 0.2e-6 && lr.time_s < 2e-6);
        CHECK(lr.t_flag_s <= lr.time_s && lr.t_settle_s <= lr.time_s);
    }
    const LockRun rr = relock_run(p, make_standin, 3, 0);
    CHECK(rr.locked && rr.from == 3 && rr.ratio == 0);
    CHECK(rr.time_s > 0 && rr.time_s < 1.5e-6);
    // a loop that can't lock (no band reaches 4.8 GHz: every band slowed 3x) says so
    CornerParams slow = p;
    for (auto& fb : slow.vco.f_hz)
        for (double& x : fb) x /= 3;
    LockOptions o;
    o.t_max_s = 3e-6;
    const LockRun no = lock_run(slow, make_standin, 3, 0, o);
    CHECK(!no.locked && !no.why.empty());
    CHECK_THROWS(lock_run(p, nullptr, 3, 0));
}

UNIT_CASE(model_long_run_short) {
    const CornerParams p = standin::params();
    LockOptions o;
    o.noise.seed = 11;
    o.noise.ref_jitter_s = 0.2e-12;
    o.noise.vco_white_dbc_hz = -95;
    o.noise.vco_flicker_dbc_hz = -95;
    const LongRun a = long_run(p, make_standin, 3, 20000, o);
    CHECK(a.locked && a.pass && a.cycles == 20000);
    CHECK(a.worst_cycle >= 0 && std::fabs(a.worst_error_s) > 0 && std::fabs(a.worst_error_s) < 20e-12);
    CHECK(a.rms_error_s > 0 && a.rms_error_s <= std::fabs(a.worst_error_s));
    const LongRun b = long_run(p, make_standin, 3, 20000, o);
    CHECK(b.worst_error_s == a.worst_error_s && b.worst_cycle == a.worst_cycle);
    // a reference jump of T/4 in the middle would fail it: here, a tolerance of 0.01 ps must fail
    LockOptions tight = o;
    tight.tol_s = 0.01e-12;
    tight.hold_s = 0.1e-6;
    const LongRun c = long_run(p, make_standin, 3, 2000, tight);
    CHECK(!c.pass || !c.locked);
}

UNIT_CASE(model_step_response) {
    // the first pairing at phi0 (fb leading: exactly; fb lagging: the pump's first 100 ps already
    // speed the oscillator a little), then a decay to below 1 ps; a step of the other sign mirrors it
    const CornerParams p = standin::params();
    const double v = 0.35 + 2 * (4.8e9 * std::pow(1.075, 3) / 6e9 - 1);  // f(band 3, v) = 4.8 GHz
    const StepStart up{3, 9, 3, v, 100e-12}, dn{3, 9, 3, v, -100e-12};
    const std::vector<CycleRecord> a = step_response(p, up, 600), b = step_response(p, dn, 600);
    CHECK(a.size() == 600 && b.size() == 600);
    CHECK_NEAR(a[0].phase_error_s, 100e-12, 0.5e-12);
    CHECK_NEAR(b[0].phase_error_s, -100e-12, 1e-15);
    CHECK_NEAR(a[1].t - a[0].t, kT, 1e-12);
    CHECK(std::fabs(a.back().phase_error_s) < 1e-12 && std::fabs(b.back().phase_error_s) < 1e-12);
    for (std::size_t k = 0; k < 50; ++k) CHECK_NEAR(a[k].phase_error_s, -b[k].phase_error_s, 2e-12);
    CHECK_THROWS(step_response(p, StepStart{3, 9, 3, v, 4e-9}, 10));
    CHECK_THROWS(step_response(p, StepStart{16, 9, 3, v, 0}, 10));
}

UNIT_CASE(model_pump_rails) {
    // an oscillator far too slow holds up on: vctrl climbs past the pump's table (0.1 ... 0.5 V here)
    // towards vdd and stops at it; far too fast, it falls towards 0 V and stops there
    for (double ratio : {0.5, 2.0}) {
        CornerParams p = flat(4.8e9 * ratio);
        p.pump.vctrl = {0.1, 0.2, 0.3, 0.4, 0.5};
        for (int c = 0; c < 16; ++c) {
            p.pump.i_up[c].assign(5, c * 2.5e-6);
            p.pump.i_dn[c].assign(5, c * 2.5e-6);
        }
        HeldController c(held(true));
        Loop l(p, c, start_with(100e-12));
        l.run_cycles(3000);
        if (ratio < 1) CHECK(l.vctrl() > 0.69 && l.stats().vctrl_max_v <= 0.7 + 1e-3);
        else CHECK(l.vctrl() < 0.01 && l.stats().vctrl_min_v >= -1e-3);
        CHECK(l.stats().t_pump_outside_table_s > 0);
    }
}

UNIT_CASE(model_fb_jitter_stop_for_and_output_changes) {
    const CornerParams p = flat(4.8e9);
    // fb jittered by up to +-50 ps: open-loop errors spread inside 100 ps +- 50 ps, repeatably
    auto run = [&](std::uint64_t seed) {
        HeldController c(held(false));
        Loop l(p, c, start_with(100e-12));
        l.set_fb_jitter(50e-12, seed);
        l.run_cycles(400);
        std::vector<double> pe;
        for (const CycleRecord& r : l.records()) pe.push_back(r.phase_error_s);
        return pe;
    };
    const std::vector<double> a = run(5), b = run(5), c6 = run(6);
    CHECK(a == b && a != c6);
    double lo = 1, hi = -1;
    for (std::size_t k = 1; k < a.size(); ++k) {
        lo = std::min(lo, a[k]);
        hi = std::max(hi, a[k]);
    }
    CHECK(lo >= 50e-12 - 1e-15 && hi <= 150e-12 + 1e-15);
    CHECK(lo < 60e-12 && hi > 140e-12);
    // stopped for 1 us: no rising edge before, one exactly at the end
    HeldController c(held(false));
    Loop l(p, c, start_with(100e-12));
    l.run_cycles(3);
    const long n = l.stats().ref_rises;
    const double t = l.now();
    l.stop_ref_for(1e-6);
    l.run_until(t + 1e-6 - 1e-12);
    CHECK(l.stats().ref_rises == n);
    l.run_cycles(1);
    CHECK_NEAR(l.now(), t + 1e-6, 1e-15);
    l.run_cycles(1);
    CHECK_NEAR(l.now(), t + 1e-6 + kT, 1e-15);
    // output changes reported once, at the edge that applies them
    std::vector<double> when;
    l.on_outputs([&](double tc, const CtrlOutputs& o) {
        when.push_back(tc);
        CHECK(o.band == 5);
    });
    CtrlOutputs o = held(false);
    o.band = 5;
    c.hold(o);
    l.run_cycles(3);
    CHECK(when.size() == 1);
    CHECK(when[0] > t + 1e-6 + kT);
}

UNIT_CASE(model_on_ref_at_once) {
    // with the oscillator off there is no fb edge: records stay incomplete, on_ref still sees each edge
    const CornerParams p = flat(4.8e9);
    CtrlOutputs o = held(false);
    o.aen = false;
    HeldController c(o);
    Loop l(p, c, start_with(100e-12));
    int seen = 0;
    l.on_ref([&](const CycleRecord& r) {
        ++seen;
        CHECK(std::isnan(r.phase_error_s) && !r.out.aen);
    });
    l.run_cycles(10);
    CHECK(seen == 10 && l.records().empty());
}
