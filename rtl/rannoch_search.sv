// rannoch_search: band search (state SEARCH) and the band prediction of a ratio change (review R2).
//
// Cold start (start_cold), with preset holding vctrl at vmid and the pump off:
//   1. band BAND_MID; after SETTLE cycles, count fb over W_COARSE reference cycles: C1;
//   2. the band computed from C1 and the band-ratio table (rannoch_band_calc, every band);
//   3. after SETTLE cycles, a check count over W_CHECK cycles at that band: C2;
//   4. the nearest centre among the band and its two neighbours (a step of at most 1), and
//      cal_fail when even that band leaves the count more than CAL_WIN counts from W_CHECK: the
//      most that a band's own reach in vctrl can make up (an end band may hold the target near
//      its window's end, 12 % from its vmid frequency at ff: docs/logic.md).
// Ratio change (start_ratio), preset on and the pump off, the new modulus already selected:
//   1. the band predicted from the present one, the old and new N and the table (every band);
//   2. after PRESET_CYCLES (vctrl back at vmid, the new modulus loaded), steps 3 and 4 above;
//   3. when that check misses by more than RETRY_WIN counts, the cold start's search from the
//      predicted band instead of cal_fail: its check count (W_CHECK >= W_COARSE, at vmid with the
//      pump off, as a coarse count is) serves as the coarse count, the band is computed from it
//      over every band, and steps 3 and 4 above follow; cal_fail only when that check misses by
//      more than CAL_WIN.
//      The table is the oscillator's at tt: at another corner the bands' spacing differs, and the
//      prediction over a large change can land two or more bands off, out of the ±1 step's reach
//      (docs/notes/logic-relock-fallback.md).
// A stored band (start_check: the register BAND's band, given for a cold start), preset on and
// the pump off, vctrl at vmid since BIAS: the band is checked as a ratio change's prediction is
// (steps 3 and 4 above and the fallback of 3), never trusted unchecked: a band stored at another
// temperature, supply or ratio may lie bands away (docs/notes/logic-stored-band-check.md).
// A count is the difference of two reads of rannoch_count_read W cycles apart: exactly W at lock.
module rannoch_search #(
    parameter logic [159:0] BAND_RATIO    = 160'd0,
    parameter logic [3:0]   BAND_MID      = 4'd7,
    parameter int           W_COARSE      = 48,
    parameter int           W_CHECK       = 64,
    parameter int           SETTLE        = 4,
    parameter int           PRESET_CYCLES = 24,
    parameter int           CAL_WIN       = 10,
    parameter int           RETRY_WIN     = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start_cold,   // one-cycle pulse
    input  logic       start_ratio,  // one-cycle pulse
    input  logic       start_check,  // one-cycle pulse: check the band in use (a stored band)
    input  logic [3:0] band_now,     // the band in use when start_ratio or start_check comes
    input  logic [4:0] n_old,        // 10, 12, 14, 16
    input  logic [4:0] n_new,
    input  logic [7:0] count,        // rannoch_count_read
    output logic       band_load,    // one-cycle pulse: the band in use becomes band_val
    output logic [3:0] band_val,
    output logic       done,         // one-cycle pulse; fail valid with it
    output logic       fail,
    output logic [7:0] check_count   // C2 of the last check (register COUNT)
);
    localparam logic [2:0] S_IDLE = 3'd0, S_WAIT = 3'd1, S_COUNT = 3'd2, S_CALC = 3'd3,
                           S_PREDICT = 3'd4, S_DONE = 3'd5;

    logic [2:0]  st;
    logic        checking;   // the count under way is the check count (else the coarse one)
    logic [7:0]  timer;
    logic [7:0]  snap;
    logic [3:0]  band_chk;   // the band of the check count
    logic        retry;      // a missed check may fall back to the search (ratio change only)

    // band_calc operands
    logic        calc_start, calc_done;
    logic [7:0]  calc_a;
    logic [17:0] calc_target;
    logic [3:0]  calc_first, calc_last;
    logic [3:0]  calc_best;
    logic [17:0] calc_err;

    rannoch_band_calc #(.BAND_RATIO(BAND_RATIO)) u_calc (
        .clk(clk), .rst_n(rst_n), .start(calc_start), .a(calc_a), .target(calc_target),
        .first(calc_first), .last(calc_last), .done(calc_done), .best(calc_best),
        .best_err(calc_err));

    function automatic logic [9:0] ratio_of(input logic [3:0] b);
        return BAND_RATIO[b*10 +: 10];
    endfunction

    // The limits of a check, in the units of calc_err (x r[band_chk]): RETRY_WIN counts, beyond
    // which the first check searches again from its own count; CAL_WIN counts, beyond which the
    // last check raises cal_fail.
    logic [17:0] cal_limit, retry_limit;
    assign cal_limit   = 18'(CAL_WIN) * {8'd0, ratio_of(band_chk)};
    assign retry_limit = 18'(RETRY_WIN) * {8'd0, ratio_of(band_chk)};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st          <= S_IDLE;
            checking    <= 1'b0;
            timer       <= '0;
            snap        <= '0;
            band_chk    <= BAND_MID;
            retry       <= 1'b0;
            band_load   <= 1'b0;
            band_val    <= BAND_MID;
            done        <= 1'b0;
            fail        <= 1'b0;
            check_count <= '0;
            calc_start  <= 1'b0;
            calc_a      <= '0;
            calc_target <= '0;
            calc_first  <= '0;
            calc_last   <= '0;
        end else begin
            band_load  <= 1'b0;
            done       <= 1'b0;
            calc_start <= 1'b0;
            if (start_cold) begin
                band_load <= 1'b1;
                band_val  <= BAND_MID;
                band_chk  <= BAND_MID;
                checking  <= 1'b0;
                retry     <= 1'b0;
                fail      <= 1'b0;
                timer     <= 8'(SETTLE);
                st        <= S_WAIT;
            end else if (start_ratio) begin
                calc_start  <= 1'b1;
                calc_a      <= {3'd0, n_old};
                calc_target <= n_new * ratio_of(band_now);
                calc_first  <= 4'd0;
                calc_last   <= 4'd15;
                checking    <= 1'b1;
                retry       <= 1'b1;
                fail        <= 1'b0;
                st          <= S_PREDICT;
            end else if (start_check) begin
                band_load <= 1'b1;
                band_val  <= band_now;
                band_chk  <= band_now;
                checking  <= 1'b1;
                retry     <= 1'b1;
                fail      <= 1'b0;
                timer     <= 8'(SETTLE);
                st        <= S_WAIT;
            end else begin
                case (st)
                    S_PREDICT: if (calc_done) begin
                        band_load <= 1'b1;
                        band_val  <= calc_best;
                        band_chk  <= calc_best;
                        timer     <= 8'(PRESET_CYCLES);
                        st        <= S_WAIT;
                    end
                    S_WAIT: begin
                        if (timer == 0) begin
                            snap  <= count;
                            timer <= checking ? 8'(W_CHECK - 1) : 8'(W_COARSE - 1);
                            st    <= S_COUNT;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end
                    S_COUNT: begin
                        if (timer == 0) begin
                            calc_start <= 1'b1;
                            calc_a     <= count - snap;
                            if (checking) begin
                                check_count <= count - snap;
                                calc_target <= 18'(W_CHECK) * {8'd0, ratio_of(band_chk)};
                                calc_first  <= (band_chk == 4'd0) ? 4'd0 : band_chk - 4'd1;
                                calc_last   <= (band_chk == 4'd15) ? 4'd15 : band_chk + 4'd1;
                            end else begin
                                calc_target <= 18'(W_COARSE) * {8'd0, ratio_of(BAND_MID)};
                                calc_first  <= 4'd0;
                                calc_last   <= 4'd15;
                            end
                            st <= S_CALC;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end
                    S_CALC: if (calc_done) begin
                        if (checking && retry && (calc_err > retry_limit)) begin
                            // fallback: the same count (calc_a) against the same target
                            // (W_CHECK x r[band_chk]) over every band, taken as a coarse count
                            retry      <= 1'b0;
                            checking   <= 1'b0;
                            calc_start <= 1'b1;
                            calc_first <= 4'd0;
                            calc_last  <= 4'd15;
                        end else if (checking) begin
                            band_load <= 1'b1;
                            band_val  <= calc_best;
                            fail      <= (calc_err > cal_limit);
                            st        <= S_DONE;
                        end else begin
                            band_load <= 1'b1;
                            band_val  <= calc_best;
                            band_chk  <= calc_best;
                            checking  <= 1'b1;
                            timer     <= 8'(SETTLE);
                            st        <= S_WAIT;
                        end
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
