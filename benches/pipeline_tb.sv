// pipeline_tb: the front stage's real-number model (model/stage_model.sv), an ideal behavioural
// 9-bit back end and the calibration and correction logic (rtl/stage_cal.sv) as one converter.
// benches/pipeline.py writes the model's parameter file from block simulations at the corner
// and seed, runs this bench in Icarus and computes the SNDR from what it writes.
//
// Sequence: reset; one foreground calibration (the logic holds the input near each threshold
// through cal_vin_sel and forces D through cal_en); then, for each tone, WARM periods of a
// coherent -1 dBFS sine and NPTS recorded periods. Plusargs:
//   +params=FILE  the model's parameters      +seed=N     the model's noise seed
//   +npts=N       recorded periods a tone     +tones=M1,M2 (read as +m1= and +m2=) cycles in NPTS
//   +out=FILE     one line a recorded period: tone, index, dout (10.2 fixed point), be_code,
//                 d1, d0, weight (8 fraction bits)
//   +nocal        skip the calibration (the weight stays at its reset value, 256.0)
// Timing, as the transistor stage's clocks (architecture, Signal conventions): T = 50 ns, p1
// high 1.0-23.0 ns, p1e 1.0-22.5 ns, p2 25.0-48.0 ns; the back end reads the residue at p2
// fall (48 ns); clk rises 1 ns later, when the logic takes the code and the back end's output.
`timescale 1ps/1ps
module pipeline_tb;
  localparam real T      = 50.0e-9;
  localparam real VCAL   = 0.12;      // the input near a threshold during calibration, V diff
  localparam real AIN    = 0.4456;    // -1 dBFS of 1.0 V differential peak-to-peak, V peak
  localparam integer WARM = 8;        // periods of each tone before recording
  localparam integer CAL_LIMIT = 20000; // periods: a calibration that runs longer fails the run

  logic p1 = 0, p1e = 0, p2 = 0, clk = 0, rst_n = 0, cal_start = 0;
  real  vin = 0.0, vin_slope = 0.0, vres;
  logic d1, d0, cal_en, cal_d1, cal_d0, cal_busy, cal_done, dout_valid;
  logic [1:0]  cal_vin_sel;
  logic [3:0]  cal_step;
  logic [8:0]  be_code = 9'd256;
  logic [17:0] weight;
  logic [11:0] dout;

  stage_model u_stage (.p1(p1), .p1e(p1e), .p2(p2), .vin(vin), .vin_slope(vin_slope),
                       .cal_en(cal_en), .cal_d1(cal_d1), .cal_d0(cal_d0),
                       .d1(d1), .d0(d0), .vres(vres));
  stage_cal u_cal (.clk(clk), .rst_n(rst_n), .cal_start(cal_start), .d1(d1), .d0(d0),
                   .be_code(be_code), .cal_en(cal_en), .cal_d1(cal_d1), .cal_d0(cal_d0),
                   .cal_vin_sel(cal_vin_sel), .cal_step(cal_step), .cal_busy(cal_busy), .cal_done(cal_done),
                   .weight(weight), .dout(dout), .dout_valid(dout_valid));

  // --- the input: during calibration a level near a threshold plus the logic's staircase of
  // --- cal_step * 2^-14 V (16 steps span one back-end LSB at the residue); else the tone
  real f_in = 0.0, ph_in = 0.0;
  function automatic real src(input real t);
    case (cal_vin_sel)
      2'd1: src = VCAL + cal_step / 16384.0;
      2'd2: src = -VCAL + cal_step / 16384.0;
      default: src = AIN * $sin(6.283185307179586 * f_in * t + ph_in);
    endcase
  endfunction
  function automatic real src_slope(input real t);
    src_slope = (cal_vin_sel == 2'd0) ? AIN * 6.283185307179586 * f_in * $cos(6.283185307179586 * f_in * t + ph_in) : 0.0;
  endfunction

  // --- the ideal 9-bit back end: code = floor((vres + 0.5) * 512), clipped to 0..511
  function automatic logic [8:0] quantise(input real v);
    real x;
    x = $floor((v + 0.5) * 512.0);
    if (x < 0.0) x = 0.0;
    if (x > 511.0) x = 511.0;
    quantise = $rtoi(x);
  endfunction

  // --- clocks and the input's update 1 ps before each instant the model reads it (p1e fall,
  // --- p1 fall), with the value at that instant
  integer period = 0;
  task automatic one_period();
    real t0;
    t0 = period * T;
    #1000   p1 = 1; p1e = 1;                     //  1.0 ns
    #21499  vin = src(t0 + 22.5e-9); vin_slope = src_slope(t0 + 22.5e-9);
    #1      p1e = 0;                             // 22.5 ns
    #499    vin = src(t0 + 23.0e-9); vin_slope = src_slope(t0 + 23.0e-9);
    #1      p1 = 0;                              // 23.0 ns
    #2000   p2 = 1;                              // 25.0 ns
    #23000  p2 = 0; be_code = quantise(vres);    // 48.0 ns
    #1000   clk = 1;                             // 49.0 ns
    #500    clk = 0;                             // 49.5 ns
    #500    period = period + 1;                 // 50.0 ns
  endtask

  string outfile, pfile;
  integer fd, npts, m1, m2, k, n, tone, ms[0:1];
  initial begin
    if (!$value$plusargs("out=%s", outfile)) $fatal(1, "pipeline_tb: +out=FILE missing");
    if (!$value$plusargs("npts=%d", npts)) $fatal(1, "pipeline_tb: +npts=N missing");
    if (!$value$plusargs("m1=%d", m1) || !$value$plusargs("m2=%d", m2))
      $fatal(1, "pipeline_tb: +m1= and +m2= (cycles in npts periods) missing");
    ms[0] = m1; ms[1] = m2;
    fd = $fopen(outfile, "w");
    if (fd == 0) $fatal(1, "pipeline_tb: cannot write %s", outfile);
    // reset over two periods, then calibrate
    one_period(); one_period();
    rst_n = 1;
    one_period();
    if (!$test$plusargs("nocal")) begin
      cal_start = 1; one_period(); cal_start = 0;
      k = 0;
      while (!cal_done) begin
        one_period();
        k = k + 1;
        if (k > CAL_LIMIT) $fatal(1, "pipeline_tb: calibration not done after %0d periods", CAL_LIMIT);
      end
      $display("calibration_periods = %0d", k);
    end
    $display("weight_lsb = %.6f", weight / 256.0);
    for (tone = 0; tone < 2; tone = tone + 1) begin
      f_in = ms[tone] / (npts * T);
      ph_in = 0.3 + tone;
      for (n = -WARM; n < npts; n = n + 1) begin
        one_period();
        if (n >= 0) begin
          if (!dout_valid) $fatal(1, "pipeline_tb: dout not valid in tone %0d, period %0d", tone, n);
          $fwrite(fd, "%0d %0d %0d %0d %0d %0d %0d\n", tone, n, dout, be_code, d1, d0, weight);
        end
      end
    end
    $fclose(fd);
    $display("pipeline_tb: done, %0d periods", period);
    $finish;
  end
endmodule
