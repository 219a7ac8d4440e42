// rannoch_fb_count: the feedback counter, the only logic clocked by clk_fb besides the reference
// watchdog. A free-running binary count of fb's rising edges, published as a registered Gray code
// so that the reference domain, sampling it at any instant, sees at most one bit in transition
// (an error of at most one count; rannoch_count_read).
//
// Width: a count window of W = 64 reference cycles with fb at its fastest (band 0 at the fast
// corner, about 9 GHz / 10 = 900 MHz) holds 192 edges; 8 bits (256) cover it, and the reader
// works modulo 2^WIDTH.
module rannoch_fb_count #(
    parameter int WIDTH = 8
) (
    input  logic             clk_fb,
    input  logic             rst_n,   // the fb domain's reset (rannoch_rst_sync on clk_fb)
    output logic [WIDTH-1:0] gray
);
    logic [WIDTH-1:0] bin;
    logic [WIDTH-1:0] bin_next;

    assign bin_next = bin + 1'b1;

    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            bin  <= '0;
            gray <= '0;
        end else begin
            bin  <= bin_next;
            gray <= bin_next ^ (bin_next >> 1);
        end
    end
endmodule
