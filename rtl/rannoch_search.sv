// rannoch_search: band search (state SEARCH) and the band prediction of a ratio change (review R2).
//
// The arithmetic is the band bank's law (rannoch_band_calc: the period linear in the band code,
// T(b) = T_u (b + d0)), with d0 measured at the corner by the search itself (rannoch_slope), not
// taken from a table made at design time (docs/logic.md, "The band bank's law and the prediction").
// Every count is made with preset holding vctrl at vmid and the pump off.
//
// Cold start (start_cold):
//   1. band BAND_MID; after SETTLE cycles, count fb over W_COARSE reference cycles: C1;
//   2. the band computed from C1 with the d0 in hand (D0_DESIGN from reset), every band: b2;
//   3. after SETTLE cycles, a check count over W_CHECK cycles at b2: C2 (the last check, kept);
//   4. the end count: band 0 when b2 >= BAND_MID, else band 15 (the end farther from b2); after
//      SETTLE cycles, count over W_COARSE: CF; d0 from (b2, C2) and (the end, CF) (rannoch_slope);
//   5. the band computed from C2 with that d0, every band; cal_fail when even that band leaves
//      the count more than CAL_WIN counts from W_CHECK (an end band may hold the target near its
//      window's end, 12 % from its vmid frequency at ff: docs/logic.md).
// Stored band (start_check: the register BAND's band, given for a cold start): steps 3 and 4 at
// that band, then the nearest among it and its two neighbours (a step of at most 1); when that
// band lies more than RETRY_BANDS bands from the band the count asks for, the fallback below; a
// band stored at another temperature, supply or ratio may lie bands away
// (docs/notes/logic-stored-band-check.md).
// Ratio change (start_ratio), preset on and the pump off, the new modulus already selected:
//   1. the band predicted from the last check (its band b, count C over W_CHECK at N_old), d0 and
//      the new N: the band x with C N_old (b + d0) = W_CHECK N_new (x + d0), every band (with no
//      check made since reset, the band in use taken as right at N_old);
//   2. after PRESET_CYCLES (vctrl back at vmid, the new modulus loaded), a check count at x (kept
//      as the last check), and the nearest among x and its two neighbours;
//   3. when that band lies more than RETRY_BANDS bands from the band the count asks for (the
//      prediction missed by two bands or more), the fallback: the band computed from that count
//      over every band, after SETTLE cycles a second check count and the +-1 step; cal_fail only
//      when that check misses by more than CAL_WIN counts. The fallbacks since reset are counted
//      (register FALLBACKS): with d0 measured at the corner a prediction lands within one band
//      (docs/logic.md), so a fallback marks an oscillator that moved since its last check.
// A count is the difference of two reads of rannoch_count_read W cycles apart: exactly W at lock.
module rannoch_search #(
    parameter logic [3:0] BAND_MID      = 4'd7,
    parameter int         W_COARSE      = 48,
    parameter int         W_CHECK       = 64,
    parameter int         SETTLE        = 4,
    parameter int         PRESET_CYCLES = 24,
    parameter int         CAL_WIN       = 10,
    parameter int         RETRY_BANDS   = 1,
    parameter logic [8:0] D0_DESIGN     = 9'd208
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start_cold,   // one-cycle pulse
    input  logic       start_ratio,  // one-cycle pulse
    input  logic       start_check,  // one-cycle pulse: check the band in use (a stored band)
    input  logic [3:0] band_now,     // the band in use when start_ratio or start_check comes
    input  logic [4:0] n_old,        // 10, 12, 14, 16: a ratio change's old and new N
    input  logic [4:0] n_new,
    input  logic [4:0] n_use,        // the N in use (that of every count)
    input  logic [7:0] count,        // rannoch_count_read
    output logic       band_load,    // one-cycle pulse: the band in use becomes band_val
    output logic [3:0] band_val,
    output logic       done,         // one-cycle pulse; fail valid with it
    output logic       fail,
    output logic [7:0] check_count,  // the last check count (register COUNT)
    output logic [8:0] d0,           // the bank's d0 in use, sixteenths of a band (register SLOPE)
    output logic [7:0] fallbacks     // checks that fell back to the search since reset (saturating)
);
    localparam logic [2:0] S_IDLE = 3'd0, S_WAIT = 3'd1, S_COUNT = 3'd2, S_CALC = 3'd3,
                           S_SLOPE = 3'd4, S_DONE = 3'd5;
    localparam logic [1:0] K_COARSE = 2'd0, K_CHECK = 2'd1, K_END = 2'd2;
    localparam logic [1:0] C_COARSE = 2'd0, C_PREDICT = 2'd1, C_STEP = 2'd2, C_FALLBACK = 2'd3;
    localparam logic [6:0] WC = 7'(W_COARSE);
    localparam logic [6:0] WK = 7'(W_CHECK);

    logic [2:0]  st;
    logic [1:0]  kind;       // the count under way
    logic [1:0]  ckind;      // the computation under way
    logic        retry;      // a missed first check may fall back to the search
    logic        slope_due;  // an end count follows the check (SEARCH)
    logic        all_final;  // the last step over every band (cold start), else +-1
    logic [7:0]  timer;
    logic [7:0]  snap, c;
    logic [3:0]  band_chk;   // the band of the check count
    logic        far_fast;   // the end count at band 0 (else 15)
    logic [7:0]  c_end;

    // the last check: band, count over W_CHECK, and its N
    logic [3:0]  obs_band;
    logic [7:0]  obs_count;
    logic [4:0]  obs_n;
    logic        obs_valid;

    // band_calc operands
    logic        calc_start, calc_done;
    logic [11:0] calc_a;
    logic [3:0]  calc_b;
    logic [10:0] calc_bw;
    logic [3:0]  calc_first, calc_last;
    logic [3:0]  calc_best;
    logic [22:0] calc_err;

    rannoch_band_calc u_calc (
        .clk(clk), .rst_n(rst_n), .start(calc_start), .a(calc_a), .b(calc_b), .bw(calc_bw),
        .d0(d0), .first(calc_first), .last(calc_last), .done(calc_done), .best(calc_best),
        .best_err(calc_err));

    logic slope_start, slope_done;
    rannoch_slope #(.W_FAR(W_COARSE), .W_CHK(W_CHECK), .D0_DESIGN(D0_DESIGN)) u_slope (
        .clk(clk), .rst_n(rst_n), .start(slope_start), .far_fast(far_fast), .c_far(c_end),
        .b_chk(band_chk), .c_chk(obs_count), .done(slope_done), .d0(d0));

    // The limits of a check's step, in calc_err's units (16 W_CHECK x the distance in bands;
    // calc_err / (16 x + d0) is the distance in counts): more than RETRY_BANDS bands from the
    // band the count asks for falls back to the search (first check only); more than CAL_WIN
    // counts from W_CHECK at the chosen band raises cal_fail (last check).
    localparam logic [22:0] RETRY_LIMIT = 23'(16 * W_CHECK * RETRY_BANDS);
    logic [22:0] cal_limit;
    assign cal_limit = 23'(CAL_WIN) * 23'({1'b0, calc_best, 4'd0} + {1'b0, d0});

    assign c = count - snap;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st          <= S_IDLE;
            kind        <= K_COARSE;
            ckind       <= C_COARSE;
            retry       <= 1'b0;
            slope_due   <= 1'b0;
            all_final   <= 1'b0;
            timer       <= '0;
            snap        <= '0;
            band_chk    <= BAND_MID;
            far_fast    <= 1'b0;
            c_end       <= '0;
            obs_band    <= BAND_MID;
            obs_count   <= '0;
            obs_n       <= 5'd16;
            obs_valid   <= 1'b0;
            band_load   <= 1'b0;
            band_val    <= BAND_MID;
            done        <= 1'b0;
            fail        <= 1'b0;
            check_count <= '0;
            fallbacks   <= '0;
            calc_start  <= 1'b0;
            calc_a      <= '0;
            calc_b      <= '0;
            calc_bw     <= '0;
            calc_first  <= '0;
            calc_last   <= '0;
            slope_start <= 1'b0;
        end else begin
            band_load   <= 1'b0;
            done        <= 1'b0;
            calc_start  <= 1'b0;
            slope_start <= 1'b0;
            if (start_cold) begin
                band_load <= 1'b1;
                band_val  <= BAND_MID;
                band_chk  <= BAND_MID;
                kind      <= K_COARSE;
                retry     <= 1'b0;
                slope_due <= 1'b1;
                all_final <= 1'b1;
                fail      <= 1'b0;
                timer     <= 8'(SETTLE);
                st        <= S_WAIT;
            end else if (start_check) begin
                band_load <= 1'b1;
                band_val  <= band_now;
                band_chk  <= band_now;
                kind      <= K_CHECK;
                retry     <= 1'b1;
                slope_due <= 1'b1;
                all_final <= 1'b0;
                fail      <= 1'b0;
                timer     <= 8'(SETTLE);
                st        <= S_WAIT;
            end else if (start_ratio) begin
                // the prediction: from the last check, or (none yet) the band in use taken as right
                calc_start <= 1'b1;
                calc_a     <= obs_valid ? 12'(obs_count) * 12'(obs_n) : 12'(WK) * 12'(n_old);
                calc_b     <= obs_valid ? obs_band : band_now;
                calc_bw    <= 11'(WK) * 11'(n_new);
                calc_first <= 4'd0;
                calc_last  <= 4'd15;
                ckind      <= C_PREDICT;
                kind       <= K_CHECK;
                retry      <= 1'b1;
                slope_due  <= 1'b0;
                all_final  <= 1'b0;
                fail       <= 1'b0;
                st         <= S_CALC;
            end else begin
                case (st)
                    S_WAIT: begin
                        if (timer == 0) begin
                            snap  <= count;
                            timer <= (kind == K_CHECK) ? 8'(W_CHECK - 1) : 8'(W_COARSE - 1);
                            st    <= S_COUNT;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end
                    S_COUNT: begin
                        if (timer != 0) begin
                            timer <= timer - 8'd1;
                        end else if (kind == K_COARSE) begin
                            calc_start <= 1'b1;
                            calc_a     <= {4'd0, c};
                            calc_b     <= BAND_MID;
                            calc_bw    <= 11'(WC);
                            calc_first <= 4'd0;
                            calc_last  <= 4'd15;
                            ckind      <= C_COARSE;
                            st         <= S_CALC;
                        end else if (kind == K_CHECK) begin
                            check_count <= c;
                            obs_band    <= band_chk;
                            obs_count   <= c;
                            obs_n       <= n_use;
                            obs_valid   <= 1'b1;
                            if (slope_due) begin
                                // the end count, at the end farther from the check band
                                far_fast  <= (band_chk >= BAND_MID);
                                band_load <= 1'b1;
                                band_val  <= (band_chk >= BAND_MID) ? 4'd0 : 4'd15;
                                kind      <= K_END;
                                timer     <= 8'(SETTLE);
                                st        <= S_WAIT;
                            end else begin
                                calc_start <= 1'b1;
                                calc_a     <= {4'd0, c};
                                calc_b     <= band_chk;
                                calc_bw    <= 11'(WK);
                                calc_first <= (band_chk == 4'd0) ? 4'd0 : band_chk - 4'd1;
                                calc_last  <= (band_chk == 4'd15) ? 4'd15 : band_chk + 4'd1;
                                ckind      <= C_STEP;
                                st         <= S_CALC;
                            end
                        end else begin
                            c_end       <= c;
                            slope_start <= 1'b1;
                            st          <= S_SLOPE;
                        end
                    end
                    S_SLOPE: if (slope_done) begin
                        // the check's step with the d0 just measured
                        calc_start <= 1'b1;
                        calc_a     <= {4'd0, obs_count};
                        calc_b     <= band_chk;
                        calc_bw    <= 11'(WK);
                        calc_first <= (all_final || band_chk == 4'd0) ? 4'd0 : band_chk - 4'd1;
                        calc_last  <= (all_final || band_chk == 4'd15) ? 4'd15 : band_chk + 4'd1;
                        ckind      <= C_STEP;
                        st         <= S_CALC;
                    end
                    S_CALC: if (calc_done) begin
                        case (ckind)
                            C_PREDICT: begin
                                band_load <= 1'b1;
                                band_val  <= calc_best;
                                band_chk  <= calc_best;
                                timer     <= 8'(PRESET_CYCLES);
                                st        <= S_WAIT;
                            end
                            C_COARSE: begin
                                band_load <= 1'b1;
                                band_val  <= calc_best;
                                band_chk  <= calc_best;
                                kind      <= K_CHECK;
                                timer     <= 8'(SETTLE);
                                st        <= S_WAIT;
                            end
                            C_STEP: begin
                                if (retry && (calc_err > RETRY_LIMIT)) begin
                                    // fallback: the same count over every band
                                    retry      <= 1'b0;
                                    fallbacks  <= (fallbacks == 8'hFF) ? fallbacks : fallbacks + 8'd1;
                                    calc_start <= 1'b1;
                                    calc_first <= 4'd0;
                                    calc_last  <= 4'd15;
                                    ckind      <= C_FALLBACK;
                                end else begin
                                    band_load <= 1'b1;
                                    band_val  <= calc_best;
                                    fail      <= (calc_err > cal_limit);
                                    st        <= S_DONE;
                                end
                            end
                            default: begin  // C_FALLBACK: a second check at the computed band
                                band_load <= 1'b1;
                                band_val  <= calc_best;
                                band_chk  <= calc_best;
                                kind      <= K_CHECK;
                                slope_due <= 1'b0;
                                all_final <= 1'b0;
                                timer     <= 8'(SETTLE);
                                st        <= S_WAIT;
                            end
                        endcase
                    end
                    S_DONE: begin
                        done <= 1'b1;
                        st   <= S_IDLE;
                    end
                    default: st <= S_IDLE;
                endcase
            end
        end
    end
endmodule
