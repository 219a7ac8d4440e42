// rannoch_rst_sync: reset of one clock domain. rst_n asserts the domain's reset at once
// (asynchronously); its release reaches the domain two clock edges later, on the domain's own
// clock, so that no flip-flop leaves reset on a different edge from the others.
module rannoch_rst_sync (
    input  logic clk,
    input  logic rst_n,       // asynchronous assert, active low
    output logic rst_n_sync   // the domain's reset, released in step with clk
);
    logic stage1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage1     <= 1'b0;
            rst_n_sync <= 1'b0;
        end else begin
            stage1     <= 1'b1;
            rst_n_sync <= stage1;
        end
    end
endmodule
