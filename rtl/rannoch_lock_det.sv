// rannoch_lock_det: lock and loss of lock (review R3).
//
// Looking for lock (acquire high): a window opens with a read of the feedback count and runs
// W_LOCK reference cycles; a cycle with `wide` closes it early and opens a new one. A window that
// reaches W_LOCK cycles with no `wide` and a count of W_LOCK +- 1 flags lock (lock_set), if
// `allow` is high (rannoch_acquire: vctrl inside the window, or band stepping stopped); any other
// window just opens the next. A count within +-1 is a match because a read may land on an
// increment (rannoch_count_read).
//
// Watching a lock (locked high): back-to-back windows of W_LOCK cycles; loss when a window's count
// is off by LOSS_COUNT or more, or when `wide` was high in LOSS_WIDE of the last 8 cycles.
module rannoch_lock_det #(
    parameter int W_LOCK     = 16,
    parameter int LOSS_WIDE  = 4,
    parameter int LOSS_COUNT = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       acquire,
    input  logic       locked,
    input  logic       allow,
    input  logic       wide,      // lockwin, registered in the reference domain
    input  logic [7:0] count,     // rannoch_count_read
    output logic       lock_set,  // one-cycle pulse
    output logic       loss       // one-cycle pulse
);
    logic [4:0] n;       // cycles since the window opened
    logic [7:0] snap;    // count read when the window opened
    logic [7:0] diff;
    logic [6:0] hist;       // wide in the last 7 cycles
    logic [7:0] hist_next;  // ... and this one
    logic [3:0] wide_n;
    logic       match, off;

    assign diff      = count - snap;
    assign match     = (diff >= 8'(W_LOCK - 1)) && (diff <= 8'(W_LOCK + 1));
    assign off       = (diff <= 8'(W_LOCK - LOSS_COUNT)) || (diff >= 8'(W_LOCK + LOSS_COUNT));
    assign hist_next = {hist, wide};

    always_comb begin
        wide_n = '0;
        for (int k = 0; k < 8; k++) wide_n = wide_n + {3'd0, hist_next[k]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n        <= '0;
            snap     <= '0;
            hist     <= '0;
            lock_set <= 1'b0;
            loss     <= 1'b0;
        end else begin
            lock_set <= 1'b0;
            loss     <= 1'b0;
            if (locked) begin
                hist <= hist_next[6:0];
                if (wide_n >= 4'(LOSS_WIDE)) loss <= 1'b1;
                if (n == 5'(W_LOCK - 1)) begin
                    if (off) loss <= 1'b1;
                    n    <= '0;
                    snap <= count;
                end else begin
                    n <= n + 5'd1;
                end
            end else if (acquire) begin
                hist <= '0;
                if (wide) begin
                    n    <= '0;
                    snap <= count;
                end else if (n == 5'(W_LOCK - 1)) begin
                    if (match && allow) lock_set <= 1'b1;
                    n    <= '0;
                    snap <= count;
                end else begin
                    n <= n + 5'd1;
                end
            end else begin
                hist <= '0;
                n    <= '0;
                snap <= count;
            end
        end
    end
endmodule
