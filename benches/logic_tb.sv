// logic_tb: self-checking bench of the calibration and correction logic (rtl/stage_cal.sv)
// around the stage's real-number model (model/stage_model.sv) and an ideal 9-bit back end.
// benches/logic.py writes the parameter files (known answers: cs_cf, a_beta, vos, thresholds
// and noise chosen there), runs this bench once per file and adds up the failures.
//
// Sequence: reset over two periods; the reset values; the converter on a set of held inputs
// over full scale with the reset weight (256.0, before calibration); one calibration, with a
// second cal_start pulse in its middle that the logic must ignore; the weight against its
// known answer; the same inputs again (after calibration).
// Checked throughout, one period at a time:
//   - the stage's code is legal (never 11); cal_en only while cal_busy; the forced code is
//     legal; a forced code is the code the stage gives; cal_vin_sel is 0, 1 or 2;
//   - the calibration's sequence: four runs of the same length, in this order, of
//     (cal_vin_sel, forced D) = (1, 0), (1, +1), (2, -1), (2, 0), and nothing else while busy;
//   - the input's staircase: cal_step is 0 while not busy; within each run it steps by +1
//     (mod 16) every period, and the last N periods of each run (those whose codes the logic
//     averages, after its SKIP) hold every step value exactly N/16 times. The source adds
//     cal_step * 2^-14 V to the calibration's level (+-VCAL) while cal_vin_sel is 1 or 2;
//   - cal_busy and cal_done: never both high; busy rises at the edge after cal_start, done
//     rises at the edge where busy falls and stays; the weight changes only at that edge;
//   - dout_valid is high exactly after periods that ran with no force and the signal at the
//     input, and each valid dout equals clip(be_code + (D + 1) weight, 0, 1023.75) rounded half
//     up to 2 fraction bits, from the code, back-end output and weight of its period;
//   - the weight against 512 VREF cs_cf / (1 + 1/(A beta)): with noise, within the bound below;
//     with no noise, exactly the value the noiseless back-end codes give: at each of the 16
//     steps the four phases' codes, N/16 times each, so acc = (N/16) sum_steps (differences)
//     and weight = acc / (2 N) = sum_steps (differences) / 32 LSB, 8 units of 2^-8 a count,
//     which leaves the rounding nothing to drop;
//   - the reconstruction: per input the mean of M_AVG corrected codes against the ideal line
//     L(vin) = 512 g (1 + cs_cf) vin + 256 + 512 VREF cs_cf g + 512 vos - 1/2, g = 1/(1 + 1/(A beta)),
//     which is what be_code + (D + 1) * (true weight) gives on average in every segment
//     (the -1/2 is the back end's floor); after calibration within TOL_R, and before it (the
//     reset weight with a stage gain that is not 2) worse than both TOL_R and the after figure.
// Tolerances, with sigma the residue's noise in back-end LSB (from sig_samp and sig_hold):
//   weight: the calibration's input steps over 16 levels 2^-14 V apart, h = 512 G 2^-14 back-end
//     LSB apart at the residue (G = (1 + cs_cf) g, the stage's gain; h = 1/16 at G = 2). A mean
//     of floor(x + k h + n), N/16 codes at each step k = 0..15 with noise n of rms sigma, misses
//     its line x + 7.5 h - 1/2 by at most (the floor's Fourier series, each harmonic averaged
//     over the 16 steps: a Dirichlet factor, 0 at h = 1/16 unless 16 divides m)
//       B = sum_m |sin(16 pi m h) / (16 sin(pi m h))| exp(-2 pi^2 m^2 sigma^2) / (pi m),
//     taken to m = 64 (the rest is below 5e-6 LSB for any sigma of at least 0.01 LSB). The
//     weight is half the sum of two differences of means: at most 2 B. Added: 4 sigma of the
//     random part, sqrt(sigma^2 + 1/12) / sqrt(N) (per code the noise and the quantizer's
//     spread, variance v; the weight's variance is (4 v / N) / 4), and 1/512, the estimate's
//     rounding to 8 fraction bits; no more than 1 LSB. At sigma = 0.23 LSB and G = 2.005:
//       B = 0.0003, tol = 2 x 0.0003 + 4 x sqrt(0.0529 + 0.0833) / sqrt(1024) + 0.002 = 0.049 LSB;
//     with the input held at one level (h = 0, the series' factor 1) B would be 0.115 and the
//     tolerance 0.277 LSB, which is what the staircase removes.
//   reconstruction: 1/2 (the floor's error in a mean) + 1/8 (dout's rounding) + 2 x the
//     weight's tolerance (D + 1 = 2 at the top; with no noise, the noiseless estimate's own
//     distance from the known answer, plus 1/256) + 4 sigma / sqrt(M_AVG).
// Each failed check prints "FAIL" with its values and counts; the run ends printing
// "failures = N". Period limits (CAL_LIMIT, MAX_PERIODS) end with $fatal a run that does not
// finish.
// Plusargs: +params=FILE (read by the model, and here for the known answers), +seed=N (the
// model's noise).
//
// logic_reset_tb (below): the reset test. It counts every output bit of stage_cal that is X or
// Z after an asynchronous reset with no clock, at the release, and after three clocks past it;
// prints "reset_unknowns = N" (a bit unknown at any of those instants counts once).
`timescale 1ps/1ps
module logic_tb;
  localparam real    VCAL        = 0.12;   // the input near a threshold during calibration, V
  localparam real    VSTEP       = 1.0 / 16384.0;  // the calibration's input step, 2^-14 V
  localparam integer M_AVG       = 16;     // corrected codes averaged at each test input
  localparam integer NIN         = 29;     // test inputs over full scale
  localparam integer CAL_LIMIT   = 6000;   // periods: the calibration must end within these
  localparam integer MAX_PERIODS = 8000;   // periods: the whole run must end within these
  localparam integer RUNS_MAX    = 8;      // runs of the calibration's sequence recorded
  localparam real    PI          = 3.141592653589793;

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
                   .cal_vin_sel(cal_vin_sel), .cal_step(cal_step), .cal_busy(cal_busy),
                   .cal_done(cal_done), .weight(weight), .dout(dout), .dout_valid(dout_valid));

  // the logic's averaging length and skip, to know the sequence's run length (read at time 0)
  integer N_CAL, SKIP;

  // --- failures
  integer failures = 0;
  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL %s", what);
  endtask

  // --- the known answers' parameters, from the same file as the model's (the model checks
  // --- the file's form; here only the names the known answers use are taken)
  real vref, cs_cf, a_beta, vos, thr_p, thr_n, sig_samp, sig_hold;
  task automatic read_known(input string fname);
    integer fd, n, got;
    string line, name;
    real value;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "logic_tb: cannot read %s", fname);
    got = 0;
    while ($fgets(line, fd) > 0) begin
      n = $sscanf(line, "%s %f", name, value);
      if (n != 2) continue;
      if      (name == "vref")     begin vref = value;     got = got | 1;   end
      else if (name == "cs_cf")    begin cs_cf = value;    got = got | 2;   end
      else if (name == "a_beta")   begin a_beta = value;   got = got | 4;   end
      else if (name == "vos")      begin vos = value;      got = got | 8;   end
      else if (name == "thr_p")    begin thr_p = value;    got = got | 16;  end
      else if (name == "thr_n")    begin thr_n = value;    got = got | 32;  end
      else if (name == "sig_samp") begin sig_samp = value; got = got | 64;  end
      else if (name == "sig_hold") begin sig_hold = value; got = got | 128; end
    end
    $fclose(fd);
    if (got != 255) $fatal(1, "logic_tb: %s lacks a parameter of the known answers (mask %0d)", fname, got);
  endtask

  // --- the ideal 9-bit back end: code = floor((vres + 0.5) * 512), clipped to 0..511
  function automatic integer quantise(input real v);
    real x;
    x = $floor((v + 0.5) * 512.0);
    if (x < 0.0) x = 0.0;
    if (x > 511.0) x = 511.0;
    return $rtoi(x);
  endfunction

  // --- the residue equation's final value with no noise, for a held input and a decision
  function automatic real vres_final(input real v, input integer d);
    return ((1.0 + cs_cf) * v - cs_cf * d * vref) / (1.0 + 1.0 / a_beta) + vos;
  endfunction

  function automatic integer d_of(input logic a, input logic b);  // (d1, d0) -> D
    return (a && !b) ? 1 : ((b && !a) ? -1 : 0);
  endfunction

  // --- the input: the held test level, or the calibration's level near a threshold plus its
  // --- staircase step
  real vsig = 0.0;
  function automatic real src();
    case (cal_vin_sel)
      2'd1:    return VCAL + cal_step * VSTEP;
      2'd2:    return -VCAL + cal_step * VSTEP;
      default: return vsig;
    endcase
  endfunction

  // --- records of the calibration's sequence: runs of the same (sel, en, d1, d0) while busy
  logic [4:0] run_key [0:RUNS_MAX-1];
  integer     run_len [0:RUNS_MAX-1];
  integer     step_hist [0:16*RUNS_MAX-1];  // per run, periods past the first SKIP at each step
  integer     nruns = 0;
  integer     busy_rise = 0, done_rise = 0;

  // --- one period with its checks; clocks as the transistor stage sees them (architecture,
  // --- Signal conventions); the input is updated 1 ps before each instant the model reads it
  integer period = 0;
  logic   en_dec;
  logic [1:0] force_dec;
  logic   en_q, busy_q, done_q, rst_q;
  logic [1:0] sel_q;
  logic [3:0] step_q;
  logic [17:0] w_q;
  integer be_q, dd_q, expect_q;
  real    sum_q;
  task automatic one_period();
    #1000   p1 = 1; p1e = 1;                     //  1.0 ns
    if (cal_vin_sel == 2'd3) fail($sformatf("period %0d: cal_vin_sel = 3", period));
    #21499  vin = src();
    #1      p1e = 0;                             // 22.5 ns: sample frozen
    #499    vin = src();
    #1      p1 = 0;                              // 23.0 ns: decision
    en_dec = cal_en; force_dec = {cal_d1, cal_d0};
    #500                                         // 23.5 ns: the code is out
    if (d1 === 1'b1 && d0 === 1'b1) fail($sformatf("period %0d: the stage's code is 11", period));
    if ((^{d1, d0}) === 1'bx) fail($sformatf("period %0d: the stage's code is unknown: %b%b", period, d1, d0));
    if (en_dec === 1'b1) begin
      if (force_dec == 2'b11) fail($sformatf("period %0d: forced code 11", period));
      if ({d1, d0} !== force_dec)
        fail($sformatf("period %0d: forced %b but the stage gives %b%b", period, force_dec, d1, d0));
    end
    #1500   p2 = 1;                              // 25.0 ns
    #23000  p2 = 0; be_code = quantise(vres);    // 48.0 ns: the back end reads the residue
    #900                                         // 48.9 ns: what the edge will see
    rst_q = rst_n; en_q = cal_en; sel_q = cal_vin_sel; step_q = cal_step; busy_q = cal_busy;
    done_q = cal_done; w_q = weight;
    be_q = be_code; dd_q = d_of(d1, d0);
    #100    clk = 1;                             // 49.0 ns
    #500    clk = 0;                             // 49.5 ns: the edge's results
    if (rst_q) post_edge_checks();
    #500    period = period + 1;                 // 50.0 ns
    if (period > MAX_PERIODS) $fatal(1, "logic_tb: no end after %0d periods", MAX_PERIODS);
  endtask

  task automatic post_edge_checks();
    logic [4:0] key;
    // outputs known
    if ((^{cal_en, cal_d1, cal_d0, cal_vin_sel, cal_step, cal_busy, cal_done, weight, dout, dout_valid}) === 1'bx)
      fail($sformatf("period %0d: an output is unknown", period));
    // busy and done
    if (cal_busy && cal_done) fail($sformatf("period %0d: cal_busy and cal_done both high", period));
    if ((cal_en || cal_vin_sel != 2'd0 || cal_step != 4'd0) && !cal_busy)
      fail($sformatf("period %0d: force, input select or step (en %b, sel %0d, step %0d) while not busy",
                     period, cal_en, cal_vin_sel, cal_step));
    if (cal_busy && !busy_q) busy_rise = busy_rise + 1;
    if (cal_done && !done_q) begin
      done_rise = done_rise + 1;
      if (!(busy_q && !cal_busy)) fail($sformatf("period %0d: cal_done rose but cal_busy did not fall", period));
    end
    if (done_q && !cal_done && !cal_busy)
      fail($sformatf("period %0d: cal_done fell with no new calibration", period));
    if (weight !== w_q && !(busy_q && !cal_busy))
      fail($sformatf("period %0d: weight changed from %0d to %0d outside the end of a calibration", period, w_q, weight));
    // dout_valid and dout
    if (dout_valid !== (!en_q && sel_q == 2'd0))
      fail($sformatf("period %0d: dout_valid %b after a period with cal_en %b, cal_vin_sel %0d", period, dout_valid, en_q, sel_q));
    if (dout_valid) begin
      sum_q = be_q + (dd_q + 1) * (w_q / 256.0);
      expect_q = $rtoi($floor(sum_q * 4.0 + 0.5));
      if (expect_q > 4095) expect_q = 4095;
      if (dout != expect_q)
        fail($sformatf("period %0d: dout %0d, expected %0d (be_code %0d, D %0d, weight %0d)", period, dout, expect_q, be_q, dd_q, w_q));
    end
    // the calibration's sequence, and the staircase within each run
    if (cal_busy) begin
      key = {cal_vin_sel, cal_en, cal_d1, cal_d0};
      if (busy_q && nruns > 0 && run_key[nruns - 1] == key) begin
        if (cal_step != step_q + 4'd1)
          fail($sformatf("period %0d: cal_step %0d after %0d, expected one more (mod 16)", period, cal_step, step_q));
        run_len[nruns - 1] = run_len[nruns - 1] + 1;
      end else if (nruns < RUNS_MAX) begin
        run_key[nruns] = key; run_len[nruns] = 1; nruns = nruns + 1;
      end else fail($sformatf("period %0d: more than %0d runs in the calibration", period, RUNS_MAX));
      // the period after this edge makes the run's code number run_len - 1 (from 0): the
      // logic averages it when that is SKIP or more
      if (run_len[nruns - 1] > SKIP)
        step_hist[16 * (nruns - 1) + cal_step] = step_hist[16 * (nruns - 1) + cal_step] + 1;
    end
  endtask

  // --- the converter on the test inputs: worst |mean(dout) - L(vin)|, in LSB
  real vtest [0:NIN-1];
  real g, w_true;
  function automatic real ideal_line(input real v);
    return 512.0 * g * (1.0 + cs_cf) * v + 256.0 + 512.0 * vref * cs_cf * g + 512.0 * vos - 0.5;
  endfunction

  task automatic convert_all(input string label, output real worst);
    integer i, k, nvalid;
    real acc, err;
    worst = 0.0;
    for (i = 0; i < NIN; i = i + 1) begin
      vsig = vtest[i];
      one_period();                        // the first period at this level
      acc = 0.0; nvalid = 0;
      for (k = 0; k < M_AVG; k = k + 1) begin
        one_period();
        if (dout_valid) begin acc = acc + dout / 4.0; nvalid = nvalid + 1; end
      end
      if (nvalid != M_AVG) begin
        fail($sformatf("%s: vin %.4f: %0d of %0d codes valid", label, vsig, nvalid, M_AVG));
        continue;
      end
      err = acc / M_AVG - ideal_line(vsig);
      if (err < 0) err = -err;
      if (err > worst) worst = err;
    end
  endtask

  string pfile, tol_w_text;
  integer i, k, w_exact, diffsum;
  real sigma, tol_w, tol_w_recon, tol_r, w_lsb, err_w, worst_before, worst_after, bias, h, dk, vc;
  logic noisy;
  initial begin
    if (!$value$plusargs("params=%s", pfile)) $fatal(1, "logic_tb: +params=FILE missing");
    read_known(pfile);
    for (i = 0; i < 16 * RUNS_MAX; i = i + 1) step_hist[i] = 0;
    N_CAL = u_cal.u_cal.N;
    SKIP = u_cal.u_cal.SKIP;
    g = 1.0 / (1.0 + 1.0 / a_beta);
    w_true = 512.0 * vref * cs_cf * g;
    sigma = 512.0 * $sqrt((sig_samp * (1.0 + cs_cf) * g) ** 2 + sig_hold ** 2);
    noisy = (sigma > 0.0);
    // the noiseless estimate: the four phases' back-end codes at each step of the staircase
    diffsum = 0;
    for (k = 0; k < 16; k = k + 1) begin
      vc = k * VSTEP;                      // as src() adds it
      diffsum = diffsum + (quantise(vres_final(VCAL + vc, 0)) - quantise(vres_final(VCAL + vc, 1)))
                        + (quantise(vres_final(-VCAL + vc, -1)) - quantise(vres_final(-VCAL + vc, 0)));
    end
    w_exact = 8 * diffsum;                 // diffsum / 32 LSB, in units of 2^-8
    // the weight's tolerance (header): the staircase's residual B, to m = 64
    h = 512.0 * (1.0 + cs_cf) * g * VSTEP;
    bias = 0.0;
    for (k = 1; k <= 64; k = k + 1) begin
      dk = $sin(PI * k * h);
      dk = (dk < 1e-9 && dk > -1e-9) ? 1.0 : $sin(16.0 * PI * k * h) / (16.0 * dk);
      if (dk < 0.0) dk = -dk;
      bias = bias + dk * $exp(-2.0 * PI * PI * k * k * sigma * sigma) / (PI * k);
    end
    tol_w = 2.0 * bias + 4.0 * $sqrt(sigma * sigma + 1.0 / 12.0) / $sqrt(1.0 * N_CAL) + 1.0 / 512.0;
    if (tol_w > 1.0) tol_w = 1.0;
    tol_w_recon = noisy ? tol_w : ((w_exact / 256.0 > w_true) ? w_exact / 256.0 - w_true : w_true - w_exact / 256.0) + 1.0 / 256.0;
    tol_r = 0.5 + 0.125 + 2.0 * tol_w_recon + 4.0 * sigma / $sqrt(1.0 * M_AVG);
    if (noisy) tol_w_text = $sformatf("%.4f LSB (staircase residual %.5f LSB a mean)", tol_w, bias);
    else       tol_w_text = "exact (the noiseless codes)";
    $display("logic_tb: %s, N = %0d, SKIP = %0d, sigma = %.3f LSB, step %.4f LSB, weight tolerance %s, reconstruction tolerance %.3f LSB",
             pfile, N_CAL, SKIP, sigma, h, tol_w_text, tol_r);
    if (N_CAL < 256 || (N_CAL & (N_CAL - 1)) != 0) fail($sformatf("averaging length %0d: not a power of two of at least 256", N_CAL));
    // test inputs: 25 over full scale and 4 within 4 mV of the thresholds
    for (i = 0; i < 25; i = i + 1) vtest[i] = -0.48 + 0.04 * i;
    vtest[25] = thr_p - 0.004; vtest[26] = thr_p + 0.004;
    vtest[27] = thr_n - 0.004; vtest[28] = thr_n + 0.004;

    // reset over two periods, then its values
    one_period(); one_period();
    rst_n = 1;
    if (weight !== 18'h10000) fail($sformatf("reset weight %h, expected 10000 (256.0)", weight));
    if (cal_busy !== 1'b0 || cal_done !== 1'b0 || cal_en !== 1'b0 || cal_vin_sel !== 2'd0 || cal_step !== 4'd0)
      fail($sformatf("reset: busy %b done %b en %b sel %0d step %0d", cal_busy, cal_done, cal_en, cal_vin_sel, cal_step));
    one_period();

    // before calibration
    convert_all("before calibration", worst_before);

    // calibration, with a second cal_start in its middle (ignored by the logic)
    cal_start = 1; one_period(); cal_start = 0;
    if (!cal_busy) fail("cal_busy not high at the edge after cal_start");
    k = 0;
    while (!cal_done) begin
      if (k == 1500) cal_start = 1;
      one_period();
      cal_start = 0;
      k = k + 1;
      if (k > CAL_LIMIT) $fatal(1, "logic_tb: calibration not done after %0d periods", CAL_LIMIT);
    end
    $display("cal_periods = %0d", k + 1);
    if (busy_rise != 1 || done_rise != 1)
      fail($sformatf("cal_busy rose %0d times and cal_done %0d times, expected once each", busy_rise, done_rise));
    if (nruns != 4) fail($sformatf("the calibration ran %0d runs of force and input, expected 4", nruns));
    for (i = 0; i < nruns && i < 4; i = i + 1) begin
      case (i)
        0: if (run_key[i] != {2'd1, 1'b1, 2'b00}) fail($sformatf("run 0: (sel, en, d1d0) = %b, expected 01 1 00 (upper, D = 0)", run_key[i]));
        1: if (run_key[i] != {2'd1, 1'b1, 2'b10}) fail($sformatf("run 1: (sel, en, d1d0) = %b, expected 01 1 10 (upper, D = +1)", run_key[i]));
        2: if (run_key[i] != {2'd2, 1'b1, 2'b01}) fail($sformatf("run 2: (sel, en, d1d0) = %b, expected 10 1 01 (lower, D = -1)", run_key[i]));
        3: if (run_key[i] != {2'd2, 1'b1, 2'b00}) fail($sformatf("run 3: (sel, en, d1d0) = %b, expected 10 1 00 (lower, D = 0)", run_key[i]));
      endcase
      if (run_len[i] != N_CAL + SKIP) fail($sformatf("run %0d lasted %0d periods, expected %0d", i, run_len[i], N_CAL + SKIP));
      for (k = 0; k < 16; k = k + 1)
        if (step_hist[16 * i + k] != N_CAL / 16)
          fail($sformatf("run %0d: step %0d held in %0d of the periods past the first %0d, expected %0d",
                         i, k, step_hist[16 * i + k], SKIP, N_CAL / 16));
    end

    // the weight
    w_lsb = weight / 256.0;
    err_w = w_lsb - w_true;
    $display("weight_lsb = %.6f", w_lsb);
    $display("weight_true_lsb = %.6f", w_true);
    $display("weight_err_lsb = %.6f", err_w);
    if (noisy) begin
      if (err_w > tol_w || err_w < -tol_w)
        fail($sformatf("weight %.4f LSB, known answer %.4f, error %.4f beyond %.4f", w_lsb, w_true, err_w, tol_w));
    end else begin
      if (weight != w_exact)
        fail($sformatf("weight %.6f LSB, the noiseless codes give %.6f (known answer %.4f)", w_lsb, w_exact / 256.0, w_true));
      if (err_w > 1.0 || err_w < -1.0)
        fail($sformatf("weight %.4f LSB, known answer %.4f, beyond 1 LSB", w_lsb, w_true));
    end

    // after calibration
    convert_all("after calibration", worst_after);
    $display("recon_err_before_lsb = %.4f", worst_before);
    $display("recon_err_after_lsb = %.4f", worst_after);
    $display("recon_tol_lsb = %.4f", tol_r);
    if (worst_after > tol_r)
      fail($sformatf("after calibration the worst reconstruction error is %.4f LSB, beyond %.4f", worst_after, tol_r));
    if (!(worst_before > tol_r && worst_before > worst_after))
      fail($sformatf("before calibration the worst error %.4f LSB is not above the tolerance %.4f and the after figure %.4f",
                     worst_before, tol_r, worst_after));
    if (!cal_done) fail("cal_done fell after the calibration");
    $display("periods = %0d", period);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

// The reset test: stage_cal alone, its inputs at defined levels, the clock still. rst_n falls
// from unknown to low at 1 ns, as at power-up; the outputs are read with no clock edge yet
// (the reset is asynchronous), then at the release, then after three clocks. Every output bit that is X or Z at any of those
// instants counts once.
module logic_reset_tb;
  logic clk = 0, rst_n, cal_start = 0, d1 = 0, d0 = 0;     // rst_n unknown until 1 ns
  logic [8:0] be_code = 9'd300;
  logic cal_en, cal_d1, cal_d0, cal_busy, cal_done, dout_valid;
  logic [1:0]  cal_vin_sel;
  logic [3:0]  cal_step;
  logic [17:0] weight;
  logic [11:0] dout;
  stage_cal u_cal (.clk(clk), .rst_n(rst_n), .cal_start(cal_start), .d1(d1), .d0(d0),
                   .be_code(be_code), .cal_en(cal_en), .cal_d1(cal_d1), .cal_d0(cal_d0),
                   .cal_vin_sel(cal_vin_sel), .cal_step(cal_step), .cal_busy(cal_busy),
                   .cal_done(cal_done), .weight(weight), .dout(dout), .dout_valid(dout_valid));

  localparam integer NOUT = 3 + 2 + 4 + 2 + 18 + 12 + 1;   // output bits
  logic [NOUT-1:0] unknown = '0;

  function automatic logic [NOUT-1:0] outputs();
    return {cal_en, cal_d1, cal_d0, cal_vin_sel, cal_step, cal_busy, cal_done, weight, dout, dout_valid};
  endfunction

  task automatic look(input string when);
    logic [NOUT-1:0] o;
    integer b, n;
    o = outputs();
    n = 0;
    for (b = 0; b < NOUT; b = b + 1)
      if (o[b] === 1'bx || o[b] === 1'bz) begin
        unknown[b] = 1'b1;
        n = n + 1;
      end
    $display("logic_reset_tb: %0d output bits unknown %s: %b", n, when, o);
  endtask

  integer i, total;
  initial begin
    #1000  rst_n = 0;                     // power-up: rst_n falls from unknown to low
    #9000  look("in reset, before any clock");
    #15000 rst_n = 1;
    #1     look("at the release");
    for (i = 0; i < 3; i = i + 1) begin
      #24999 clk = 1;
      #25000 clk = 0;
    end
    #1     look("after three clocks");
    total = 0;
    for (i = 0; i < NOUT; i = i + 1) total = total + unknown[i];
    $display("reset_unknowns = %0d", total);
    $finish;
  end
endmodule
