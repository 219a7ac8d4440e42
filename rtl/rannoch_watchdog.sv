// rannoch_watchdog: the reference-loss watchdog (review R5).
//
// The reference domain advances a 3-bit Gray count on every rising edge of ref. The feedback
// domain samples it through two flip-flops and counts fb cycles since the sampled value last
// changed; after LIMIT fb cycles with no change it sets the sticky flag ref_lost. The flag is read
// in the fb domain's own flip-flop, so it can act (rannoch_ctrl gates lock, oe and cp_en with it)
// while ref, and with it the whole reference domain, is stopped.
//
// Why 3 bits: a 1-bit toggle sampled by fb at exactly half ref's rate (fb = 150 MHz, reachable
// with a slow band at N = 16) would read the same value every time and raise a false alarm; a
// 3-bit count reads unchanged only when fb samples it at an eighth of ref's rate or a multiple of
// that (37.5 MHz), far below any fb the oscillator gives. At fb's fastest (about 900 MHz) the count
// changes at least every 3 fb cycles, so LIMIT = 16 never fires while ref runs.
//
// Release: the reference domain, once ref is back, sees the flag (synchronised), parks the
// sequencer with lock, oe and cp_en low, and raises clr_req; the fb domain clears the flag when it
// sees clr_req and a ref edge; the reference domain then sees the flag fall and restarts.
//
// The pump's stop (ref_gap, R5): ref_lost comes 16 fb cycles after the last edge seen, and
// the pump, whose PFD sets dn at fb's first edge with no ref edge beside it, would run all that
// time (vctrl fell by 0.2 V in the model). ref_gap, a flip-flop of the same domain, is set after GAP
// consecutive fb cycles with the synchronised count unchanged and cleared by the first change seen;
// rannoch_ctrl gates cp_en with it. With the two synchronising flip-flops and the compare, cp_en
// falls GAP + 1 or GAP + 2 fb cycles after the missing ref edge (4 or 5 at GAP = 3; fb runs at
// ref's rate near lock). GAP = 3 never fires while ref runs and fb is below twice ref's rate: the
// count then changes in at least every second fb cycle, and a sample that lands on a change and
// reads the old value delays one change by one cycle, so the longest run without a change is two.
// While the pump is on, fb lies within a band's reach of ref (the search and the check put it
// there), far below twice ref's rate. A single missing ref edge (a run of one or two) does not
// fire it: the PFD takes that as a phase error. The flag is not sticky: ref_lost and the
// sequencer's restart stay as above for a longer loss.
module rannoch_watchdog #(
    parameter int LIMIT = 16,  // fb cycles with no ref edge that set ref_lost
    parameter int GAP   = 3    // fb cycles with no ref edge that stop the pump (ref_gap)
) (
    input  logic clk_ref,
    input  logic rst_ref_n,   // ref domain's reset
    input  logic clk_fb,
    input  logic rst_fb_n,    // fb domain's reset
    input  logic clr_req,     // ref domain: ask for the flag's release
    output logic ref_lost,    // fb domain: sticky
    output logic ref_gap      // fb domain: GAP fb cycles without a ref edge, until the next one
);
    // ---- reference domain: a Gray count of ref edges
    logic [2:0] ref_bin, ref_gray;
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ref_bin  <= '0;
            ref_gray <= '0;
        end else begin
            ref_bin  <= ref_bin + 3'd1;
            ref_gray <= (ref_bin + 3'd1) ^ ((ref_bin + 3'd1) >> 1);
        end
    end

    // ---- feedback domain
    logic [2:0] seen1, seen2, seen3;
    logic       clr_fb;
    localparam int QW = $clog2(LIMIT + 1);
    localparam logic [QW-1:0] QUIET_LAST = QW'(LIMIT - 1);
    localparam logic [QW-1:0] GAP_LAST   = QW'(GAP - 1);
    logic [QW-1:0] quiet;  // fb cycles since the sampled count last changed
    logic       edge_seen;

    rannoch_sync u_clr_sync (.clk(clk_fb), .rst_n(rst_fb_n), .d(clr_req), .q(clr_fb));

    assign edge_seen = (seen3 != seen2);

    always_ff @(posedge clk_fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            seen1    <= '0;
            seen2    <= '0;
            seen3    <= '0;
            quiet    <= '0;
            ref_lost <= 1'b0;
            ref_gap  <= 1'b0;
        end else begin
            seen1 <= ref_gray;
            seen2 <= seen1;
            seen3 <= seen2;
            if (edge_seen) begin
                quiet   <= '0;
                ref_gap <= 1'b0;
                if (clr_fb) ref_lost <= 1'b0;
            end else begin
                if (quiet >= GAP_LAST) ref_gap <= 1'b1;
                if (quiet == QUIET_LAST) ref_lost <= 1'b1;
                else quiet <= quiet + 1'b1;
            end
        end
    end
endmodule
