// correct: the corrected 10-bit code from the stage's decision and the back end's code
// (architecture, "Model and logic"):
//   dout = clip(be_code + (D + 1) * weight, 0, 1023.75)   in 10-bit LSBs
// with D from the stage's code ((d1, d0) = 10 is +1, 00 is 0, 01 is -1; 11 never occurs and is
// read as D = 0, the middle), be_code the ideal 9-bit back end's offset-binary code (1 back-end
// LSB = one 10-bit LSB at the input) and weight the stage's weight in back-end LSBs with 8
// fraction bits. So vin = -0.5 V gives 0 and +0.5 V gives 1023 with the ideal weight 256.0.
//
// Widths: the sum has 8 fraction bits, at most 511 + 2 * 1023.996 < 2^12 LSB: 20 bits. dout
// keeps 2 fraction bits (12 bits), rounded half up: the half (32 in units of 2^-8) is placed in
// the low byte of be_code * 256, which is zero, so the rounding needs no adder of its own. The
// sum is never negative, so only the top is clipped (to 4095 = 1023.75).
// dout and dout_valid are registered at clk, from the code and back-end output of the period
// that ends at that edge; valid_in says that period's code was made with no calibration force
// and the signal at the input. Reset (asynchronous, active low): dout 0, dout_valid 0.
`timescale 1ps/1ps
module correct (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        d1, d0,
  input  logic [8:0]  be_code,
  input  logic [17:0] weight,
  input  logic        valid_in,
  output logic [11:0] dout,
  output logic        dout_valid
);
  logic [19:0] wsel;                     // (D + 1) * weight
  always_comb begin
    case ({d1, d0})
      2'b10:   wsel = {1'b0, weight, 1'b0};   // D = +1: 2 weight
      2'b01:   wsel = 20'd0;                  // D = -1
      default: wsel = {2'b0, weight};         // D = 0 (and the illegal 11)
    endcase
  end

  /* verilator lint_off UNUSEDSIGNAL */   // sum[5:0]: the fraction bits that the rounding drops
  wire [19:0] sum  = {2'b0, be_code, 8'd32} + wsel;  // be_code + (D + 1) weight + 1/8 LSB
  /* verilator lint_on UNUSEDSIGNAL */
  wire [13:0] q    = sum[19:6];                      // 2 fraction bits
  wire [11:0] clip = (q > 14'd4095) ? 12'd4095 : q[11:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout       <= '0;
      dout_valid <= 1'b0;
    end else begin
      dout       <= clip;
      dout_valid <= valid_in;
    end
  end
endmodule
