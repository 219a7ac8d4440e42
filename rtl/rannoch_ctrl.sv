// rannoch_ctrl: the logic of rannoch-clock (docs/logic.md): start-up sequencer, band search,
// lock and loss of lock, reference watchdog, ratio changes, duty trim and the register block.
//
// Clocks: clk_ref (refbuf's ref, 300 MHz) runs everything but the feedback counter and the
// watchdog's sampling side, which clk_fb (fbdiv's fb) runs. rst_n asserts at once and is released
// in step with each clock (rannoch_rst_sync). The SoC's en and ratio pins are synchronised here;
// the register port is in the reference domain; wide, lo and hi come from blocks clocked by ref
// and are registered once.
//
// Timing parameters and the band bank's law that the search and the ratio change's prediction use
// are derived in docs/logic.md.
module rannoch_ctrl #(
    parameter logic [3:0]   BAND_MID      = 4'd7,
    parameter int           W_COARSE      = 48,    // coarse count window, reference cycles
    parameter int           W_CHECK       = 64,    // check count window
    parameter int           W_LOCK        = 16,    // lock flag: cycles with no wide and a match
    parameter int           SETTLE        = 4,     // after a band change, before a count
    parameter int           CAL_WIN       = 10,    // last check: counts from W_CHECK a band can still reach
    parameter int           RETRY_BANDS   = 1,     // a first check whose step leaves the band further off (bands) searches again, once
    parameter logic [8:0]   D0_DESIGN     = 9'd208, // the band bank's d0 until the search measures it (13.0 bands, tt's bank)
    parameter int           BIAS_CYCLES   = 40,    // bias and preset settling from en
    parameter int           PRESET_CYCLES = 24,    // ratio change: preset settling and modulus load
    parameter int           IGNORE        = 64,    // ACQUIRE: lo/hi ignored after release or a step
    parameter int           HOLD          = 8,     // ACQUIRE: lo/hi held this long steps the band
    parameter int           OE_SETTLE     = 16,    // LOCKED: clk_out runs this long before the trim
    parameter int           ACQ_LIMIT     = 1200,  // ACQUIRE longer than this: calibration failed
    parameter int           LOCK_HELD     = 256,   // a lock lost sooner does not restart ACQUIRE's time
    parameter bit           STORED_CHECK  = 1'b1,  // a stored band checked by a count (0: taken as given)
    parameter int           WATCH_LIMIT   = 16,    // fb cycles with no ref edge: reference lost
    parameter int           WATCH_GAP     = 3,     // fb cycles with no ref edge: the pump stops (cp_en)
    parameter logic [15:0]  ICP_RESET     = 16'h6666  // pump code per ratio (nibble k: ratio k); code 6 = 15 uA, from the loop model (docs/notes/loop-design-filter.md)
) (
    input  logic       clk_ref,
    input  logic       clk_fb,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] ratio,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       wide,
    input  logic       lo,
    input  logic       hi,
    input  logic       dec,
    output logic [7:0] rdata,
    output logic       lock,
    output logic       ready,
    output logic       cal_fail,
    output logic       aen,
    output logic [3:0] band,
    output logic [3:0] icp,
    output logic [5:0] trim,
    output logic [1:0] div_sel,
    output logic       preset,
    output logic       cp_en,
    output logic       byp,
    output logic       oe,
    output logic       chop,
    output logic       dclk
);
    // ---- resets
    logic rst_ref_n, rst_fb_n;
    rannoch_rst_sync u_rst_ref (.clk(clk_ref), .rst_n(rst_n), .rst_n_sync(rst_ref_n));
    rannoch_rst_sync u_rst_fb  (.clk(clk_fb),  .rst_n(rst_n), .rst_n_sync(rst_fb_n));

    // ---- SoC pins into the reference domain
    logic       en_s;
    logic [1:0] ratio_s, ratio_prev, ratio_pins, ratio_want;
    rannoch_sync u_en_sync     (.clk(clk_ref), .rst_n(rst_ref_n), .d(en),       .q(en_s));
    rannoch_sync #(.RESET_VALUE(1'b1)) u_ratio_sync0
        (.clk(clk_ref), .rst_n(rst_ref_n), .d(ratio[0]), .q(ratio_s[0]));
    rannoch_sync #(.RESET_VALUE(1'b1)) u_ratio_sync1
        (.clk(clk_ref), .rst_n(rst_ref_n), .d(ratio[1]), .q(ratio_s[1]));

    // ratio pins: taken once two synchronised samples agree (the two bits may cross apart)
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ratio_prev <= 2'd3;
            ratio_pins <= 2'd3;
        end else begin
            ratio_prev <= ratio_s;
            if (ratio_s == ratio_prev) ratio_pins <= ratio_s;
        end
    end

    // analog flags, registered
    logic wide_q, lo_q, hi_q;
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            wide_q <= 1'b0;
            lo_q   <= 1'b0;
            hi_q   <= 1'b0;
        end else begin
            wide_q <= wide;
            lo_q   <= lo;
            hi_q   <= hi;
        end
    end

    // ---- feedback count
    logic [7:0] fb_gray, count;
    rannoch_fb_count #(.WIDTH(8)) u_fb_count (.clk_fb(clk_fb), .rst_n(rst_fb_n), .gray(fb_gray));
    rannoch_count_read #(.WIDTH(8)) u_count_read (.clk_ref(clk_ref), .rst_n(rst_ref_n), .gray(fb_gray),
                                                  .count(count));

    // ---- reference watchdog
    logic ref_lost_fb, ref_gap_fb, ref_lost_s, clr_req;
    rannoch_watchdog #(.LIMIT(WATCH_LIMIT), .GAP(WATCH_GAP)) u_watchdog (
        .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .clk_fb(clk_fb), .rst_fb_n(rst_fb_n),
        .clr_req(clr_req), .ref_lost(ref_lost_fb), .ref_gap(ref_gap_fb));
    rannoch_sync u_lost_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(ref_lost_fb), .q(ref_lost_s));

    // ---- registers
    logic [1:0]  ratio_reg, ratio_use;
    logic        ratio_sel;
    logic [15:0] icp_codes;
    logic [3:0]  band_store, state, band_q;
    logic        band_fixed, trim_fixed;
    logic [5:0]  trim_store, trim_out, flip0, flip1;
    logic [7:0]  check_count, fallbacks;
    logic [8:0]  d0;
    logic        lock_q, ready_q, cal_fail_q, oe_q, cp_en_q;

    assign ratio_want = ratio_sel ? ratio_reg : ratio_pins;

    rannoch_regs #(.ICP_RESET(ICP_RESET)) u_regs (
        .clk(clk_ref), .rst_n(rst_ref_n), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
        .ratio_reg(ratio_reg), .ratio_sel(ratio_sel), .icp_codes(icp_codes),
        .band_store(band_store), .band_fixed(band_fixed), .trim_store(trim_store),
        .trim_fixed(trim_fixed), .ratio_use(ratio_use), .band_use(band_q), .trim_use(trim),
        .state(state), .lock(lock), .ready(ready), .cal_fail(cal_fail), .ref_lost(ref_lost_s),
        .flip0(flip0), .flip1(flip1), .check_count(check_count), .d0(d0), .fallbacks(fallbacks));

    // ---- band search
    logic       search_cold, search_ratio, search_check, search_load, search_done, search_fail;
    logic [3:0] search_band;
    logic [4:0] n_old, n_new, n_use;
    assign n_use = 5'd10 + {2'd0, ratio_use, 1'b0};  // 10, 12, 14, 16
    rannoch_search #(
        .BAND_MID(BAND_MID), .W_COARSE(W_COARSE), .W_CHECK(W_CHECK), .SETTLE(SETTLE),
        .PRESET_CYCLES(PRESET_CYCLES), .CAL_WIN(CAL_WIN), .RETRY_BANDS(RETRY_BANDS),
        .D0_DESIGN(D0_DESIGN)
    ) u_search (
        .clk(clk_ref), .rst_n(rst_ref_n), .start_cold(search_cold), .start_ratio(search_ratio),
        .start_check(search_check),
        .band_now(band_q), .n_old(n_old), .n_new(n_new), .n_use(n_use), .count(count),
        .band_load(search_load), .band_val(search_band), .done(search_done), .fail(search_fail),
        .check_count(check_count), .d0(d0), .fallbacks(fallbacks));

    // ---- acquisition
    logic       acq_start, acq_step, acq_allow;
    logic [3:0] acq_band;
    rannoch_acquire #(.IGNORE(IGNORE), .HOLD(HOLD)) u_acquire (
        .clk(clk_ref), .rst_n(rst_ref_n), .start(acq_start), .active(state == 4'd3),
        .lo(lo_q), .hi(hi_q), .band(band_q), .step(acq_step), .band_next(acq_band),
        .allow(acq_allow));

    // ---- lock detector
    logic lock_set, loss;
    rannoch_lock_det #(.W_LOCK(W_LOCK)) u_lock_det (
        .clk(clk_ref), .rst_n(rst_ref_n), .acquire(state == 4'd3),
        .locked(state == 4'd4 || state == 4'd5 || state == 4'd6), .allow(acq_allow),
        .wide(wide_q), .count(count), .lock_set(lock_set), .loss(loss));

    // ---- duty trim
    logic trim_start, trim_busy, trim_done;
    rannoch_trim u_trim (
        .clk(clk_ref), .rst_n(rst_ref_n), .start(trim_start), .dec(dec), .trim(trim_out),
        .chop(chop), .dclk(dclk), .busy(trim_busy), .done(trim_done), .flip0(flip0),
        .flip1(flip1));

    // ---- sequencer
    rannoch_seq #(
        .BAND_MID(BAND_MID), .BIAS_CYCLES(BIAS_CYCLES), .OE_SETTLE(OE_SETTLE), .ACQ_LIMIT(ACQ_LIMIT),
        .LOCK_HELD(LOCK_HELD), .STORED_CHECK(STORED_CHECK)
    ) u_seq (
        .clk(clk_ref), .rst_n(rst_ref_n), .en(en_s), .ratio_want(ratio_want), .ref_lost(ref_lost_s),
        .band_fixed(band_fixed), .band_store(band_store), .trim_fixed(trim_fixed),
        .search_cold(search_cold), .search_ratio(search_ratio), .search_check(search_check),
        .n_old(n_old), .n_new(n_new),
        .search_load(search_load), .search_band(search_band), .search_done(search_done),
        .search_fail(search_fail), .acq_start(acq_start), .acq_step(acq_step),
        .acq_band(acq_band), .lock_set(lock_set), .loss(loss),
        .trim_start(trim_start), .trim_busy(trim_busy), .trim_done(trim_done), .state(state),
        .band(band_q), .ratio_use(ratio_use), .aen(aen), .preset(preset), .cp_en(cp_en_q),
        .byp(byp), .oe(oe_q), .lock(lock_q), .ready(ready_q), .cal_fail(cal_fail_q),
        .clr_req(clr_req));

    // ---- outputs. lock, ready, oe and cp_en fall with the fb domain's ref_lost at once (ref may
    // be stopped, and the reference domain with it); each is an AND of flip-flops, which cannot
    // glitch high: the sequencer lowers oe_q before ref_lost is released. cp_en also falls with
    // ref_gap, WATCH_GAP fb cycles into a reference gap, so that the pump stops before the dn
    // pulse that fb's first unanswered edge starts has moved vctrl far; ref_gap falls with the
    // first ref edge seen (a gap shorter than WATCH_LIMIT then ends with the pump on again).
    assign lock     = lock_q  & ~ref_lost_fb;
    assign ready    = ready_q & ~ref_lost_fb;
    assign oe       = oe_q    & ~ref_lost_fb;
    assign cp_en    = cp_en_q & ~ref_lost_fb & ~ref_gap_fb;
    assign cal_fail = cal_fail_q;
    assign band     = band_q;
    assign div_sel  = ratio_use;
    assign icp      = icp_codes[ratio_use*4 +: 4];
    assign trim     = trim_fixed ? trim_store : trim_out;
endmodule
