// rannoch_count_read: the feedback count as the reference domain sees it.
//
// The Gray code of rannoch_fb_count is sampled on ref's FALLING edge, through two flip-flops
// (review R3): at lock fb's rising edge, which advances the counter, sits on ref's rising edge, half
// a reference period away from the sampling edge, so a locked loop reads an exact count. Away from
// lock a sample may land on an increment; the Gray code then reads the old or the new value, never
// a mix, so the error is at most one count. The binary value is registered on ref's rising edge,
// where the rest of the logic uses it.
module rannoch_count_read #(
    parameter int WIDTH = 8
) (
    input  logic             clk_ref,
    input  logic             rst_n,   // the ref domain's reset
    input  logic [WIDTH-1:0] gray,    // from the fb domain
    output logic [WIDTH-1:0] count    // binary, modulo 2^WIDTH
);
    logic [WIDTH-1:0] sample1, sample2, bin;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            sample1 <= '0;
            sample2 <= '0;
        end else begin
            sample1 <= gray;
            sample2 <= sample1;
        end
    end

    // Gray to binary: bit k is the parity of the Gray bits k and above.
    function automatic logic [WIDTH-1:0] gray_to_bin(input logic [WIDTH-1:0] g);
        logic [WIDTH-1:0] b;
        b[WIDTH-1] = g[WIDTH-1];
        for (int k = WIDTH - 2; k >= 0; k--) b[k] = b[k+1] ^ g[k];
        return b;
    endfunction

    assign bin = gray_to_bin(sample2);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= bin;
    end
endmodule
