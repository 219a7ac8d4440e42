// reset_tb: the reset test of rannoch_ctrl in Icarus (the `logic` bench runs it and counts unknown
// output bits: row logic_reset). Every register starts unknown in Icarus, so an output that
// reset does not set shows x here.
//
// Phases, each ending with a print of every output, one line each: "PHASE PORT BITS".
//   reset     rst_n low (asserted with both clocks running), en low, every input known
//   released  rst_n high for 20 reference cycles, en still low
//   enabled   en high for 200 reference cycles (through BIAS into SEARCH)
// The last line is "done". ref is 300 MHz, fb 400 MHz; wide, lo, hi, dec low; ratio 3.
`timescale 1ps / 1ps
module reset_tb;
    logic       clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'b0, en = 1'b0;
    logic [1:0] ratio = 2'd3;
    logic       we = 1'b0;
    logic [3:0] addr = 4'd7;
    logic [7:0] wdata = 8'd0;
    logic       wide = 1'b0, lo = 1'b0, hi = 1'b0, dec = 1'b0;
    wire  [7:0] rdata;
    wire        lock, ready, cal_fail, aen, preset, cp_en, byp, oe, chop, dclk;
    wire  [3:0] band, icp;
    wire  [5:0] trim;
    wire  [1:0] div_sel;

    rannoch_ctrl dut (
        .clk_ref(clk_ref), .clk_fb(clk_fb), .rst_n(rst_n), .en(en), .ratio(ratio), .we(we),
        .addr(addr), .wdata(wdata), .wide(wide), .lo(lo), .hi(hi), .dec(dec), .rdata(rdata),
        .lock(lock), .ready(ready), .cal_fail(cal_fail), .aen(aen), .band(band), .icp(icp),
        .trim(trim), .div_sel(div_sel), .preset(preset), .cp_en(cp_en), .byp(byp), .oe(oe),
        .chop(chop), .dclk(dclk));

    always #1667 clk_ref = ~clk_ref;  // 300 MHz (3334 ps)
    always #1250 clk_fb = ~clk_fb;    // 400 MHz

    task automatic show(input string phase);
        $display("%s rdata %b", phase, rdata);
        $display("%s lock %b", phase, lock);
        $display("%s ready %b", phase, ready);
        $display("%s cal_fail %b", phase, cal_fail);
        $display("%s aen %b", phase, aen);
        $display("%s band %b", phase, band);
        $display("%s icp %b", phase, icp);
        $display("%s trim %b", phase, trim);
        $display("%s div_sel %b", phase, div_sel);
        $display("%s preset %b", phase, preset);
        $display("%s cp_en %b", phase, cp_en);
        $display("%s byp %b", phase, byp);
        $display("%s oe %b", phase, oe);
        $display("%s chop %b", phase, chop);
        $display("%s dclk %b", phase, dclk);
    endtask

    initial begin
        #20000;                       // rst_n low, six reference cycles
        show("reset");
        rst_n = 1'b1;
        repeat (20) @(posedge clk_ref);
        #100;
        show("released");
        en = 1'b1;
        repeat (200) @(posedge clk_ref);
        #100;
        show("enabled");
        $display("done");
        $finish;
    end
endmodule
