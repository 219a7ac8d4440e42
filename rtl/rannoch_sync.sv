// rannoch_sync: two flip-flops that bring one level from another clock domain (or an asynchronous
// input) into clk's domain. Only a level that holds for longer than two clk periods is meant to
// pass; a multi-bit value needs its own scheme (rannoch_count_read uses a Gray code).
module rannoch_sync #(
    parameter logic RESET_VALUE = 1'b0  // the output while the domain is in reset
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
    logic stage1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage1 <= RESET_VALUE;
            q      <= RESET_VALUE;
        end else begin
            stage1 <= d;
            q      <= stage1;
        end
    end
endmodule
