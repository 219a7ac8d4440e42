// rannoch_trim: the duty-cycle trim search of rannoch-clock (review R8), clocked by the reference.
//
// A one-cycle `start` begins a search. The search runs twice, once in each chop phase of the duty
// detector (spice/dutydet.sp), and each run is a six-step successive approximation of the flip
// code: the largest trim code at which the detector says "duty below 50 %" (dec = 0). The code
// left on `trim` is the midpoint of the two flip codes, (flip0 + flip1 + 1) / 2: the detector's
// offset moves the two flips to either side by the same amount, so the midpoint cancels it.
// Higher trim codes give higher duty (outbuf), and dec = 1 means duty above 50 % in both chop
// phases (the detector restores its output's sense).
//
// The dclk protocol (the detector's decision clock; spice/dutydet.sp describes the same):
//   - During a search, dclk is the reference clock gated: high in the first half of each
//     reference cycle, low in the second. It is `clk & en_n`, en_n a flip-flop on clk's falling
//     edge, so dclk never glitches.
//   - At a rising edge the logic sets trim (and chop at the start of each phase). In that cycle's
//     high half the detector integrates clk_out over a whole number of clk_out cycles (its window
//     opens and closes on the second clk_out edge after dclk's rise and fall, at least one clk_out
//     cycle after the code change); after dclk falls it decides and then resets its integrator.
//     dec is valid well before the next rising edge.
//   - At the next rising edge the logic reads dec: one decision per reference cycle, on the code
//     set one edge before.
// Timing of a search from the edge that sees `start` (edge 0): trial 32 is set at edge 0 and dclk
// is enabled from the falling edge after it; decisions are read at edges 2..7 (chop 0) and 8..13
// (chop 1); at edge 13 `trim` takes the midpoint, `done` is high for one cycle and `busy` falls.
// dclk's last high half is in the cycle after edge 12. trim is 32 after reset.
module rannoch_trim (
    input  logic       clk,     // reference clock (300 MHz)
    input  logic       rst_n,   // asynchronous reset, active low (the caller synchronises release)
    input  logic       start,   // one-cycle pulse: begin a search (ignored while busy)
    input  logic       dec,     // dutydet: 1 = duty above 50 %
    output logic [5:0] trim,    // outbuf trim code: trial codes during a search, then the result
    output logic       chop,    // dutydet chop phase
    output logic       dclk,    // dutydet decision clock (gated reference)
    output logic       busy,    // a search is running
    output logic       done,    // one-cycle pulse when a search has ended
    output logic [5:0] flip0,   // flip code found in chop phase 0
    output logic [5:0] flip1    // flip code found in chop phase 1
);
    logic [2:0] bitn;     // the bit whose trial is being decided
    logic       first;    // the cycle after start: the first window runs, nothing to read yet
    logic       dclk_en;  // dclk enable, registered on the rising edge
    logic       en_n;     // the same, retimed to the falling edge (clk low): glitch-free gate

    // the trial code with bit b set on top of the kept bits, and the kept bits after a decision
    function automatic logic [5:0] bit_of(input logic [2:0] b);
        return 6'd1 << b;
    endfunction

    logic [5:0] kept;
    assign kept = dec ? (trim & ~bit_of(bitn)) : trim;  // duty above 50 %: the trial bit goes

    logic [6:0] mid_sum;  // flip0 + flip1 + 1, with the chop-1 flip being decided now
    logic [5:0] mid;      // (flip0 + flip1 + 1) / 2
    assign mid_sum = {1'b0, flip0} + {1'b0, kept} + 7'd1;
    assign mid     = mid_sum[6:1];
    /* verilator lint_off UNUSEDSIGNAL */
    logic mid_lsb;        // the sum's dropped half bit
    assign mid_lsb = mid_sum[0];
    /* verilator lint_on UNUSEDSIGNAL */

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim    <= 6'd32;
            chop    <= 1'b0;
            busy    <= 1'b0;
            done    <= 1'b0;
            flip0   <= 6'd0;
            flip1   <= 6'd0;
            bitn    <= 3'd5;
            first   <= 1'b0;
            dclk_en <= 1'b0;
        end else begin
            done <= 1'b0;
            if (!busy) begin
                if (start) begin
                    busy    <= 1'b1;
                    chop    <= 1'b0;
                    trim    <= 6'd32;
                    bitn    <= 3'd5;
                    first   <= 1'b1;
                    dclk_en <= 1'b1;
                end
            end else if (first) begin
                first <= 1'b0;  // the window on trial 32 runs in this cycle
            end else if (bitn != 3'd0) begin
                // dec is the decision on `trim`, made in the cycle that just ended
                bitn <= bitn - 3'd1;
                trim <= kept | bit_of(bitn - 3'd1);
                if (chop && bitn == 3'd1) dclk_en <= 1'b0;  // the last window runs in the next cycle
            end else if (!chop) begin
                flip0 <= kept;  // chop phase 0 done; phase 1 starts on trial 32 at once
                chop  <= 1'b1;
                trim  <= 6'd32;
                bitn  <= 3'd5;
            end else begin
                flip1 <= kept;
                trim  <= mid;
                chop  <= 1'b0;
                busy  <= 1'b0;
                done  <= 1'b1;
            end
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) en_n <= 1'b0;
        else        en_n <= dclk_en;
    end

    assign dclk = clk & en_n;
endmodule
