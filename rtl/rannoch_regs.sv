// rannoch_regs: the register block (reference domain). Map (docs/logic.md):
//   0x0 RATIO  rw  [1:0] ratio; [7] 1 = the ratio in use follows [1:0], 0 = it follows the `ratio`
//                  pins. Read: [1:0] as written, [3:2] the ratio in use, [7] as written.
//   0x1..0x4 ICP rw [3:0] the pump code for N = 10, 12, 14, 16; reset ICP_RESET (one nibble each)
//   0x5 BAND   rw  write: [3:0] a stored band, [7] 1 = a cold start begins at the stored band and
//                  checks it by one count (the search only when it misses). Read: [3:0] the band
//                  in use, [7] as written.
//   0x6 TRIM   rw  write: [5:0] a trim code, [7] 1 = the trim code is fixed and the duty search is
//                  skipped. Read: [5:0] the trim code in use, [7] as written.
//   0x7 STATUS ro  [3:0] sequencer state, [4] lock, [5] ready, [6] cal_fail, [7] ref_lost
//   0x8 FLIP0  ro  [5:0] the duty search's flip code in chop phase 0
//   0x9 FLIP1  ro  [5:0] ... in chop phase 1
//   0xA COUNT  ro  the last check count (W_CHECK cycles; W_CHECK at the target frequency)
//   0xB SLOPE  ro  the band bank's d0 in use, in eighths of a band (measured by the search)
//   0xC FALLBACKS ro checks (of a ratio change or a stored band) that fell back to the search since
//                  reset, saturating at 255
//   0xD..0xF   read 0
// A write takes effect on the rising edge of clk_ref on which `we` is high. rdata is registered:
// it shows the register that `addr` named on the previous rising edge.
module rannoch_regs #(
    parameter logic [15:0] ICP_RESET = 16'h6666  // nibble k: pump code at ratio k (code 6 = 15 uA: the loop model's bandwidth, docs/notes/loop-design-filter.md)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [3:0] addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] wdata,  // bit 6 is written nowhere
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [7:0] rdata,
    // register values
    output logic [1:0] ratio_reg,
    output logic       ratio_sel,     // 1 = ratio from ratio_reg
    output logic [15:0] icp_codes,    // nibble k: code at ratio k
    output logic [3:0] band_store,
    output logic       band_fixed,
    output logic [5:0] trim_store,
    output logic       trim_fixed,
    // read-only fields
    input  logic [1:0] ratio_use,
    input  logic [3:0] band_use,
    input  logic [5:0] trim_use,
    input  logic [3:0] state,
    input  logic       lock,
    input  logic       ready,
    input  logic       cal_fail,
    input  logic       ref_lost,
    input  logic [5:0] flip0,
    input  logic [5:0] flip1,
    input  logic [7:0] check_count,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [8:0] d0,           // sixteenths of a band; read in eighths (bit 0 unused)
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [7:0] fallbacks
);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio_reg  <= 2'd0;
            ratio_sel  <= 1'b0;
            icp_codes  <= ICP_RESET;
            band_store <= 4'd0;
            band_fixed <= 1'b0;
            trim_store <= 6'd32;
            trim_fixed <= 1'b0;
        end else if (we) begin
            case (addr)
                4'h0: begin ratio_reg <= wdata[1:0]; ratio_sel <= wdata[7]; end
                4'h1: icp_codes[3:0]   <= wdata[3:0];
                4'h2: icp_codes[7:4]   <= wdata[3:0];
                4'h3: icp_codes[11:8]  <= wdata[3:0];
                4'h4: icp_codes[15:12] <= wdata[3:0];
                4'h5: begin band_store <= wdata[3:0]; band_fixed <= wdata[7]; end
                4'h6: begin trim_store <= wdata[5:0]; trim_fixed <= wdata[7]; end
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                4'h0: rdata <= {ratio_sel, 3'd0, ratio_use, ratio_reg};
                4'h1: rdata <= {4'd0, icp_codes[3:0]};
                4'h2: rdata <= {4'd0, icp_codes[7:4]};
                4'h3: rdata <= {4'd0, icp_codes[11:8]};
                4'h4: rdata <= {4'd0, icp_codes[15:12]};
                4'h5: rdata <= {band_fixed, 3'd0, band_use};
                4'h6: rdata <= {trim_fixed, 1'b0, trim_use};
                4'h7: rdata <= {ref_lost, cal_fail, ready, lock, state};
                4'h8: rdata <= {2'd0, flip0};
                4'h9: rdata <= {2'd0, flip1};
                4'hA: rdata <= check_count;
                4'hB: rdata <= d0[8:1];
                4'hC: rdata <= fallbacks;
                default: rdata <= '0;
            endcase
        end
    end
endmodule
