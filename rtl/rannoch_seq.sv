// rannoch_seq: the start-up sequencer and mode changes (docs/logic.md, "Sequence").
//
//   OFF -> BIAS -> SEARCH -> ACQUIRE -> LOCKED -> TRIM -> READY
//   RATIO (a ratio change), HOLD (the reference was lost), FAIL (calibration failed).
// With a stored band (register BAND, bit 7) SEARCH begins at it and checks it by one count
// (rannoch_search's start_check) instead of the coarse count at BAND_MID.
//
// Every output to the analog blocks and the SoC is a flip-flop loaded from the next state, so no
// output glitches on a state change (oe drives outbuf's glitch-free gate). rannoch_ctrl gates lock,
// oe and cp_en with the fb domain's ref_lost, which acts while ref is stopped.
//
// Outputs by state (1 = high):
//   state    aen preset cp_en byp oe lock ready cal_fail clr_req
//   OFF       0    0     0     0   0   0    0      0       0
//   BIAS      1    1     0     1   0   0    0      0       0
//   SEARCH    1    1     0     1   0   0    0      0       0
//   ACQUIRE   1    0     1     0   0   0    0      0       0
//   LOCKED    1    0     1     0   1   1    0      0       0
//   TRIM      1    0     1     0   1   1    0      0       0
//   READY     1    0     1     0   1   1    1      0       0
//   RATIO     1    1     0     0   0   0    0      0       0
//   HOLD      1    0     0     0   0   0    0      0       1
//   FAIL      1    1     0     0   0   0    0      1       0
module rannoch_seq #(
    parameter logic [3:0] BAND_MID    = 4'd7,
    parameter int         BIAS_CYCLES = 40,    // bias and preset settling from en (see docs)
    parameter int         OE_SETTLE   = 16,    // LOCKED: cycles of clk_out before the duty search
    parameter int         ACQ_LIMIT   = 1200,  // ACQUIRE longer than this: calibration failed
    parameter int         LOCK_HELD   = 256,   // a lock lost sooner does not restart ACQUIRE's time
    parameter bit         STORED_CHECK = 1'b1  // 1: a stored band is checked by a count; 0: taken as
                                               // given, straight to ACQUIRE (a bench instance that
                                               // starts from a band known at its corner)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,           // synchronised
    input  logic [1:0] ratio_want,   // synchronised, stable
    input  logic       ref_lost,     // synchronised into the reference domain
    // register block
    input  logic       band_fixed,
    input  logic [3:0] band_store,
    input  logic       trim_fixed,
    // band search
    output logic       search_cold,  // one-cycle pulses
    output logic       search_ratio,
    output logic       search_check,
    output logic [4:0] n_old,
    output logic [4:0] n_new,
    input  logic       search_load,
    input  logic [3:0] search_band,
    input  logic       search_done,
    input  logic       search_fail,
    // acquisition
    output logic       acq_start,    // one-cycle pulse
    input  logic       acq_step,
    input  logic [3:0] acq_band,
    // lock detector
    input  logic       lock_set,
    input  logic       loss,
    // duty search
    output logic       trim_start,   // one-cycle pulse
    input  logic       trim_busy,
    input  logic       trim_done,
    // state and outputs
    output logic [3:0] state,
    output logic [3:0] band,
    output logic [1:0] ratio_use,
    output logic       aen,
    output logic       preset,
    output logic       cp_en,
    output logic       byp,
    output logic       oe,
    output logic       lock,
    output logic       ready,
    output logic       cal_fail,
    output logic       clr_req
);
    localparam logic [3:0] OFF = 4'd0, BIAS = 4'd1, SEARCH = 4'd2, ACQUIRE = 4'd3, LOCKED = 4'd4,
                           TRIM = 4'd5, READY = 4'd6, RATIO = 4'd7, HOLD = 4'd8, FAIL = 4'd9;

    logic [3:0]  state_d;
    logic [11:0] timer;         // BIAS, LOCKED dwell
    logic [11:0] acq_t;         // cycles in ACQUIRE since the acquisition began or its last step
    logic [11:0] held_t;        // cycles since lock was flagged, up to LOCK_HELD
    logic        lock_short;    // locked, for fewer than LOCK_HELD cycles
    logic        band_valid;    // a band has been found (searched or checked) since OFF
    logic        band_given;    // BIAS began with a stored band (register BAND, bit 7)
    logic        trim_started;
    logic        ratio_change;

    function automatic logic [4:0] n_of(input logic [1:0] r);
        return 5'd10 + {2'd0, r, 1'b0};  // 10, 12, 14, 16
    endfunction

    assign ratio_change = (ratio_want != ratio_use);
    assign lock_short   = (state == LOCKED || state == TRIM || state == READY) && (held_t != 12'(LOCK_HELD));

    always_comb begin
        state_d = state;
        if (!en) begin
            state_d = OFF;
        end else if (ref_lost && state != OFF && state != HOLD && state != FAIL) begin
            state_d = HOLD;
        end else begin
            case (state)
                OFF:     state_d = BIAS;
                BIAS:    if (timer == 0) state_d = (band_given && !STORED_CHECK) ? ACQUIRE : SEARCH;
                SEARCH:  if (search_done) state_d = search_fail ? FAIL : ACQUIRE;
                ACQUIRE: if (ratio_change) state_d = RATIO;
                         else if (acq_t == 12'(ACQ_LIMIT)) state_d = FAIL;
                         else if (lock_set) state_d = LOCKED;
                LOCKED:  if (ratio_change) state_d = RATIO;
                         else if (loss) state_d = ACQUIRE;
                         else if (timer == 0) state_d = TRIM;
                TRIM:    if (ratio_change) state_d = RATIO;
                         else if (loss) state_d = ACQUIRE;
                         else if (trim_fixed || (trim_started && trim_done)) state_d = READY;
                READY:   if (ratio_change) state_d = RATIO;
                         else if (loss) state_d = ACQUIRE;
                RATIO:   if (search_done) state_d = search_fail ? FAIL : ACQUIRE;
                HOLD:    if (!ref_lost) state_d = band_valid ? ACQUIRE : BIAS;
                FAIL:    state_d = FAIL;
                default: state_d = OFF;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            acq_t        <= '0;
            held_t       <= '0;
            band         <= BAND_MID;
            band_valid   <= 1'b0;
            band_given   <= 1'b0;
            ratio_use    <= 2'd3;
            trim_started <= 1'b0;
            search_cold  <= 1'b0;
            search_ratio <= 1'b0;
            search_check <= 1'b0;
            n_old        <= 5'd16;
            n_new        <= 5'd16;
            acq_start    <= 1'b0;
            trim_start   <= 1'b0;
            aen          <= 1'b0;
            preset       <= 1'b0;
            cp_en        <= 1'b0;
            byp          <= 1'b0;
            oe           <= 1'b0;
            lock         <= 1'b0;
            ready        <= 1'b0;
            cal_fail     <= 1'b0;
            clr_req      <= 1'b0;
        end else begin
            state        <= state_d;
            search_cold  <= 1'b0;
            search_ratio <= 1'b0;
            search_check <= 1'b0;
            acq_start    <= 1'b0;
            trim_start   <= 1'b0;

            // timer: loaded on entering a timed state, else counting
            if (state_d != state) begin
                case (state_d)
                    BIAS:    timer <= 12'(BIAS_CYCLES - 1);
                    LOCKED:  timer <= 12'(OE_SETTLE - 1);
                    default: timer <= '0;
                endcase
            end else if (timer != 0) begin
                timer <= timer - 12'd1;
            end

            // ACQUIRE's time: restarted when an acquisition begins (after SEARCH, RATIO, HOLD, or a
            // loss of a lock held LOCK_HELD cycles or more) and by each band step. A lock lost
            // sooner was no lock: the time runs on, so a target that the oscillator misses by less
            // than the lock flag can see in W_LOCK cycles ends in FAIL instead of an endless round
            // of short locks (docs/notes/logic-acquire-time-short-locks.md).
            if (state_d == ACQUIRE && state != ACQUIRE && !lock_short) begin
                acq_t <= '0;
            end else if (state == ACQUIRE) begin
                if (acq_step) acq_t <= '0;  // each band step restarts the time allowed
                else if (acq_t != 12'(ACQ_LIMIT)) acq_t <= acq_t + 12'd1;
            end
            // the lock's age, from the flag
            if (state_d == LOCKED && state != LOCKED) held_t <= '0;
            else if (lock_short) held_t <= held_t + 12'd1;

            // actions on entering a state
            if (state_d != state) begin
                case (state_d)
                    OFF: band_valid <= 1'b0;
                    BIAS: begin
                        ratio_use  <= ratio_want;
                        band       <= band_fixed ? band_store : BAND_MID;
                        band_valid <= band_fixed && !STORED_CHECK;
                        band_given <= band_fixed;
                    end
                    // a band given in BIAS is checked by a count, else searched
                    SEARCH: if (band_given) search_check <= 1'b1;
                            else search_cold <= 1'b1;
                    ACQUIRE: acq_start <= 1'b1;
                    RATIO: begin
                        search_ratio <= 1'b1;
                        n_old        <= n_of(ratio_use);
                        n_new        <= n_of(ratio_want);
                        ratio_use    <= ratio_want;
                    end
                    TRIM: trim_started <= 1'b0;
                    default: ;
                endcase
            end
            if (state == SEARCH && search_done && !search_fail) band_valid <= 1'b1;
            // the ratio pins settle through their synchronisers while BIAS runs
            if (state == BIAS) ratio_use <= ratio_want;

            // the band in use
            if (search_load && (state == SEARCH || state == RATIO)) band <= search_band;
            else if (acq_step && state == ACQUIRE) band <= acq_band;

            // the duty search is started once the previous one (maybe cut short) has ended
            if (state == TRIM && !trim_fixed && !trim_started && !trim_busy) begin
                trim_start   <= 1'b1;
                trim_started <= 1'b1;
            end

            // outputs, from the next state
            aen      <= (state_d != OFF);
            preset   <= (state_d == BIAS) || (state_d == SEARCH) || (state_d == RATIO) || (state_d == FAIL);
            cp_en    <= (state_d == ACQUIRE) || (state_d == LOCKED) || (state_d == TRIM) || (state_d == READY);
            byp      <= (state_d == BIAS) || (state_d == SEARCH);
            oe       <= (state_d == LOCKED) || (state_d == TRIM) || (state_d == READY);
            lock     <= (state_d == LOCKED) || (state_d == TRIM) || (state_d == READY);
            ready    <= (state_d == READY);
            cal_fail <= (state_d == FAIL);
            clr_req  <= (state_d == HOLD);
        end
    end
endmodule
