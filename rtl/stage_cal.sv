// stage_cal: the front stage's calibration and correction logic (architecture, "Model and
// logic"): cal estimates the stage's weight with the input held near each threshold, stepped
// over a 16-step staircase that spans one back-end LSB, and the decision forced; correct
// combines the stage's code and the back end's code with that weight.
// Clock: one rising edge a period, 1 ns after p2 falls (49 ns), when the stage's code and the
// back end's code of this period are stable. Reset asynchronous, active low, in both blocks.
// A corrected code is valid (dout_valid) when the period that made it ran with no force and
// the signal at the input: cal_en and cal_vin_sel as registered before the edge are those that
// period ran with.
`timescale 1ps/1ps
module stage_cal (
  input  logic        clk,        // one rising edge a period, 1 ns after p2 falls (49 ns)
  input  logic        rst_n,      // asynchronous reset, active low
  input  logic        cal_start,  // one-cycle pulse: run the foreground calibration
  input  logic        d1, d0,     // the stage's code, stable at clk
  input  logic [8:0]  be_code,    // the back end's code of this period's residue, stable at clk
  output logic        cal_en, cal_d1, cal_d0,  // to the stage's decision latch (registered)
  output logic [1:0]  cal_vin_sel,  // to the bench: 0 signal, 1 hold the input near the upper
                                    // threshold (+0.12 V), 2 near the lower one (-0.12 V)
  output logic [3:0]  cal_step,   // to the bench: during calibration the held input is
                                  // +-0.12 V + cal_step * 2^-14 V (61 uV a step: 16 steps
                                  // span one back-end LSB at the residue); 0 otherwise
  output logic        cal_busy, cal_done,
  output logic [17:0] weight,     // the stage's weight in back-end LSBs, unsigned, 8 fraction bits
                                  // (ideal 256.0 = 18'h10000); reset value 256.0
  output logic [11:0] dout,       // corrected code: 10 integer bits and 2 fraction bits
  output logic        dout_valid
);
  cal u_cal (
    .clk(clk), .rst_n(rst_n), .cal_start(cal_start), .be_code(be_code),
    .cal_en(cal_en), .cal_d1(cal_d1), .cal_d0(cal_d0), .cal_vin_sel(cal_vin_sel),
    .cal_step(cal_step), .cal_busy(cal_busy), .cal_done(cal_done), .weight(weight)
  );

  correct u_correct (
    .clk(clk), .rst_n(rst_n), .d1(d1), .d0(d0), .be_code(be_code), .weight(weight),
    .valid_in(!cal_en && cal_vin_sel == 2'd0),
    .dout(dout), .dout_valid(dout_valid)
  );
endmodule
