// loop_cosim: rannoch_ctrl (rtl/) as the loop bench's settling run sees it, through ngspice's d_cosim
// (Verilator, built by mk/cosim.mk with ngspice's vlnggen). vlnggen orders the ports as Verilator
// lists them, so the wrapper has one input vector and one output vector; d_cosim maps bit by bit,
// most significant first (benches/loop_behav.sp, Actrl).
//
// The run starts in ACQUIRE with the preset codes: until the logic stands there, the wrapper holds
// the outputs that the analog side sees at the preset codes (pband, picp from the bench, pump off,
// preset off, analog enabled, N = 16), so that the operating point and the first reference cycles
// are those of the preset. It brings the logic up through its own pins (reset released, the SoC's
// enable and ratio, the preset codes written through the register port); after HOLD reference
// cycles it hands the pins over to the logic on a falling edge of fb, when ref and fb are both low
// (the pump's enable must not arrive while either is high: the PFD would take it for an edge).
// `held` tells the bench which cycles were held.
//
// d_cosim starts every output at 0 (through the operating point) and sends a change only after the
// logic has run, so each output bit is sent exclusive-or its value at the preset, and the deck
// inverts (~) every bit whose preset value is 1: the pins start at the preset from the operating point.
module loop_cosim (
  input  wire [12:0] ain,   // clk_ref clk_fb wide lo hi pband[3:0] picp[3:0]
  output wire [16:0] aout   // band[3:0] icp[3:0] div_sel[1:0] preset cp_en byp aen lock cal_fail held
);
  localparam integer HOLD = 6;  // reference cycles held (tools/rbench/bench_loop.cpp: kHoldCycles)

  wire clk_ref = ain[12], clk_fb = ain[11], wide = ain[10], lo = ain[9], hi = ain[8];
  wire [3:0] pband = ain[7:4], picp = ain[3:0];

  reg        rst_n = 1'b0;
  reg        we = 1'b0;
  reg  [3:0] addr = 4'd0;
  reg  [7:0] wdata = 8'd0;
  reg  [3:0] ncyc = 4'd0;   // reference cycles since the start, saturating
  reg        held = 1'b1;

  wire [7:0] rdata;
  wire       lock, ready, cal_fail, aen, preset, cp_en, byp, oe, chop, dclk;
  wire [3:0] band, icp;
  wire [5:0] trim;
  wire [1:0] div_sel;

  rannoch_ctrl dut (
    .clk_ref(clk_ref), .clk_fb(clk_fb), .rst_n(rst_n), .en(1'b1), .ratio(2'd3),
    .we(we), .addr(addr), .wdata(wdata), .wide(wide), .lo(lo), .hi(hi), .dec(1'b0),
    .rdata(rdata), .lock(lock), .ready(ready), .cal_fail(cal_fail), .aen(aen), .band(band),
    .icp(icp), .trim(trim), .div_sel(div_sel), .preset(preset), .cp_en(cp_en), .byp(byp),
    .oe(oe), .chop(chop), .dclk(dclk));

  // bring-up through the logic's own pins, on the reference's falling edges
  always @(negedge clk_ref) begin
    if (ncyc != 4'd15) ncyc <= ncyc + 4'd1;
    case (ncyc)
      4'd0: rst_n <= 1'b1;
      4'd1: begin we <= 1'b1; addr <= 4'd1; wdata <= {4'd0, pband}; end
      4'd2: begin addr <= 4'd2; wdata <= {4'd0, picp}; end
      4'd3: begin addr <= 4'd3; wdata <= 8'd1; end
      4'd4: we <= 1'b0;
      default: ;
    endcase
  end

  // hand-over on fb's falling edge once HOLD cycles have passed
  always @(negedge clk_fb)
    if (ncyc >= HOLD[3:0]) held <= 1'b0;

  wire [16:0] at_preset = {pband, picp, 2'd3, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1};
  wire [16:0] pins = {band, icp, div_sel, preset, cp_en, byp, aen, lock, cal_fail, held};
  assign aout = held ? 17'd0 : pins ^ at_preset;
endmodule
