// rannoch_band_calc: the band nearest to a frequency given by one count, on the band bank's law.
//
// The band bank (spice/vco.sp) loads every ring node with a fixed capacitance and a binary bank of
// unit capacitors, so at one control voltage the period is linear in the band code b:
//     T(b) = T_u (b + d0),    d0 = (the node's fixed capacitance) / (one unit's)
// d0 is a property of the corner: 12.9 / 18.4 / 8.5 at tt / ss / ff at vmid (tests/cases/
// params-*.txt, band 0..15 read by linear interpolation). rannoch_slope measures it at the
// corner; this module takes it as an input, in sixteenths of a band (9 bits, 2..30).
//
// A count C over W reference cycles at band b and modulus N_a gives f(b) = C N_a f_ref / W. The band
// x at which modulus N_x gives a count of W over W cycles (fb = f_ref) satisfies
//     C N_a (b + d0) = W N_x (x + d0),
// so with a = C N_a and bw = W N_x, in sixteenths of a band,
//     err(x) = | a (16 b + d0) - bw (16 x + d0) |  = 16 bw |x - x_target|,
// which this module minimises over x = first..last, one band a clock cycle (the lower code on a tie).
// Its uses (rannoch_search):
//   coarse or check count C over W at band b:  a = C,              bw = W
//   ratio change from N_a to N_x, the last check (band b, count C over W_CHECK at N_a):
//                                              a = C N_a,          bw = W_CHECK N_x
// err / (16 x + d0) is then, for a count, the distance of band x's count from W, in counts.
// Arithmetic: one 12 x 10 and one 11 x 10 bit product in the cycle after start (registered), then a
// 23-bit add, subtract and compare a cycle.
module rannoch_band_calc (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,     // one-cycle pulse: the inputs are held until done
    input  logic [11:0] a,         // C N_a (or C)
    input  logic [3:0]  b,         // the band of the count
    input  logic [10:0] bw,        // W N_x (or W)
    input  logic [8:0]  d0,        // sixteenths of a band
    input  logic [3:0]  first,
    input  logic [3:0]  last,      // >= first
    output logic        done,      // one-cycle pulse; best and best_err valid from then on
    output logic [3:0]  best,
    output logic [22:0] best_err
);
    logic        busy, prep;
    logic [3:0]  x;
    logic [22:0] t, acc, err;
    logic [9:0]  pb, px;   // 16 b + d0, 16 x + d0: at most 751

    assign pb  = {2'd0, b, 4'd0} + {1'b0, d0};
    assign px  = {2'd0, x, 4'd0} + {1'b0, d0};

    assign err = (acc >= t) ? acc - t : t - acc;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy     <= 1'b0;
            prep     <= 1'b0;
            done     <= 1'b0;
            x        <= '0;
            t        <= '0;
            acc      <= '0;
            best     <= '0;
            best_err <= '1;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy     <= 1'b1;
                prep     <= 1'b1;
                x        <= first;
                best     <= first;
                best_err <= '1;
            end else if (prep) begin
                prep <= 1'b0;
                t    <= 23'(a) * 23'(pb);   // < 4096 x 752: 22 bits
                acc  <= 23'(bw) * 23'(px);  // < 2048 x 752: 21 bits
            end else if (busy) begin
                if (err < best_err) begin
                    best     <= x;
                    best_err <= err;
                end
                if (x == last) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    x   <= x + 4'd1;
                    acc <= acc + {8'd0, bw, 4'd0};  // no overflow: acc stays below 16 bw (16 x 15 + 511)
                end
            end
        end
    end
endmodule
