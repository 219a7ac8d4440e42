// Directed tests of the Verilated rannoch_ctrl (rtl/, through rannoch::model::VerilatedController).
//
// The loop is open here: ref is a 300 MHz clock and fb a clock whose frequency the test sets, from
// a stand-in table of the oscillator's frequency per band at vmid (the band bank's at tt, ss or ff,
// times a scale), divided by the modulus the logic selects; or fb follows ref at a set offset, as a
// locked loop would. wide, lo and hi are set by each test. The
// closed loop is the `logic` bench's (tools/rbench/bench_logic.cpp).
#include <cmath>
#include <cstdint>
#include <functional>
#include <string>
#include <vector>

#include "rannoch/vctrl.hpp"
#include "unit.hpp"

namespace {

using rannoch::model::CtrlInputs;
using rannoch::model::CtrlOutputs;
using rannoch::model::VerilatedController;

// f(band, vmid) of the oscillator, GHz: tests/cases/params-{tt,ss,ff}.txt (the model bench's
// files, generated at c9897ed) read by linear interpolation at each corner's vmid (0.353, 0.335,
// 0.370 V). The period is linear in the band code at every corner (the bank's law, docs/logic.md),
// with d0 = 12.9, 18.4 and 8.5 bands: the bands lie 3.7-7.8 % apart at tt, 3.1-5.4 % at ss and
// 4.4-11.7 % at ff, so a ratio change's prediction from a table of one corner lands bands off at
// another (docs/notes/model-relock-prediction.md).
const double kVcoGHz[16] = {5.248, 4.868, 4.537, 4.255, 3.996, 3.773, 3.573, 3.394,
                            3.228, 3.080, 2.945, 2.823, 2.708, 2.603, 2.506, 2.417};
const double kVcoSsGHz[16] = {5.017, 4.760, 4.526, 4.319, 4.123, 3.949, 3.788, 3.641,
                              3.501, 3.374, 3.255, 3.147, 3.043, 2.946, 2.855, 2.771};
const double kVcoFfGHz[16] = {5.630, 5.039, 4.557, 4.168, 3.827, 3.546, 3.303, 3.093,
                              2.902, 2.736, 2.588, 2.459, 2.338, 2.228, 2.130, 2.041};

constexpr double kTref = 1.0 / 300e6;

int n_of(int div_sel) { return 2 * (5 + div_sel); }

// Two clocks and the controller. fb runs free at fb_hz() (recomputed at each of its edges from
// the outputs), or, with follow = true, rises at each ref rising edge + offset (a locked loop).
struct Bench {
    VerilatedController c;
    CtrlInputs in;
    double t = 0;
    double scale = 1.0;         // oscillator frequency x scale
    const double* vco = kVcoGHz;  // f(band, vmid) in GHz, 16 bands
    bool follow = false;        // fb locked to ref
    double offset = 0;          // fb's rising edge after ref's, when following
    std::function<double()> jitter = [] { return 0.0; };
    bool ref_on = true;
    double t_ref = 0;           // next ref edge
    bool ref_hi = false;
    double t_fb = 0;            // next fb edge
    bool fb_hi = false;
    std::vector<std::pair<double, CtrlOutputs>> log;  // outputs after each ref rising edge

    Bench() {
        c.reset(true);
        c.set_inputs(in);
        for (int k = 0; k < 4; ++k) {
            c.ref_edge(true), c.ref_edge(false), c.fb_edge(true), c.fb_edge(false);
        }
        c.reset(false);
        t_ref = kTref / 2;
        t_fb = 0.37e-9;
    }

    double fb_hz() const {
        CtrlOutputs o = c.outputs();
        if (!o.aen) return 0;
        return vco[o.band & 15] * 1e9 * scale / n_of(o.div_sel);
    }

    void set(const CtrlInputs& x) {
        in = x;
        c.set_inputs(in);
    }

    // Runs until time t_end; `each` is called after every ref rising edge.
    void run(double t_end, const std::function<void(Bench&)>& each = nullptr) {
        while (true) {
            const double tr = ref_on ? t_ref : 1e99;
            const double tf = follow ? 1e99 : t_fb;
            double tn = std::min(tr, tf);
            std::vector<double> pend;
            if (follow && ref_on) tn = std::min(tn, t_ref);
            if (tn > t_end) break;
            t = tn;
            if (tr <= tf) {
                ref_hi = !ref_hi;
                if (follow && ref_hi) {
                    // a locked fb edge near this ref edge: before it when offset < 0
                    const double off = offset + jitter();
                    if (off < 0) fb_pulse();
                    c.ref_edge(true);
                    if (off >= 0) fb_pulse();
                } else {
                    c.ref_edge(ref_hi);
                }
                t_ref += kTref / 2;
                if (ref_hi) {
                    log.emplace_back(t, c.outputs());
                    if (each) each(*this);
                }
            } else {
                fb_hi = !fb_hi;
                c.fb_edge(fb_hi);
                const double f = fb_hz();
                t_fb += f > 0 ? 0.5 / f : 1e-9;
            }
        }
        t = t_end;
    }
    void fb_pulse() {
        c.fb_edge(true);
        c.fb_edge(false);
    }
    // Stops ref for `gap` seconds (ref low), fb running free meanwhile at the present band.
    void stop_ref(double gap) {
        if (ref_hi) {
            ref_hi = false;
            c.ref_edge(false);
        }
        const bool was_follow = follow;
        follow = false;
        t_fb = t + 0.1e-9;
        ref_on = false;
        run(t + gap);
        ref_on = true;
        t_ref = t + kTref / 2;
        follow = was_follow;
    }
    CtrlOutputs out() const { return c.outputs(); }
};

// Distance of band b's frequency / N from 300 MHz (relative), for a stand-in table.
double band_distance(int b, int div_sel, double scale, const double* vco = kVcoGHz) {
    return std::fabs(vco[b] * 1e9 * scale / n_of(div_sel) / 300e6 - 1);
}

// The band whose frequency / N lies nearest to 300 MHz.
int nearest_band(int div_sel, double scale, const double* vco = kVcoGHz) {
    int best = 0;
    for (int b = 1; b < 16; ++b)
        if (band_distance(b, div_sel, scale, vco) < band_distance(best, div_sel, scale, vco)) best = b;
    return best;
}

// A band is nearest within a check count's resolution (one count in W_CHECK = 64, and the
// neighbours' distances measured from the counted band): the chosen band's distance may exceed the
// nearest one's by at most 2/64.
bool near_enough(int band, int div_sel, double scale, const double* vco = kVcoGHz) {
    return band_distance(band, div_sel, scale, vco) <=
           band_distance(nearest_band(div_sel, scale, vco), div_sel, scale, vco) + 2.0 / 64;
}

// Reads a register through the port (rdata is registered), then addr back to STATUS.
int read_reg(Bench& b, int addr) {
    CtrlInputs x = b.in;
    x.addr = static_cast<std::uint8_t>(addr);
    b.set(x);
    b.run(b.t + 2 * kTref);
    const int v = b.out().rdata;
    x.addr = 7;
    b.set(x);
    b.run(b.t + kTref);
    return v;
}

// Runs a cold start to the end of SEARCH (byp falls); returns false if it never gets there.
bool cold_search(Bench& b, int ratio, double t_max = 2e-6) {
    CtrlInputs x;
    x.en = true;
    x.ratio = ratio;
    b.set(x);
    bool seen_byp = false;
    double t_end = b.t + t_max;
    while (b.t < t_end) {
        b.run(b.t + 10e-9);
        CtrlOutputs o = b.out();
        if (o.cal_fail) return false;
        if (o.byp) seen_byp = true;
        if (seen_byp && !o.byp) return true;
    }
    return false;
}

// A cold start at ratio `from` locked (fb following ref for 200 ns), then the ratio pins moved to
// `to` and fb left to run free at the oscillator's frequency, for a ratio change's tests.
void lock_then_change_ratio(Bench& b, int from, int to) {
    CHECK(cold_search(b, from));
    b.follow = true;
    b.run(b.t + 200e-9);
    CHECK(b.out().lock);
    CtrlInputs x = b.in;
    x.ratio = to;
    b.set(x);
    b.follow = false;
    b.t_fb = b.t + 0.1e-9;
}

}  // namespace

UNIT_CASE(logic_ctrl_reset_outputs) {
    Bench b;
    CtrlOutputs o = b.out();
    CHECK(!o.aen && !o.lock && !o.ready && !o.cal_fail && !o.oe && !o.cp_en && !o.preset && !o.byp);
    CHECK(o.band == 7);
    CHECK(o.trim == 32);
    CHECK(o.div_sel == 3);
    b.run(200e-9);  // en low: stays off
    o = b.out();
    CHECK(!o.aen && !o.lock);
}

UNIT_CASE(logic_ctrl_bias_then_search_byp) {
    Bench b;
    CtrlInputs x;
    x.en = true;
    b.set(x);
    b.run(20e-9);  // en through its synchroniser, then BIAS
    CtrlOutputs o = b.out();
    CHECK(o.aen && o.preset && o.byp && !o.cp_en && !o.oe);
    // BIAS lasts 40 cycles (133 ns): byp and preset stay high, the pump off, through SEARCH
    b.run(150e-9);
    o = b.out();
    CHECK(o.preset && o.byp && !o.cp_en);
}

UNIT_CASE(logic_ctrl_search_picks_nearest_band) {
    for (int ratio = 0; ratio < 4; ++ratio) {
        for (double scale : {0.85, 1.0, 1.12}) {
            Bench b;
            b.scale = scale;
            CHECK(cold_search(b, ratio));
            CtrlOutputs o = b.out();
            const int want = nearest_band(ratio, scale);
            if (!near_enough(o.band, ratio, scale))
                throw unit::Failure{"ratio " + std::to_string(ratio) + " scale " + unit::fmt(scale) + ": band " +
                                    std::to_string(o.band) + ", nearest " + std::to_string(want)};
            CHECK(o.cp_en && !o.preset && !o.byp && !o.cal_fail);
            CHECK(o.div_sel == ratio);
        }
    }
}

UNIT_CASE(logic_ctrl_cal_fail_out_of_reach) {
    // an oscillator at half its frequency: no band reaches 4.8 GHz
    Bench b;
    b.scale = 0.45;
    CHECK(!cold_search(b, 3));
    CtrlOutputs o = b.out();
    CHECK(o.cal_fail);
    b.follow = true;  // even a perfect fb afterwards never flags lock
    b.run(b.t + 2e-6);
    for (auto& [t, out] : b.log) CHECK(!out.lock);
    CHECK(b.out().cal_fail && !b.out().cp_en);
}

// The end band's check count may lie further from W_CHECK than a neighbour's step and still hold
// the target: a band reaches 7-12 % below its vmid frequency (tests/cases/params-{tt,ss,ff}.txt),
// up to 8.6 counts of 64 above W_CHECK. The slowest band 10 % fast at N = 10 (count 70, 6 above):
// no cal_fail, SEARCH ends at band 15 (the logic with cal_fail at 4 counts failed here). The same
// band 18 % fast (count 75-76, more than CAL_WIN = 10 above): cal_fail.
UNIT_CASE(logic_ctrl_search_end_band_within_reach) {
    {
        Bench b;
        b.scale = 3.0 * 1.10 / kVcoGHz[15];
        if (!cold_search(b, 0)) throw unit::Failure{"end band 10 % fast: cal_fail or no end of SEARCH"};
        CHECK(b.out().band == 15);
        CHECK(!b.out().cal_fail);
    }
    {
        Bench b;
        b.scale = 3.0 * 1.18 / kVcoGHz[15];
        CHECK(!cold_search(b, 0));
        CHECK(b.out().cal_fail);
    }
}

UNIT_CASE(logic_ctrl_lock_flag_and_oe) {
    Bench b;
    CHECK(cold_search(b, 3));
    b.follow = true;
    b.offset = 5e-12;
    const double t0 = b.t;
    double t_lock = -1;
    b.run(t0 + 1e-6, [&](Bench& x) {
        if (t_lock < 0 && x.out().lock) t_lock = x.t;
    });
    CHECK(t_lock > 0);
    // no wide and a matching count from the start: 16 cycles (+ the registers' latency)
    CHECK(t_lock - t0 < 25 * kTref);
    CHECK(b.out().oe && b.out().cp_en);
}

UNIT_CASE(logic_ctrl_loss_by_wide) {
    Bench b;
    CHECK(cold_search(b, 3));
    b.follow = true;
    b.run(b.t + 200e-9);
    CHECK(b.out().lock);
    // wide in 3 of 8 cycles: kept
    int k = 0;
    CtrlInputs x = b.in;
    b.run(b.t + 300e-9, [&](Bench& y) {
        x.wide = (k++ % 8) < 3;
        y.set(x);
    });
    CHECK(b.out().lock);
    // wide in 4 of 8: lost within 8 cycles
    k = 0;
    bool lost = false;
    b.run(b.t + 100e-9, [&](Bench& y) {
        x.wide = (k++ % 8) < 4;
        y.set(x);
        if (!y.out().lock) lost = true;
    });
    CHECK(lost);
}

UNIT_CASE(logic_ctrl_loss_by_count) {
    Bench b;
    CHECK(cold_search(b, 3));
    b.follow = true;
    b.run(b.t + 200e-9);
    CHECK(b.out().lock);
    // fb free at 3 % above ref (a count of 16.5 in 16 cycles): may stay; at 13 % (18): lost
    b.follow = false;
    b.t_fb = b.t + 0.1e-9;
    b.scale = 300e6 * 16 / (kVcoGHz[b.out().band] * 1e9) * 1.13;
    bool lost = false;
    b.run(b.t + 200e-9, [&](Bench& y) {
        if (!y.out().lock) lost = true;
    });
    CHECK(lost);
}

UNIT_CASE(logic_ctrl_jitter_at_read_edge_keeps_lock) {
    // fb's edge jittered +-50 ps around ref's FALLING edge (where the count is read) for 10^4
    // cycles, and around the rising edge: no loss of lock either way (R3)
    for (double centre : {0.0, kTref / 2}) {
        Bench b;
        CHECK(cold_search(b, 3));
        b.follow = true;
        b.run(b.t + 200e-9);
        CHECK(b.out().lock);
        std::uint64_t s = 12345;
        b.offset = centre;
        b.jitter = [&s] {
            s = s * 6364136223846793005ULL + 1442695040888963407ULL;
            return ((s >> 11) * (1.0 / 9007199254740992.0) - 0.5) * 100e-12;
        };
        bool lost = false;
        b.run(b.t + 1e4 * kTref, [&](Bench& y) {
            if (!y.out().lock) lost = true;
        });
        if (lost) throw unit::Failure{"lock lost with fb jittered around offset " + unit::fmt(centre)};
    }
}

UNIT_CASE(logic_ctrl_reference_loss) {
    Bench b;
    CHECK(cold_search(b, 3));
    b.follow = true;
    b.run(b.t + 300e-9);
    CHECK(b.out().lock && b.out().oe && b.out().cp_en);
    // ref stops for 1 us: lock, oe, cp_en fall while it is stopped
    b.stop_ref(1e-6);
    CtrlOutputs o = b.out();
    CHECK(!o.lock && !o.oe && !o.cp_en);
    // ref back: oe must not rise before lock is flagged anew, and lock comes back
    int oe_rises = 0;
    bool prev_oe = false, relock = false;
    b.run(b.t + 1e-6, [&](Bench& y) {
        CtrlOutputs z = y.out();
        if (z.oe && !prev_oe) ++oe_rises;
        if (z.oe && !z.lock) throw unit::Failure{"oe high without lock after the reference returned"};
        prev_oe = z.oe;
        if (z.lock) relock = true;
    });
    CHECK(relock);
    CHECK(oe_rises == 1);
}

// The pump stops within a few fb cycles of missing ref edges (R5). Locked (fb following ref), then
// `missing` ref edges left out while fb runs on, one fb edge a reference period, then ref back.
// Stepped edge by edge: fb's edge just after ref's (as at lock here) or just before it. The fb
// domain stops the pump after 3 fb cycles without a ref edge behind its two-flip-flop synchroniser:
// cp_en falls at the 4th fb edge after the first unanswered one (5th with fb just before ref, which
// then reads each ref edge a cycle later), and not at all for one or two missing edges (the PFD's
// matter); with ref back, the pump runs again at the 3rd fb edge (4th with fb before ref) when
// ref_lost (16 fb cycles) was not reached. The logic before this rule dropped cp_en only with ref_lost, at the 17th fb edge.
UNIT_CASE(logic_ctrl_pump_stops_on_missing_ref_edges) {
    for (bool fb_first : {false, true}) {
        for (int missing : {1, 2, 3, 8}) {
            const std::string name = std::string(fb_first ? "fb before ref, " : "fb after ref, ") +
                                     std::to_string(missing) + " missing ref edges";
            Bench b;
            CHECK(cold_search(b, 3));
            b.follow = true;
            b.run(b.t + 300e-9);
            CHECK(b.out().lock && b.out().cp_en);
            auto cycle = [&](bool with_ref) {
                if (fb_first) b.fb_pulse();
                if (with_ref) b.c.ref_edge(true);
                if (!fb_first) b.fb_pulse();
                if (with_ref) b.c.ref_edge(false);
            };
            for (int k = 0; k < 4; ++k) cycle(true);
            // the first unanswered fb edge is the first cycle without ref; count fb edges after it
            int fell_at = -1, back_at = -1;
            for (int k = 0; k < missing + 8; ++k) {
                const bool ref = k >= missing;
                cycle(ref);
                const bool on = b.out().cp_en;
                if (!on && fell_at < 0) fell_at = k;
                if (fell_at >= 0 && on && back_at < 0) back_at = k - missing + 1;  // fb edges with ref back
            }
            if (missing <= 2) {
                if (fell_at >= 0) throw unit::Failure{name + ": cp_en fell at fb edge " + std::to_string(fell_at)};
                continue;
            }
            const int want = fb_first ? 5 : 4;
            if (fell_at != want) throw unit::Failure{name + ": cp_en fell at fb edge " + std::to_string(fell_at) +
                                                     " after the first unanswered one (" + std::to_string(want) + " expected)"};
            if (back_at < 1 || back_at > want - 1)
                throw unit::Failure{name + ": cp_en back at the " + std::to_string(back_at) + "th fb edge after ref returned"};
        }
    }
}

// Every ratio change at the oscillator of each corner (tt, ss, ff stand-in tables), each the first
// after a cold start at the old ratio: the band is predicted from the cold search's check count
// and the bank's d0 that the search measured (register SLOPE, eighths of a band: within two bands
// of the corner's 12.9 / 18.4 / 8.5, the end count's resolution at N = 14 and 16), one check count, a step of at most one band (at most two band
// loads in RATIO: the prediction and the step), no fallback (register FALLBACKS 0), ACQUIRE at the
// nearest band within a count's resolution. The logic that predicted from a table of tt's
// first-cut oscillator fell back to the search at ss (10 -> 16, 16 -> 10) and ff (10 -> 16).
UNIT_CASE(logic_ctrl_ratio_change_predicts_band) {
    const struct {
        const char* name;
        const double* vco;
        double d0;
    } corners[] = {{"tt", kVcoGHz, 12.9}, {"ss", kVcoSsGHz, 18.4}, {"ff", kVcoFfGHz, 8.5}};
    for (const auto& k : corners) {
        for (int from = 0; from < 4; ++from) {
            for (int to = 0; to < 4; ++to) {
                if (from == to) continue;
                const std::string name = std::string(k.name) + " ratio " + std::to_string(from) + " -> " + std::to_string(to);
                Bench b;
                b.vco = k.vco;
                lock_then_change_ratio(b, from, to);
                bool dropped = false, back = false, failed = false;
                int loads = 0, band_prev = b.out().band;
                b.run(b.t + 600e-9, [&](Bench& y) {
                    CtrlOutputs z = y.out();
                    if (z.cal_fail) failed = true;
                    if (!z.lock && !z.oe) dropped = true;
                    if (dropped && !back && z.band != band_prev) ++loads;
                    band_prev = z.band;
                    if (dropped && z.cp_en && !z.preset) back = true;
                });
                if (failed) throw unit::Failure{name + ": cal_fail"};
                if (!(dropped && back)) throw unit::Failure{name + ": ACQUIRE not reached within 600 ns"};
                CtrlOutputs o = b.out();
                CHECK(o.div_sel == to);
                if (!near_enough(o.band, to, 1.0, k.vco))
                    throw unit::Failure{name + ": band " + std::to_string(o.band) + ", nearest " +
                                        std::to_string(nearest_band(to, 1.0, k.vco))};
                if (loads > 2) throw unit::Failure{name + ": " + std::to_string(loads) + " band loads in RATIO"};
                const int fallbacks = read_reg(b, 0xC);
                if (fallbacks != 0) throw unit::Failure{name + ": FALLBACKS " + std::to_string(fallbacks)};
                const double d0 = read_reg(b, 0xB) / 8.0;
                if (std::fabs(d0 - k.d0) > 2.0) throw unit::Failure{name + ": SLOPE reads d0 " + unit::fmt(d0)};
            }
        }
    }
}

UNIT_CASE(logic_ctrl_acquire_steps_and_reversal) {
    Bench b;
    CHECK(cold_search(b, 3));
    const int b0 = b.out().band;
    CtrlInputs x = b.in;
    // lo held: after the 64 ignored cycles and 8 held ones, one step slower (band + 1). wide stays
    // high until the loop follows ref (fb runs free meanwhile, within a few % of ref in these
    // bands: without wide its count alone could flag lock)
    x.lo = true;
    x.wide = true;
    b.set(x);
    b.run(b.t + 60 * kTref);
    CHECK(b.out().band == b0);
    b.run(b.t + 20 * kTref);
    CHECK(b.out().band == b0 + 1);
    // then hi held: the reverse step is refused, the band kept
    x.lo = false;
    x.hi = true;
    b.set(x);
    b.run(b.t + 200 * kTref);
    CHECK(b.out().band == b0 + 1);
    CHECK(!b.out().cal_fail);
    // stepping stopped: lock may be flagged with hi still high
    x.wide = false;
    b.set(x);
    b.follow = true;
    b.run(b.t + 100 * kTref);
    CHECK(b.out().lock);
    CHECK(b.out().band == b0 + 1);
}

UNIT_CASE(logic_ctrl_acquire_past_slowest_band_stops_then_times_out) {
    Bench b;
    b.scale = 3.0 / kVcoGHz[15];  // band 15 gives 3.0 GHz at vmid: the search picks it for N = 10
    CHECK(cold_search(b, 0));
    CHECK(b.out().band == 15);
    const double t_acq = b.t;
    CtrlInputs x = b.in;
    x.lo = true;    // vctrl at the window's low end: slower still is wanted, and there is none
    x.wide = true;  // and the loop does not lock
    b.set(x);
    b.run(b.t + 200 * kTref);
    CHECK(b.out().band == 15);  // no step past the end, no wrap
    CHECK(!b.out().cal_fail && b.out().cp_en);
    // ACQUIRE's time limit (1200 cycles): cal_fail, and never lock
    b.run(t_acq + 1150 * kTref);
    CHECK(!b.out().cal_fail);
    b.run(t_acq + 1250 * kTref);
    CHECK(b.out().cal_fail && !b.out().lock && !b.out().cp_en);
    for (auto& [t, out] : b.log) CHECK(!out.lock);
}

UNIT_CASE(logic_ctrl_acquire_end_band_may_lock) {
    // the same end band, lo high but the loop locked: stepping has stopped, so lock is flagged
    Bench b;
    b.scale = 3.0 / kVcoGHz[15];
    CHECK(cold_search(b, 0));
    CtrlInputs x = b.in;
    x.lo = true;
    b.set(x);
    b.run(b.t + 80 * kTref);  // the ignore window and 8 cycles of lo: the refused step
    b.follow = true;
    b.run(b.t + 60 * kTref);
    CHECK(b.out().lock && b.out().band == 15);
}

UNIT_CASE(logic_ctrl_watchdog_quiet_while_ref_runs) {
    // fb free at 1/2, 1, 2, 2.5 and 1/3 of ref's rate (a 1-bit toggle would alias at 1/2): cp_en
    // stays high through ACQUIRE (neither ref_lost nor the pump's stop after 3 fb cycles without a
    // ref edge, which needs fb near three times ref's rate)
    for (double ratio : {0.5, 1.0, 2.0, 2.5, 1.0 / 3}) {
        Bench b;
        CHECK(cold_search(b, 3));
        b.scale = ratio * 300e6 * 16 / (kVcoGHz[b.out().band] * 1e9);
        b.t_fb = b.t + 0.1e-9;
        bool dropped = false;
        b.run(b.t + 2e-6, [&](Bench& y) {
            if (!y.out().cp_en) dropped = true;
        });
        if (dropped) throw unit::Failure{"cp_en fell with fb at " + unit::fmt(ratio) + " x ref"};
    }
}

UNIT_CASE(logic_ctrl_register_pump_code_through_ratio_change) {
    Bench b;
    CHECK(cold_search(b, 3));
    b.follow = true;
    b.run(b.t + 200e-9);
    CHECK(b.out().icp == 6);  // the reset code of every ratio (ICP_RESET = 0x6666)
    // write the pump code of ratio 1 (N = 12): address 2
    CtrlInputs x = b.in;
    x.we = true;
    x.addr = 2;
    x.wdata = 0x0C;
    b.set(x);
    b.run(b.t + kTref);
    x.we = false;
    x.addr = 2;
    b.set(x);
    b.run(b.t + 2 * kTref);
    CHECK(b.out().rdata == 0x0C);
    CHECK(b.out().icp == 6);  // ratio 3 still in use, at its reset code
    x.ratio = 1;
    b.set(x);
    b.follow = false;
    b.t_fb = b.t + 0.1e-9;
    b.run(b.t + 20 * kTref);
    CHECK(b.out().div_sel == 1);
    CHECK(b.out().icp == 12);
    // STATUS (0x7) reads state and flags
    x.addr = 7;
    b.set(x);
    b.run(b.t + 2 * kTref);
    CHECK((b.out().rdata & 0x10) == 0);  // no lock during the ratio change
}

// The same on banks the corner files don't hold: period linear in the code with d0 = 6, 9, 13,
// 18 and 22 bands (band 0 at 5.0 GHz; steps from 3.5 to 14 % between neighbours), so that the
// prediction is not one that fits only the three corners' banks. Every change, each the first
// after a cold start: no fallback (FALLBACKS 0), ACQUIRE at the nearest band within a count's
// resolution, no cal_fail.
UNIT_CASE(logic_ctrl_ratio_change_predicts_band_on_other_banks) {
    for (double d0 : {6.0, 9.0, 13.0, 18.0, 22.0}) {
        double vco[16];
        for (int k = 0; k < 16; ++k) vco[k] = 5.0 * d0 / (k + d0);
        for (int from = 0; from < 4; ++from) {
            for (int to = 0; to < 4; ++to) {
                if (from == to) continue;
                const std::string name = "d0 " + unit::fmt(d0) + " ratio " + std::to_string(from) + " -> " + std::to_string(to);
                Bench b;
                b.vco = vco;
                lock_then_change_ratio(b, from, to);
                bool failed = false;
                b.run(b.t + 600e-9, [&](Bench& y) {
                    if (y.out().cal_fail) failed = true;
                });
                if (failed) throw unit::Failure{name + ": cal_fail"};
                CHECK(b.out().cp_en && !b.out().preset);
                if (!near_enough(b.out().band, to, 1.0, vco))
                    throw unit::Failure{name + ": band " + std::to_string(b.out().band) + ", nearest " +
                                        std::to_string(nearest_band(to, 1.0, vco))};
                const int fallbacks = read_reg(b, 0xC);
                if (fallbacks != 0) throw unit::Failure{name + ": FALLBACKS " + std::to_string(fallbacks)};
            }
        }
    }
}

// A ratio change after the oscillator has moved since its last check (the whole table 17 % slower
// once the loop locked at N = 10, as a large drift would make it): the prediction from the old
// check count lands two bands or more from the nearest band (N = 14: band 3 predicted, band 0 or 1
// needed), the check's +-1 step can't reach it, and the search falls back to the cold start's
// search from that count: a second check count (ACQUIRE 150 reference cycles or more after the
// change; the prediction's check alone ends near 115), FALLBACKS 1, no cal_fail, ACQUIRE at the
// nearest band of the moved oscillator within a count's resolution.
UNIT_CASE(logic_ctrl_ratio_change_falls_back_when_the_oscillator_moved) {
    constexpr double kMoved = 0.83;
    Bench b;
    lock_then_change_ratio(b, 0, 2);
    b.scale = kMoved;
    const double t0 = b.t;
    bool dropped = false, failed = false;
    double t_back = -1;
    b.run(b.t + 1.2e-6, [&](Bench& y) {
        CtrlOutputs z = y.out();
        if (z.cal_fail) failed = true;
        if (!z.lock && !z.oe) dropped = true;
        if (dropped && t_back < 0 && z.cp_en && !z.preset) t_back = y.t;
    });
    if (failed) throw unit::Failure{"cal_fail"};
    if (t_back < 0) throw unit::Failure{"ACQUIRE not reached"};
    if ((t_back - t0) / kTref < 150)
        throw unit::Failure{"ACQUIRE " + unit::fmt((t_back - t0) / kTref) + " cycles after the change: no second check count"};
    if (!near_enough(b.out().band, 2, kMoved))
        throw unit::Failure{"band " + std::to_string(b.out().band) + ", nearest " + std::to_string(nearest_band(2, kMoved))};
    const int fallbacks = read_reg(b, 0xC);
    if (fallbacks != 1) throw unit::Failure{"FALLBACKS " + std::to_string(fallbacks)};
}

// The fallback's own check misses too (the oscillator at 0.70 of tt's table: N = 10 in reach, no
// band reaches 4.8 GHz: band 0's count 49 of 64, more than CAL_WIN = 10 counts off): cal_fail, as
// at cold start, but only after the fallback's check count (more than 150 reference cycles after
// the change; the prediction's check alone ends near 110), and never lock afterwards.
UNIT_CASE(logic_ctrl_ratio_change_cal_fail_after_fallback) {
    Bench b;
    b.scale = 0.70;
    lock_then_change_ratio(b, 0, 3);
    const double t0 = b.t;
    double t_fail = -1;
    bool lock_after = false;
    b.run(t0 + 2e-6, [&](Bench& y) {
        CtrlOutputs z = y.out();
        if (t_fail < 0 && z.cal_fail) t_fail = y.t;
        if (t_fail >= 0 && (z.lock || z.oe || z.cp_en)) lock_after = true;
    });
    if (t_fail < 0) throw unit::Failure{"no cal_fail"};
    const double cycles = (t_fail - t0) / kTref;
    if (cycles < 150 || cycles > 400)
        throw unit::Failure{"cal_fail " + unit::fmt(cycles) + " cycles after the change (fallback: 150-400)"};
    CHECK(!lock_after);
}

// A stored band (register BAND, bit 7) two codes off the nearest band, above and below, at every
// ratio: SEARCH begins at the stored band and checks it by one count (the logic that took a stored
// band unchecked went from BIAS straight to ACQUIRE at it); the band at the end of SEARCH lies
// nearer the nearest band than the stored one, and within the check's window of the target, as
// after a ratio change's check. The right band stored: kept, with no coarse count (SEARCH ends
// sooner than a cold search).
UNIT_CASE(logic_ctrl_stored_band_checked_by_count) {
    auto store = [](Bench& b, int band) {
        b.run(b.t + 4 * kTref);  // the reset's release through its synchroniser
        CtrlInputs x = b.in;
        x.we = true;
        x.addr = 5;
        x.wdata = static_cast<std::uint8_t>(0x80 | band);
        b.set(x);
        b.run(b.t + 2 * kTref);
        x.we = false;
        x.addr = 7;
        b.set(x);
        b.run(b.t + kTref);
    };
    for (int ratio = 0; ratio < 4; ++ratio) {
        const int want = nearest_band(ratio, 1.0);
        for (int off : {-2, 2, 0}) {
            const int first = want + off;
            if (first < 0 || first > 15) continue;
            const std::string name = "ratio " + std::to_string(ratio) + " stored band " + std::to_string(first);
            Bench b;
            store(b, first);
            int band_in_search = -1;
            const double t_en = b.t;
            CtrlInputs x = b.in;
            x.en = true;
            x.ratio = ratio;
            b.set(x);
            bool seen_byp = false, done = false;
            double t_done = -1;
            b.run(t_en + 2e-6, [&](Bench& y) {
                const CtrlOutputs o = y.out();
                if (done) return;
                if (o.byp) {
                    seen_byp = true;
                    if ((o.rdata & 0x0F) == 2 && band_in_search < 0) band_in_search = o.band;
                }
                if (seen_byp && !o.byp) {
                    done = true;
                    t_done = y.t;
                }
            });
            if (!done) throw unit::Failure{name + ": SEARCH never ended"};
            if (band_in_search != first)
                throw unit::Failure{name + ": SEARCH began at band " + std::to_string(band_in_search) +
                                    " (a stored band must be checked by a count)"};
            const CtrlOutputs o = b.log.back().second;
            if (o.cal_fail) throw unit::Failure{name + ": cal_fail"};
            // after the check: nearer the nearest band than the stored one, and within 5 counts of
            // 64 of the target (RETRY_BANDS: the band no more than one band from the one the count
            // asks for, else the search follows; tt's neighbours lie 3.7-7.8 % apart)
            if (off != 0 && (std::abs(o.band - want) >= std::abs(first - want) ||
                             band_distance(o.band, ratio, 1.0) > 5.0 / 64))
                throw unit::Failure{name + ": band " + std::to_string(o.band) + " after the check, nearest " +
                                    std::to_string(want)};
            if (off == 0) {
                CHECK(o.band == first);
                // BIAS (40) + SETTLE (4) + W_CHECK (64) + the end count (SETTLE + W_COARSE = 52) + d0's
                // division (11) + the +-1 computation: under 200 cycles; a cold search adds a
                // coarse count (52) and its computation (18), and its last step runs over every band
                if ((t_done - t_en) / kTref > 200)
                    throw unit::Failure{name + ": SEARCH ended " + unit::fmt((t_done - t_en) / kTref) + " cycles after en"};
            }
        }
    }
}

// ACQUIRE's time limit runs on through locks that are lost again soon: the loop locks (fb following
// ref), `wide` then comes in 4 of 8 cycles and drops it, ACQUIRE starts again, and so on, as when
// the reference asks for a frequency just beyond the oscillator's reach
// (docs/notes/logic-acquire-time-short-locks.md). cal_fail once ACQUIRE's own cycles reach
// ACQ_LIMIT = 1200, and no lock after it. (The logic that restarted the limit at each re-entry went
// round for ever.)
UNIT_CASE(logic_ctrl_acquire_time_runs_through_short_locks) {
    Bench b;
    CHECK(cold_search(b, 3));
    CtrlInputs x0 = b.in;
    x0.addr = 7;  // rdata shows STATUS: the state in [3:0]
    b.set(x0);
    b.follow = true;
    const double t_acq = b.t;
    int locks = 0, acquire_cycles = 0;
    bool prev_lock = false;
    double t_fail = -1;
    b.run(t_acq + 3000 * kTref, [&](Bench& y) {
        const CtrlOutputs o = y.out();
        if (t_fail >= 0) {
            if (o.lock || o.oe) throw unit::Failure{"lock or oe after cal_fail"};
            return;
        }
        if (o.cal_fail) {
            t_fail = y.t;
            return;
        }
        if ((o.rdata & 0x0F) == 3) ++acquire_cycles;
        if (o.lock && !prev_lock) ++locks;
        prev_lock = o.lock;
        if (o.ready) throw unit::Failure{"READY reached"};
        // wide while locked: the loss of lock (4 of 8) drops it within a few cycles
        CtrlInputs x = y.in;
        x.wide = o.lock;
        y.set(x);
    });
    if (t_fail < 0)
        throw unit::Failure{"no cal_fail in 3000 cycles (" + std::to_string(locks) + " short locks, " +
                            std::to_string(acquire_cycles) + " cycles in ACQUIRE)"};
    if (locks < 10) throw unit::Failure{"only " + std::to_string(locks) + " short locks before cal_fail"};
    if (acquire_cycles < 1150 || acquire_cycles > 1260)
        throw unit::Failure{"cal_fail after " + std::to_string(acquire_cycles) + " cycles in ACQUIRE (limit 1200)"};
}

// Which loss restarts ACQUIRE's time: 1000 cycles of ACQUIRE with `wide` (no lock), then a lock held
// for H cycles, lost, and 400 more cycles with `wide`. A lock held LOCK_HELD = 256 cycles or more
// (H = 300) was a lock: the loss begins a new acquisition with the whole ACQ_LIMIT = 1200, so no
// cal_fail. A lock lost sooner (H = 40, READY reached all the same: the duty search takes about 31
// cycles) was not: the time runs on from 1000 and cal_fail comes within the 400 cycles.
UNIT_CASE(logic_ctrl_acquire_time_restarts_only_after_a_held_lock) {
    for (int held : {300, 40}) {
        const std::string name = "lock held " + std::to_string(held) + " cycles";
        Bench b;
        CHECK(cold_search(b, 3));
        CtrlInputs x = b.in;
        x.addr = 7;
        x.wide = true;
        b.set(x);
        b.follow = true;
        b.run(b.t + 1000 * kTref);
        if (b.out().cal_fail || b.out().lock) throw unit::Failure{name + ": cal_fail or lock in the first 1000 cycles"};
        x.wide = false;
        b.set(x);
        double t_lock = -1;
        b.run(b.t + 100 * kTref, [&](Bench& y) {
            if (t_lock < 0 && y.out().lock) t_lock = y.t;
        });
        if (t_lock < 0) throw unit::Failure{name + ": no lock"};
        b.run(t_lock + held * kTref);
        const bool was_ready = b.out().ready;
        x.wide = true;
        b.set(x);
        bool fail = false;
        b.run(b.t + 400 * kTref, [&](Bench& y) {
            if (y.out().cal_fail) fail = true;
        });
        if (!was_ready) throw unit::Failure{name + ": not READY before the loss"};
        if (held == 300 && fail) throw unit::Failure{name + ": cal_fail: the held lock's loss did not restart the time"};
        if (held == 40 && !fail) throw unit::Failure{name + ": no cal_fail: the short lock restarted the time"};
    }
}
