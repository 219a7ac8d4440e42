// The event-driven loop model (rannoch/loop_model.hpp): its equations are written out there.
#include "rannoch/loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "rannoch/raw.hpp"

namespace rannoch::model {

using meas::Error;

namespace {
constexpr double kInf = std::numeric_limits<double>::infinity();
constexpr double kPumpStep = 50e-12;  // longest segment while a pump output is on: vctrl moves by
                                      // at most I/C2 x 50 ps (a few mV) before I(vctrl) is read again
constexpr double kPresetMv = 1e-3;    // Bias::t_preset_s: C1's node within 1 mV of vmid, from 0 V
}  // namespace

Loop::Loop(const CornerParams& p, Controller& ctrl, const LoopStart& st, const NoiseOptions& noise)
    : p_(p),
      ctrl_(ctrl),
      filt_(p.filter.r_ohm, p.filter.c1_f, p.filter.c2_f),
      pfd_(p.pfd, 1 / p.f_ref_hz),
      rng_(noise.seed),
      nopt_(noise),
      vnoise_(noise, 1 / p.f_ref_hz / 8) {
    if (!(p_.f_ref_hz > 0)) throw Error("loop: f_ref must be positive");
    t_ref_nom_ = 1 / p_.f_ref_hz;
    const std::size_t nv = p_.vco.vctrl.size();
    if (nv < 2) throw Error("loop: the oscillator's table needs at least 2 control voltages");
    for (int b = 0; b < 16; ++b)
        if (p_.vco.f_hz[b].size() != nv) throw Error("loop: the oscillator's table of band " + std::to_string(b) + " has the wrong size");
    const std::size_t np = p_.pump.vctrl.size();
    if (np < 2) throw Error("loop: the pump's table needs at least 2 control voltages");
    for (int c = 0; c < 16; ++c) {
        if (c == 0 && p_.pump.i_up[0].empty()) p_.pump.i_up[0].assign(np, 0.0);
        if (c == 0 && p_.pump.i_dn[0].empty()) p_.pump.i_dn[0].assign(np, 0.0);
        if (p_.pump.i_up[c].size() != np || p_.pump.i_dn[c].size() != np)
            throw Error("loop: the pump's table of code " + std::to_string(c) + " has the wrong size");
    }
    if (!(p_.bias.vmid_v > kPresetMv)) throw Error("loop: vmid must exceed 1 mV");
    tau_bias_ = p_.bias.t_settle_s / std::log(100.0);
    tau_preset_ = p_.bias.t_preset_s / std::log(p_.bias.vmid_v / kPresetMv);
    if (!(st.fb_phase >= 0 && st.fb_phase < 1)) throw Error("loop: start fb_phase must lie in [0, 1)");
    if (!(st.t_first_ref >= 0)) throw Error("loop: the first reference edge must not be before t = 0");
    if (!(noise.ref_jitter_s >= 0 && noise.ref_jitter_s < t_ref_nom_ / 20))
        throw Error("loop: reference jitter must lie in [0, T/20)");

    fs_.v1 = st.vc1_v;
    fs_.v2 = st.vctrl_v;
    out_ = ctrl_.outputs();
    mod_ = st.modulus ? st.modulus : integer_modulus(out_.div_sel);
    if (mod_ < 2) throw Error("loop: a modulus must be at least 2");
    theta_ = st.fb_phase * mod_;
    fall_done_ = theta_ >= 0.5 * mod_;
    if (out_.aen) t_aen_ = st.bias_on ? -kInf : 0.0;
    s_vb_ = (out_.byp || !st.vco_bias_settled) ? 0.0 : 1.0;
    t_vb_ = 0;
    ref_period_ = t_ref_nom_;
    ref_nominal_next_ = st.t_first_ref;
    const double j = nopt_.ref_jitter_s > 0 ? nopt_.ref_jitter_s * rng_.normal() : 0.0;
    ref_rise_at_ = std::max(0.0, ref_nominal_next_ + j) + p_.delays.refbuf_s;
    if (vnoise_.on()) slot_end_ = 0;
    stats_.vctrl_min_v = stats_.vctrl_max_v = fs_.v2;
}

// ---- factors of the oscillator and the pump ------------------------------------------------------

double Loop::bias_factor(double t) const {
    if (!out_.aen) return 0;
    if (t_aen_ == -kInf || tau_bias_ <= 0) return 1;
    return -std::expm1(-(t - t_aen_) / tau_bias_);
}

double Loop::vco_bias_factor(double t) const {
    const double rel = p_.vco_bias.rel_step, tau = p_.vco_bias.tau_s;
    double s = 0;
    if (!out_.byp) s = tau > 0 ? 1 - (1 - s_vb_) * std::exp(-(t - t_vb_) / tau) : 1.0;
    return (1 + rel * s) / (1 + rel);
}

bool Loop::vco_running() const { return out_.aen && bias_factor(t_) > 0; }

double Loop::vco_frequency() const {
    if (!vco_running()) return 0;
    const Sample s = interp_held(p_.vco.vctrl, p_.vco.f_hz[out_.band & 15], fs_.v2);
    return bias_factor(t_) * vco_bias_factor(t_) * s.value + df_noise_;
}

// One pump output's current at v from its table; beyond the grid it falls linearly from the grid's
// end value to zero at its rail (up at vdd, dn at 0 V: the output devices leave saturation), and is
// zero past the rail, so the pump cannot drive vctrl beyond the supply.
double Loop::pump_leg(const std::vector<double>& table, double v, bool up, bool* outside) const {
    const auto& g = p_.pump.vctrl;
    const Sample s = interp_held(g, table, v);
    if (s.inside) return s.value;
    *outside = true;
    if (up && v > g.back()) {
        if (v >= p_.vdd || g.back() >= p_.vdd) return 0;
        return s.value * (p_.vdd - v) / (p_.vdd - g.back());
    }
    if (!up && v < g.front()) {
        if (v <= 0 || g.front() <= 0) return 0;
        return s.value * v / g.front();
    }
    return s.value;  // the other end: the output is far from its rail, held at the grid's end value
}

double Loop::pump_current(double v, bool* outside) const {
    const bool u = on(up_, t_), d = on(dn_, t_);
    if (!u && !d) return p_.pump.leak_a;
    const int code = out_.icp & 15;
    const double b = bias_factor(t_);
    double i = 0;
    if (u) i += b * pump_leg(p_.pump.i_up[code], v, true, outside);
    if (d) i -= b * pump_leg(p_.pump.i_dn[code], v, false, outside);
    return i;
}

double Loop::next_pfd_transition() const {
    double n = kInf;
    for (double x : {up_.from, up_.until, dn_.from, dn_.until})
        if (x > t_ && x < n) n = x;
    return n;
}

double Loop::dt_limit() const {
    double d = t_ref_nom_ / 4;
    if (on(up_, t_) || on(dn_, t_)) d = std::min(d, kPumpStep);
    if (out_.aen && tau_bias_ > 0 && t_aen_ > -kInf && t_ - t_aen_ < 7 * tau_bias_) d = std::min(d, tau_bias_ / 20);
    const double tvb = p_.vco_bias.tau_s;
    if (!out_.byp && tvb > 0 && p_.vco_bias.rel_step != 0 && t_ - t_vb_ < 7 * tvb) d = std::min(d, tvb / 50);
    return std::max(d, 1e-15);
}

// ---- stepping -------------------------------------------------------------------------------------

void Loop::run_until(double t_s) {
    if (!std::isfinite(t_s) || t_s < t_) throw Error("loop: run_until before now or not finite");
    advance(t_s);
}

void Loop::run_cycles(long n) {
    const long target = stats_.ref_rises + n;
    while (stats_.ref_rises < target) {
        if (!ref_running_ || !std::isfinite(ref_rise_at_)) throw Error("loop: run_cycles with the reference stopped");
        advance(ref_rise_at_);
    }
}

void Loop::advance(double t_stop) {
    while (true) {
        while (vnoise_.on() && t_ >= slot_end_) {
            df_noise_ = vnoise_.next_slot(rng_);
            slot_end_ += vnoise_.slot();
        }
        process_due();
        if (t_ >= t_stop) break;
        double t1 = std::min({t_stop, ref_rise_at_, ref_fall_at_, next_pfd_transition(), t_ + dt_limit()});
        if (!fb_pending_.empty()) t1 = std::min(t1, fb_pending_.front().first);
        if (vnoise_.on()) t1 = std::min(t1, slot_end_);
        segment(t1);
        ++stats_.segments;
    }
}

void Loop::process_due() {
    while (true) {
        const double tf = fb_pending_.empty() ? kInf : fb_pending_.front().first;
        const double tmin = std::min({tf, ref_rise_at_, ref_fall_at_});
        if (tmin > t_) break;
        if (tf == tmin) {
            const bool rising = fb_pending_.front().second;
            fb_pending_.pop_front();
            on_fb(rising, tf);
        } else if (ref_fall_at_ == tmin) {
            ref_fall_at_ = kInf;
            on_ref_fall();
        } else {
            on_ref_rise();
        }
    }
}

void Loop::segment(double t1) {
    const double dt = t1 - t_;
    if (!(dt > 0)) throw Error("loop: internal: empty segment at t = " + std::to_string(t_));
    const bool preset = out_.preset && out_.aen;
    bool pump_outside = false;
    const double i = preset ? 0.0 : pump_current(fs_.v2, &pump_outside);
    const FilterState s0 = fs_;
    auto state_at = [&](double tau, double* vint) {
        return preset ? LoopFilter::preset_step(s0, p_.bias.vmid_v, tau_preset_, tau, vint) : filt_.step(s0, i, tau, vint);
    };
    double vint = 0;
    const FilterState end = state_at(dt, &vint);

    // oscillator: f linear in vctrl through the segment's end points, b g frozen at its start
    const bool run = vco_running();
    double dtheta = 0, fa = 0, k = 0, F = 0, df = 0;
    bool vco_outside = false;
    if (run) {
        F = bias_factor(t_) * vco_bias_factor(t_);
        df = df_noise_;
        const auto& fv = p_.vco.f_hz[out_.band & 15];
        const Sample sa = interp_held(p_.vco.vctrl, fv, s0.v2), sb = interp_held(p_.vco.vctrl, fv, end.v2);
        vco_outside = !sa.inside || !sb.inside;
        fa = sa.value;
        k = std::fabs(end.v2 - s0.v2) > 1e-12 ? (sb.value - sa.value) / (end.v2 - s0.v2) : sa.slope;
        dtheta = F * (fa * dt + k * (vint - s0.v2 * dt)) + df * dt;
    }
    auto gained = [&](double tau, double vi) { return F * (fa * tau + k * (vi - s0.v2 * tau)) + df * tau; };

    double used = dt;
    const double target = fall_done_ ? mod_ : 0.5 * mod_;
    bool crossed = false;
    if (run && dtheta > 0 && theta_ + dtheta >= target) {
        // the oscillator edge inside the segment: safeguarded Newton on theta(tau) = target
        double lo = 0, hi = dt, tau = dt * (target - theta_) / dtheta;
        for (int it = 0; it < 200; ++it) {
            double vi = 0;
            const FilterState s = state_at(tau, &vi);
            const double g = theta_ + gained(tau, vi) - target;
            if (g < 0) lo = tau; else hi = tau;
            if (std::fabs(g) < 1e-12 || hi - lo < 1e-19) break;
            const double rate = F * (fa + k * (s.v2 - s0.v2)) + df;
            double nt = rate > 0 ? tau - g / rate : 0.5 * (lo + hi);
            if (!(nt > lo && nt < hi)) nt = 0.5 * (lo + hi);
            tau = nt;
        }
        used = tau;
        crossed = true;
    }

    if (crossed) {
        fs_ = state_at(used, nullptr);
        theta_ = target;
    } else {
        fs_ = end;
        theta_ += dtheta;
    }
    if (run && vco_outside) stats_.t_vco_outside_table_s += used;
    if (pump_outside) stats_.t_pump_outside_table_s += used;
    stats_.vctrl_min_v = std::min(stats_.vctrl_min_v, fs_.v2);
    stats_.vctrl_max_v = std::max(stats_.vctrl_max_v, fs_.v2);
    t_ = crossed ? t_ + used : t1;
    if (crossed) vco_edge(target == mod_, t_);
}

void Loop::vco_edge(bool count_end, double t) {
    double t_pfd = t + p_.delays.div_s;
    if (fb_jitter_ > 0) {
        t_pfd += fb_jitter_ * (2 * fb_rng_.uniform() - 1);
        if (!fb_pending_.empty()) t_pfd = std::max(t_pfd, fb_pending_.back().first + 1e-15);
        t_pfd = std::max(t_pfd, t_ + 1e-15);
    }
    if (!count_end) {
        fall_done_ = true;
        fb_pending_.emplace_back(t_pfd, false);
        return;
    }
    theta_ = 0;
    ++count_;
    fb_pending_.emplace_back(t_pfd, true);
    int m = integer_modulus(out_.div_sel);
    if (hook_) m = hook_(ModulusQuery{count_, out_.div_sel, t});
    if (m < 2) throw Error("loop: the modulus hook gave " + std::to_string(m) + " (at least 2)");
    mod_ = m;
    fall_done_ = false;
}

// ---- edges ----------------------------------------------------------------------------------------

void Loop::schedule_next_rise() {
    if (!ref_running_) {
        ref_rise_at_ = kInf;
        return;
    }
    ref_nominal_next_ += ref_period_;
    const double j = nopt_.ref_jitter_s > 0 ? nopt_.ref_jitter_s * rng_.normal() : 0.0;
    ref_rise_at_ = ref_nominal_next_ + j + p_.delays.refbuf_s;
    if (ref_rise_at_ <= t_) ref_rise_at_ = t_ + 1e-15;
}

void Loop::on_ref_rise() {
    ++stats_.ref_rises;
    ctrl_.set_inputs(in_);
    // the analog side takes the edge with the logic's outputs from before it
    pfd_edge(true);
    const bool wide = sticky_wide_ || (lead_ != Lead::None && t_ - t_lead_ > p_.lockwin.tau_s);
    sticky_wide_ = false;
    bool lo = false, hi = false;
    if (out_.aen) {
        lo = fs_.v2 < p_.bias.vlo_v + off_.vlo_v;
        hi = fs_.v2 > p_.bias.vhi_v + off_.vhi_v;
    }
    ctrl_.ref_edge(true);
    if (we_armed_) {
        in_.we = false;
        we_armed_ = false;
    }
    apply_outputs();
    in_.wide = wide;
    in_.lo = lo;
    in_.hi = hi;
    ref_fall_at_ = t_ + ref_period_ / 2;
    schedule_next_rise();

    CycleRecord r;
    r.t = t_;
    r.vctrl_v = fs_.v2;
    r.vc1_v = fs_.v1;
    r.f_vco_hz = vco_frequency();
    r.modulus = mod_;
    r.out = out_;
    r.wide = wide;
    r.lo = lo;
    r.hi = hi;
    if (on_ref_) {
        CycleRecord now = r;
        now.phase_error_s = std::numeric_limits<double>::quiet_NaN();
        on_ref_(now);
    }
    pending_.push_back(r);
}

void Loop::on_ref_fall() {
    ctrl_.set_inputs(in_);
    ctrl_.ref_edge(false);
    apply_outputs();
}

void Loop::on_fb(bool rising, double t) {
    if (rising) {
        ++stats_.fb_rises;
        emit_until_fb(t);
        last_fb_rise_ = t;
        pfd_edge(false);
    }
    ctrl_.set_inputs(in_);
    ctrl_.fb_edge(rising);
    apply_outputs();
}

void Loop::emit_until_fb(double t_fb) {
    for (CycleRecord& r : pending_) {
        const double after = t_fb - r.t, before = r.t - last_fb_rise_;
        r.phase_error_s = after <= before ? after : -before;  // a tie takes the later edge
        if (keep_) records_.push_back(r);
        if (on_cycle_) on_cycle_(r);
    }
    pending_.clear();
}

void Loop::pulse(Pulse& p, double from, double until) {
    if (!(until > from)) return;
    if (p.until > t_ && p.from < kInf) {  // a pulse on or still to come: join them
        p.from = std::min(p.from, from);
        p.until = std::max(p.until, until);
    } else {
        p.from = from;
        p.until = until;
    }
}

void Loop::pfd_edge(bool is_ref) {
    if (!(out_.cp_en && out_.aen)) return;
    const double d0 = pfd_.start_delay();
    const Lead me = is_ref ? Lead::Ref : Lead::Fb;
    if (lead_ == Lead::None) {
        lead_ = me;
        t_lead_ = t_;
        pulse(is_ref ? up_ : dn_, t_ + d0, kInf);
        return;
    }
    if (lead_ == me) return;  // the one-shot set finds its output already high
    const double phi = is_ref ? t_lead_ - t_ : t_ - t_lead_;  // t_fb - t_ref
    ++stats_.pairings;
    if (phi < p_.pfd.phi_s.front() || phi > p_.pfd.phi_s.back()) ++stats_.pfd_beyond_table;
    const PfdModel::OnTimes o = pfd_.on_times(phi);
    Pulse& leading = is_ref ? dn_ : up_;
    Pulse& lagging = is_ref ? up_ : dn_;
    const double lead_on = is_ref ? o.dn : o.up, lag_on = is_ref ? o.up : o.dn;
    leading.until = std::max(t_, t_lead_ + d0 + lead_on);
    if (!(leading.until > leading.from)) leading = Pulse{};
    pulse(lagging, t_ + d0, t_ + d0 + lag_on);
    if (std::fabs(phi) > p_.lockwin.tau_s) sticky_wide_ = true;
    lead_ = Lead::None;
}

void Loop::pfd_reset() {
    lead_ = Lead::None;
    for (Pulse* p : {&up_, &dn_}) {
        if (on(*p, t_)) p->until = t_;
        else if (p->from > t_) *p = Pulse{};
    }
}

namespace {
bool same(const CtrlOutputs& a, const CtrlOutputs& b) {
    return a.aen == b.aen && a.band == b.band && a.icp == b.icp && a.trim == b.trim && a.div_sel == b.div_sel &&
           a.preset == b.preset && a.cp_en == b.cp_en && a.byp == b.byp && a.oe == b.oe && a.chop == b.chop &&
           a.dclk == b.dclk && a.lock == b.lock && a.ready == b.ready && a.cal_fail == b.cal_fail && a.rdata == b.rdata;
}
}  // namespace

void Loop::apply_outputs() {
    const CtrlOutputs n = ctrl_.outputs();
    const bool changed = !same(n, out_);
    if (n.aen && !out_.aen) t_aen_ = t_;
    if (n.byp != out_.byp) {  // either way the filtered bias starts from the bypassed value
        s_vb_ = 0;
        t_vb_ = t_;
    }
    const bool dclk_rose = n.dclk && !out_.dclk;
    const bool pfd_was_on = out_.cp_en && out_.aen;
    out_ = n;
    if (pfd_was_on && !(out_.cp_en && out_.aen)) pfd_reset();
    if (dclk_rose) {
        const DutyModel& d = off_.duty;
        const double duty = d.duty_mid + (static_cast<int>(out_.trim) - 32) * d.step;
        const double off = out_.chop ? -d.detector_offset : d.detector_offset;
        in_.dec = out_.oe && out_.aen && duty + off > 0.5;
    }
    if (changed && on_outputs_) on_outputs_(t_, out_);
}

// ---- the SoC's pins and the hooks ----------------------------------------------------------------

void Loop::set_reset(bool asserted) {
    ctrl_.reset(asserted);
    apply_outputs();
}

void Loop::set_ratio(int ratio) {
    if (ratio < 0 || ratio > 3) throw Error("loop: ratio must be 0..3");
    in_.ratio = static_cast<std::uint8_t>(ratio);
}

void Loop::write_register(int addr, int data) {
    if (addr < 0 || addr > 15 || data < 0 || data > 255) throw Error("loop: register address 0..15, data 0..255");
    in_.we = true;
    in_.addr = static_cast<std::uint8_t>(addr);
    in_.wdata = static_cast<std::uint8_t>(data);
    we_armed_ = true;
}

void Loop::stop_ref() {
    ref_running_ = false;
    ref_rise_at_ = kInf;
}

void Loop::start_ref() {
    if (ref_running_) return;
    ref_running_ = true;
    ref_nominal_next_ = t_ - p_.delays.refbuf_s;
    schedule_next_rise();
}

void Loop::stop_ref_for(double duration_s) {
    if (!(duration_s >= 0) || !std::isfinite(duration_s)) throw Error("loop: stop duration must be finite, >= 0");
    stop_ref();
    ref_running_ = true;
    ref_nominal_next_ = t_ + duration_s - p_.delays.refbuf_s;
    ref_rise_at_ = std::max(t_ + duration_s, ref_fall_at_ < kInf ? ref_fall_at_ + 1e-12 : t_ + 1e-15);
}

void Loop::set_fb_jitter(double amplitude_s, std::uint64_t seed) {
    if (!(amplitude_s >= 0) || !std::isfinite(amplitude_s)) throw Error("loop: fb jitter must be finite, >= 0");
    fb_jitter_ = amplitude_s;
    fb_rng_ = Rng(seed);
}

void Loop::jump_ref_phase(double dt_s) {
    if (!std::isfinite(dt_s)) throw Error("loop: reference phase jump not finite");
    ref_nominal_next_ += dt_s;
    if (std::isfinite(ref_rise_at_)) {
        ref_rise_at_ += dt_s;
        double lower = t_ + 1e-15;
        if (std::isfinite(ref_fall_at_)) lower = std::max(lower, ref_fall_at_ + 1e-12);
        if (ref_rise_at_ < lower) ref_rise_at_ = lower;
    }
    if (dt_s > 0 && std::isfinite(ref_fall_at_)) ref_fall_at_ += dt_s;
}

void Loop::set_ref_frequency(double f_hz) {
    if (!(f_hz > 0) || !std::isfinite(f_hz)) throw Error("loop: reference frequency must be positive");
    ref_period_ = 1 / f_hz;
}

}  // namespace rannoch::model
