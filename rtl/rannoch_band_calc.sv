// rannoch_band_calc: the band whose ratio brings a count nearest to its target.
//
// BAND_RATIO holds, for each band code x, r[x] = f(x, vmid) / f(BAND_MID, vmid) x 256 (10 bits a
// band, band 0 in the lowest bits; docs/logic.md gives the table and the run it comes from). For
// bands first..last, one band a clock cycle, it forms err(x) = |r[x] * a - target| and keeps the
// least (the lower band code on a tie). The three uses (rannoch_search):
//   coarse count C at BAND_MID over W:   a = C,     target = W * r[BAND_MID]   (all bands)
//   check count C at band b over W:      a = C,     target = W * r[b]          (b - 1 .. b + 1)
//   ratio change N_old -> N_new, band b: a = N_old, target = N_new * r[b]      (all bands)
// In each, err(x) / r(ref band) is the distance, in counts (or in units of N), of the frequency
// that band x would give from the one that is wanted, at the same control voltage.
module rannoch_band_calc #(
    parameter logic [159:0] BAND_RATIO = 160'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,     // one-cycle pulse: a, target, first, last are held until done
    input  logic [7:0]  a,
    input  logic [17:0] target,
    input  logic [3:0]  first,
    input  logic [3:0]  last,      // >= first
    output logic        done,      // one-cycle pulse; best and best_err valid from then on
    output logic [3:0]  best,
    output logic [17:0] best_err
);
    logic        busy;
    logic [3:0]  x;
    logic [9:0]  rx;
    logic [17:0] prod, err;

    assign rx   = BAND_RATIO[x*10 +: 10];
    assign prod = rx * a;
    assign err  = (prod >= target) ? prod - target : target - prod;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy     <= 1'b0;
            done     <= 1'b0;
            x        <= '0;
            best     <= '0;
            best_err <= '1;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy     <= 1'b1;
                x        <= first;
                best     <= first;
                best_err <= '1;
            end else if (busy) begin
                if (err < best_err) begin
                    best     <= x;
                    best_err <= err;
                end
                if (x == last) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    x <= x + 4'd1;
                end
            end
        end
    end
endmodule
