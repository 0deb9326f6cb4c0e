// fit_tb: the stage model (model/stage_model.sv) one period a stimulus line, for
// benches/model_fit.py and tests/test_stage_model.py.
//
// Plusargs: +params=FILE and +seed=N (read by the model), +stim=FILE, +out=FILE.
// Stimulus: one line a period, six numbers:
//   vin_p1e  slope_p1e  vin_p1  cal_en  cal_d1  cal_d0
// the differential input (V) and its slope (V/s) at p1e fall, the input at p1 fall (where the
// comparators decide), and the calibration force for the period. A line that does not read as
// six numbers is fatal.
// Output: one line a period:
//   k  held  d1  d0  vres_p2r10  vres_p2r20  vres_p2f
// the model's sampled input (V), its code after the decision, and the residue at p2 rise +
// 10 ns, + 20 ns and at p2 fall (V).
// Clocks as the transistor stage's (architecture, Signal conventions): T = 50 ns, p1 high
// 1.0-23.0 ns, p1e 1.0-22.5 ns, p2 25.0-48.0 ns. The input takes each value 1 ps before the
// edge that reads it.
`timescale 1ps/1ps
module fit_tb;
  logic p1 = 0, p1e = 0, p2 = 0, cal_en = 0, cal_d1 = 0, cal_d0 = 0;
  real  vin = 0.0, vin_slope = 0.0, vres;
  logic d1, d0;

  stage_model #(.TSTEP_PS(100)) dut (
    .p1(p1), .p1e(p1e), .p2(p2), .vin(vin), .vin_slope(vin_slope),
    .cal_en(cal_en), .cal_d1(cal_d1), .cal_d0(cal_d0), .d1(d1), .d0(d0), .vres(vres));

  string stimfile, outfile;
  integer fs, fo, n, k, ce, c1, c0;
  real v_pe, s_pe, v_p1, r10, r20, rf;
  logic q1, q0;

  initial begin
    if (!$value$plusargs("stim=%s", stimfile)) $fatal(1, "fit_tb: +stim=FILE missing");
    if (!$value$plusargs("out=%s", outfile)) $fatal(1, "fit_tb: +out=FILE missing");
    fs = $fopen(stimfile, "r");
    if (fs == 0) $fatal(1, "fit_tb: cannot read %s", stimfile);
    fo = $fopen(outfile, "w");
    if (fo == 0) $fatal(1, "fit_tb: cannot write %s", outfile);
    k = 0;
    while (!$feof(fs)) begin
      n = $fscanf(fs, "%f %f %f %d %d %d\n", v_pe, s_pe, v_p1, ce, c1, c0);
      if (n == -1 || (n == 0 && $feof(fs))) break;
      if (n != 6) $fatal(1, "fit_tb: %s line %0d is not six numbers", stimfile, k + 1);
      cal_en = ce[0]; cal_d1 = c1[0]; cal_d0 = c0[0];
      #1000   p1 = 1; p1e = 1;                       //  1.0 ns
      #21499  vin = v_pe; vin_slope = s_pe;          // 22.499 ns
      #1      p1e = 0;                               // 22.5 ns: sample
      #499    vin = v_p1;                            // 22.999 ns
      #1      p1 = 0;                                // 23.0 ns: decide
      #2000   p2 = 1;                                // 25.0 ns
      q1 = d1; q0 = d0;
      #10000  r10 = vres;                            // p2 + 10 ns
      #10000  r20 = vres;                            // p2 + 20 ns
      #3000   rf = vres; p2 = 0;                     // 48.0 ns: p2 fall
      #2000;                                         // 50.0 ns
      $fwrite(fo, "%0d %.9e %0d %0d %.9e %.9e %.9e\n", k, dut.held, q1, q0, r10, r20, rf);
      k = k + 1;
    end
    $fclose(fs);
    $fclose(fo);
    $display("fit_tb: %0d periods", k);
    $finish;
  end
endmodule
