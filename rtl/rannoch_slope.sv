// rannoch_slope: the band bank's d0 at this corner, from two counts of the search (docs/logic.md,
// "The band bank's law and the prediction").
//
// At one control voltage the period is T(b) = T_u (b + d0) (rannoch_band_calc), so a count C over
// W cycles at band b, modulus N, obeys C (b + d0) / W = f_ref-independent constant / N. Two counts
// at the same N, one at the check band b (C_k over W_CHK) and one at an end band F (C_f over
// W_FAR), give
//     d0 = (b C_k W_FAR) / (C_f W_CHK - C_k W_FAR)                       F = 0 (the fast end)
//     d0 = (15 C_f W_CHK - b C_k W_FAR) / (C_k W_FAR - C_f W_CHK)        F = 15 (the slow end)
// The search takes F at the end farther from b, so that the two counts lie 7 to 15 bands apart:
// one count's error (< 1 in 48 or 64) then moves d0 by about a band at ss and less elsewhere, and a
// ratio change's prediction, whose error is d0's error times (1 - N_old / N_new), stays within a
// band (docs/logic.md gives the figures).
//
// The quotient, in sixteenths of a band, comes from a restoring long division, one bit a clock
// cycle (9 cycles for 9 bits: the remainder, below 2 m, doubled with the next bit of 16 n and m
// taken off where it goes), after one cycle that forms the operands and before one that clamps it:
// 11 cycles from start to done; a 15-bit subtract and compare.
// A quotient of 32 bands or more saturates; the result is clamped to D0_MIN..D0_MAX. Counts that
// give no positive d0 (m <= 0 or n <= 0: no bank, or an oscillator not running) leave D0_DESIGN.
// d0 holds the last result (D0_DESIGN from reset) and is used until the next one.
module rannoch_slope #(
    parameter int          W_FAR     = 48,      // the end band's count window
    parameter int          W_CHK     = 64,      // the check count's window
    parameter logic [8:0]  D0_DESIGN = 9'd208,  // 13.0 bands: tt's bank (docs/logic.md)
    parameter logic [8:0]  D0_MIN    = 9'd32,   // 2 bands
    parameter logic [8:0]  D0_MAX    = 9'd480   // 30 bands
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,      // one-cycle pulse; the inputs are held until done
    input  logic       far_fast,   // 1: the end count at band 0; 0: at band 15
    input  logic [7:0] c_far,      // the end band's count over W_FAR
    input  logic [3:0] b_chk,      // the check band
    input  logic [7:0] c_chk,      // the check count over W_CHK
    output logic       done,       // one-cycle pulse; d0 updated with it
    output logic [8:0] d0          // sixteenths of a band
);
    localparam logic [6:0] WF = 7'(W_FAR);
    localparam logic [6:0] WK = 7'(W_CHK);

    // the operands: n and m of the formulas above, signed
    logic signed [20:0] q_far, q_chk, p_chk, n_s, m_s;
    assign q_far = $signed(21'(c_far) * 21'(WK));                  // < 2^14
    assign q_chk = $signed(21'(c_chk) * 21'(WF));                  // < 2^14
    assign p_chk = $signed(21'(b_chk) * 21'(c_chk) * 21'(WF));     // < 2^18
    assign n_s   = far_fast ? p_chk : 21'sd15 * q_far - p_chk;     // |n| < 2^18
    assign m_s   = far_fast ? q_far - q_chk : q_chk - q_far;       // |m| < 2^14

    localparam logic [1:0] S_IDLE = 2'd0, S_SETUP = 2'd1, S_DIV = 2'd2, S_END = 2'd3;
    logic [1:0]  st;
    logic [3:0]  i;             // the quotient bit under way, 8..0
    logic [8:0]  low;           // 16 n's low 9 bits, shifted into the remainder one a cycle (MSB first)
    logic [13:0] rem;           // the partial remainder, below m
    logic [13:0] m;             // the divisor (m_s > 0, < 2^14)
    logic [8:0]  q;
    logic        bad;           // no positive d0: D0_DESIGN
    logic [22:0] num;           // 16 n
    logic [14:0] shifted;

    assign num     = {n_s[18:0], 4'd0};
    assign shifted = {rem, low[8]};  // below 2 m

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st   <= S_IDLE;
            done <= 1'b0;
            i    <= '0;
            low  <= '0;
            rem  <= '0;
            m    <= '0;
            q    <= '0;
            bad  <= 1'b0;
            d0   <= D0_DESIGN;
        end else begin
            done <= 1'b0;
            if (start) begin
                st <= S_SETUP;
            end else begin
                case (st)
                    S_SETUP: begin
                        bad <= (m_s <= 0) || (n_s <= 0);
                        m   <= 14'(m_s);
                        // 16 n = num[22:9] x 512 + num[8:0]; with 16 n < 512 m, num[22:9] < m
                        rem <= num[22:9];
                        low <= num[8:0];
                        q   <= '0;
                        i   <= 4'd8;
                        st  <= S_DIV;
                        // 16 n >= 512 m: 32 bands or more, saturated
                        if ((m_s > 0) && (n_s > 0) && (num[22:9] >= 14'(m_s))) begin
                            q  <= 9'd511;
                            st <= S_END;
                        end
                    end
                    S_DIV: begin
                        // one bit of long division: the remainder doubled with the next bit of 16 n
                        if (shifted >= {1'b0, m}) begin
                            rem  <= 14'(shifted - {1'b0, m});  // below m
                            q[i] <= 1'b1;
                        end else begin
                            rem <= shifted[13:0];  // below m
                        end
                        low <= {low[7:0], 1'b0};
                        if (i == 4'd0) st <= S_END;
                        else           i  <= i - 4'd1;
                    end
                    S_END: begin
                        if (bad)             d0 <= D0_DESIGN;
                        else if (q < D0_MIN) d0 <= D0_MIN;
                        else if (q > D0_MAX) d0 <= D0_MAX;
                        else                 d0 <= q;
                        done <= 1'b1;
                        st   <= S_IDLE;
                    end
                    default: st <= S_IDLE;
                endcase
            end
        end
    end
endmodule
