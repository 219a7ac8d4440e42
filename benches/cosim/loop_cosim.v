// loop_cosim: rannoch_ctrl (rtl/) as the loop bench's settling run sees it, inside ngspice's d_cosim
// (Verilator, built by mk/cosim.mk with ngspice's vlnggen). vlnggen orders the ports as Verilator
// lists them, so the wrapper has one input vector and one output vector; d_cosim maps them bit by
// bit, most significant first (benches/loop_behav.sp, Actrl).
//
// The run starts in ACQUIRE with the preset codes. The wrapper brings the logic there through its
// own pins, as the SoC would: reset released, the preset band written to BAND with bit 7 (a stored
// band for the cold start), the preset pump code to ICP16, the trim code fixed at 32 through TRIM
// bit 7 (this run has no duty detector, so the duty search is skipped and `dec` is held low), then
// `en` high with ratio 3 (N = 16). Two parameters differ from the logic's own in this instance:
// BIAS_CYCLES is 2 in place of 40 (the bias block and the filter start settled, from the operating
// point, and the model's lock runs carry the bias start-up), and STORED_CHECK is 0, so the stored
// band goes from BIAS straight to ACQUIRE without the logic's check count (SEARCH from a stored
// band that its check keeps takes about 143 reference cycles at vmid with the pump off, docs/logic.md,
// which would only delay the run: the preset band is the oscillator's own law's band at this
// corner; the logic bench's wrong_band case runs the check).
//
// Until the logic stands in ACQUIRE, the wrapper holds the pins that the analog side sees at the
// preset (pband, picp from the bench, pump and preset off, analog enabled, N = 16), so that the
// operating point and the first reference cycles are those of the preset. It then hands the pins
// over to the logic on the falling edge of fb or ref that leaves both low (the pump's enable must
// not arrive while either is high: the PFD would take it for an edge). The output `held` shows the
// cycles held.
//
// d_cosim starts every output at 0 (through the operating point) and sends a change only once the
// logic has run, so each output bit is sent exclusive-or its value at the preset, and the deck
// inverts (~) every bit whose preset value is 1: the pins start at the preset from the operating
// point.
module loop_cosim (
  input  wire [12:0] ain,   // clk_ref clk_fb wide lo hi pband[3:0] picp[3:0]
  output wire [16:0] aout   // band[3:0] icp[3:0] div_sel[1:0] preset cp_en byp aen lock cal_fail held
);
  wire clk_ref = ain[12], clk_fb = ain[11], wide = ain[10], lo = ain[9], hi = ain[8];
  wire [3:0] pband = ain[7:4], picp = ain[3:0];

  reg        rst_n = 1'b0;
  reg        en = 1'b0;
  reg        we = 1'b0;
  reg  [3:0] addr = 4'd0;
  reg  [7:0] wdata = 8'd0;
  reg  [3:0] step = 4'd0;    // bring-up step, one a reference cycle
  reg        held = 1'b1;

  wire [7:0] rdata;
  wire       lock, ready, cal_fail, aen, preset, cp_en, byp, oe, chop, dclk;
  wire [3:0] band, icp;
  wire [5:0] trim;
  wire [1:0] div_sel;

  rannoch_ctrl #(.BIAS_CYCLES(2), .STORED_CHECK(1'b0)) dut (
    .clk_ref(clk_ref), .clk_fb(clk_fb), .rst_n(rst_n), .en(en), .ratio(2'd3),
    .we(we), .addr(addr), .wdata(wdata), .wide(wide), .lo(lo), .hi(hi), .dec(1'b0),
    .rdata(rdata), .lock(lock), .ready(ready), .cal_fail(cal_fail), .aen(aen), .band(band),
    .icp(icp), .trim(trim), .div_sel(div_sel), .preset(preset), .cp_en(cp_en), .byp(byp),
    .oe(oe), .chop(chop), .dclk(dclk));

  // bring-up through the logic's pins, changed on the reference's falling edges (a write acts on
  // the rising edge on which we is high; the reset's release takes two rising edges to pass its
  // synchroniser, en two more, and the stored band is read when BIAS ends)
  always @(negedge clk_ref) begin
    if (step != 4'd15) step <= step + 4'd1;
    case (step)
      4'd1: rst_n <= 1'b1;
      4'd3: begin we <= 1'b1; addr <= 4'h5; wdata <= {4'b1000, pband}; end            // BAND: stored, search skipped
      4'd4: begin addr <= 4'h4; wdata <= {4'd0, picp}; en <= 1'b1; end                  // ICP16; en
      4'd5: begin addr <= 4'h6; wdata <= 8'h80 | 8'd32; end                             // TRIM: 32, fixed
      4'd6: begin we <= 1'b0; addr <= 4'd0; wdata <= 8'd0; end
      default: ;
    endcase
  end

  // hand-over once the logic drives the pump in ACQUIRE, on whichever falling edge leaves both
  // clocks low: fb's when fb lags (as for the bench's +100 ps start), the reference's when fb leads
  // (a hand-over on fb's falling edge then came while ref was still high, and the PFD took the
  // pump's enable for a reference edge: docs/notes/loop-large-start-enable-edge.md)
  always @(negedge clk_fb or negedge clk_ref)
    if (step >= 4'd7 && cp_en && !preset && !clk_ref && !clk_fb) held <= 1'b0;

  wire [16:0] at_preset = {pband, picp, 2'd3, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1};
  wire [16:0] pins = {band, icp, div_sel, preset, cp_en, byp, aen, lock, cal_fail, held};
  assign aout = held ? 17'd0 : pins ^ at_preset;
endmodule
