// rannoch_acquire: band steps while the loop acquires (state ACQUIRE; reviews R2, C3, C4).
//
// vwin's `lo` says vctrl is below vlo: the loop wants a lower frequency than this band gives near
// the window's low end, so the band steps one code slower (band + 1; code 0 is the fastest). `hi`
// steps one code faster (band - 1). A step needs `lo` (or `hi`) to hold for HOLD cycles in a row.
// Two rules:
//   - lo and hi are ignored for IGNORE cycles after `start` (preset released) and after each step,
//     so the transient of a large starting phase error does not step away from a good band (C3);
//   - a step that would reverse the previous one is not taken: the band is kept and stepping
//     stops for this acquisition (`stopped`), since comparator offsets can leave a frequency that
//     sits at hi in one band and at lo in the next (C4).
// A step past band 0 or band 15 is not taken either, and stepping stops: the end band may still
// hold the target with vctrl between the comparator's threshold and the control window's end (the
// thresholds sit inside the window), or the acquisition's transient may have crossed the threshold;
// if the loop cannot lock there, the sequencer's time limit in ACQUIRE raises cal_fail.
// `allow` tells rannoch_lock_det that lock may be flagged: vctrl is inside the window, or stepping
// has stopped.
module rannoch_acquire #(
    parameter int IGNORE = 64,
    parameter int HOLD   = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,     // one-cycle pulse: an acquisition begins (preset released)
    input  logic       active,    // high in ACQUIRE
    input  logic       lo,        // vwin, registered in the reference domain
    input  logic       hi,
    input  logic [3:0] band,      // the band in use
    output logic       step,      // one-cycle pulse: the band in use becomes band_next
    output logic [3:0] band_next,
    output logic       allow
);
    logic [6:0] ignore_t;   // cycles of IGNORE left
    logic [3:0] lo_n, hi_n; // cycles in a row with lo (hi) alone
    logic [1:0] last;       // previous step: 0 none, 1 slower (+1), 2 faster (-1)
    logic       stopped;    // a reversal was refused: no more steps in this acquisition
    logic       want_slower, want_faster;

    assign want_slower = (lo_n == 4'(HOLD - 1)) && lo && !hi;
    assign want_faster = (hi_n == 4'(HOLD - 1)) && hi && !lo;
    assign allow       = stopped || (!lo && !hi);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ignore_t  <= '0;
            lo_n      <= '0;
            hi_n      <= '0;
            last      <= 2'd0;
            step      <= 1'b0;
            band_next <= '0;
            stopped   <= 1'b0;
        end else begin
            step <= 1'b0;
            if (start) begin
                ignore_t <= 7'(IGNORE - 1);
                lo_n     <= '0;
                hi_n     <= '0;
                last     <= 2'd0;
                stopped  <= 1'b0;
            end else if (!active || stopped || step) begin
                lo_n <= '0;
                hi_n <= '0;
            end else if (ignore_t != 0) begin
                ignore_t <= ignore_t - 7'd1;
                lo_n     <= '0;
                hi_n     <= '0;
            end else begin
                lo_n <= (lo && !hi) ? lo_n + 4'd1 : 4'd0;
                hi_n <= (hi && !lo) ? hi_n + 4'd1 : 4'd0;
                if (want_slower) begin
                    if (last == 2'd2 || band == 4'd15) stopped <= 1'b1;
                    else begin
                        step      <= 1'b1;
                        band_next <= band + 4'd1;
                        last      <= 2'd1;
                        ignore_t  <= 7'(IGNORE - 1);
                    end
                    lo_n <= '0;
                end else if (want_faster) begin
                    if (last == 2'd1 || band == 4'd0) stopped <= 1'b1;
                    else begin
                        step      <= 1'b1;
                        band_next <= band - 4'd1;
                        last      <= 2'd2;
                        ignore_t  <= 7'(IGNORE - 1);
                    end
                    hi_n <= '0;
                end
            end
        end
    end
endmodule
