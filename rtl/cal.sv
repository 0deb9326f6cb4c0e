// cal: foreground calibration of the front stage's weight (architecture, "Model and logic").
//
// On a cal_start pulse it runs four phases, each SKIP + N periods long, with the input held
// near a threshold (cal_vin_sel) and stepped over a small staircase (cal_step, below), and the
// stage's decision forced (cal_en, cal_d1, cal_d0):
//   phase 0  cal_vin_sel = 1 (+0.12 V, near the upper threshold)  D =  0  codes added
//   phase 1  cal_vin_sel = 1                                      D = +1  codes subtracted
//   phase 2  cal_vin_sel = 2 (-0.12 V, near the lower threshold)  D = -1  codes added
//   phase 3  cal_vin_sel = 2                                      D =  0  codes subtracted
// so that acc = N (mean(code | lower D) - mean(code | upper D)), summed over both thresholds,
// and weight = acc / (2 N) back-end LSBs, rounded to 8 fraction bits.
//
// Timing: the outputs are registered at clk (49 ns, after p2 falls); the stage decides at p1
// fall of the next period. The code that clk sees at the edge which changes the force or the
// input was made before the change and still counts for the old phase; the next one is the
// first made after it. The first SKIP = 2 codes of each phase are dropped all the same: a held
// input source that needs a period to reach its new level, or a decision latch that takes the
// force a period late, would otherwise put a code of the wrong kind into the mean.
//
// Dither. With the input held at one level the back end's quantization is dithered by the
// stage's own noise alone, sigma = 0.23 back-end LSB at the residue. A mean of floor(x + n),
// n ~ N(0, sigma), misses x - 1/2 by sum_m exp(-2 pi^2 m^2 sigma^2) sin(2 pi m x) / (pi m) (the
// floor's Fourier series): up to 0.11 LSB at sigma = 0.23 and up to 1/2 LSB with no noise, a
// systematic error that no averaging length reduces; the weight, a difference of two such
// means at each threshold, keeps up to about 0.2-0.3 LSB of it. So the held input is stepped:
// it is +-0.12 V + cal_step * 2^-14 V (61 uV a step), 1/16 back-end LSB at the residue (gain
// 2), the 16 steps spanning one LSB. cal_step is the phase counter's low four bits: it counts
// 0..15 once a period, so the N codes a phase uses (N consecutive periods, N a multiple of 16)
// hold every step exactly N/16 times, and both phases at a threshold see the same staircase:
// the input's own mean (7.5 steps) cancels in each difference. Each mean then averages the
// quantizer over 16 evenly spaced offsets, and sum_k floor(y + k/16) = floor(16 y) (k = 0..15)
// leaves a sawtooth of period 1/16 LSB: the deterministic part is at most 1/32 LSB per mean
// with no noise, and the stage's noise damps it by exp(-2 pi^2 16^2 sigma^2), nil at 0.23. A
// stage gain 1 % off 2 spreads the steps over 1 % more or less than one LSB, which leaves at
// most 0.0012 LSB a mean at sigma = 0.23 (the same series with the 16 steps' Dirichlet factor
// sin(16 pi m h) / (16 sin(pi m h)) on each term, h the step in LSB).
//
// Averaging length N = 2^LOG2_N = 1024 a side of each threshold. Per code the noise is about
// 0.36 back-end LSB (0.45 mV of stage noise and 0.56 mV of back-end quantization at the residue,
// 1 LSB = 1.95 mV), so the weight's random error is 0.36 / sqrt(N) = 0.011 LSB rms (the weight
// averages 4 N codes, each difference of means has 2 * 0.36^2 / N, and the two thresholds
// halve that). N = 256 would give 0.023 LSB rms, inside 0.1 LSB only at 4 sigma. A whole
// calibration takes 4 (N + SKIP) + 1 = 4105 periods, 205 us at 20 MS/s.
//
// Widths: acc holds +-2 N * 511 < 2^20, signed: LOG2_N + 11 = 21 bits. cnt counts to
// N + SKIP - 1: LOG2_N + 1 bits. LOG2_N is at least 8 (the rounding shift below is then at
// least 1, and N a multiple of 16). weight: 18 bits unsigned with 8 fraction bits (0 to
// 1023.996 LSB); a stage weight is near 256 and at most 511 (the back end's range), so it never
// overflows; a negative estimate (a broken stage or bench) is clamped to 0.
// Reset (asynchronous, active low): idle, no force, cal_step 0, weight 256.0 (the ideal stage),
// cal_done 0. cnt is cleared at the end of a calibration too, so cal_step is 0 whenever the
// logic is idle. A cal_start pulse while busy is ignored; cal_done stays high from the end of a
// calibration until the next one starts.
`timescale 1ps/1ps
module cal #(
  parameter int LOG2_N = 10,             // codes averaged a side of a threshold: 2^LOG2_N
  parameter int SKIP   = 2               // codes dropped at the start of each phase
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic [8:0]  be_code,
  output logic        cal_en, cal_d1, cal_d0,
  output logic [1:0]  cal_vin_sel,
  output logic [3:0]  cal_step,
  output logic        cal_busy, cal_done,
  output logic [17:0] weight
);
  localparam int N     = 1 << LOG2_N;
  localparam int AW    = LOG2_N + 11;     // accumulator width, signed
  localparam int CW    = LOG2_N + 1;      // phase counter width
  localparam int SHIFT = LOG2_N + 1 - 8;  // acc / (2 N) with 8 fraction bits: acc >>> SHIFT
  localparam logic [17:0] W_IDEAL = 18'h10000;   // 256.0

  logic [1:0]          phase;             // 0..3 as in the table above
  logic [CW-1:0]       cnt;               // codes seen in this phase
  logic signed [AW-1:0] acc;

  if (LOG2_N < 8) begin : g_log2_n_check
    $error("cal: LOG2_N below 8 (the rounding shift, and N a multiple of 16 for the staircase)");
  end

  // the input's staircase: cnt's low four bits, a register like the force's (0 in reset and
  // while idle). It is the step of the period that follows the edge which set cnt; that
  // period's code is counted at the next edge, cnt still unchanged, so the code counted with
  // cnt = c was made with step c mod 16
  assign cal_step = cnt[3:0];

  // The forced code and input of a phase, as the table above: (d1, d0) = 10 is D = +1,
  // 00 is D = 0, 01 is D = -1.
  function automatic logic [4:0] force_of(input logic [1:0] ph);  // {sel[1:0], en, d1, d0}
    case (ph)
      2'd0:    force_of = {2'd1, 1'b1, 2'b00};
      2'd1:    force_of = {2'd1, 1'b1, 2'b10};
      2'd2:    force_of = {2'd2, 1'b1, 2'b01};
      default: force_of = {2'd2, 1'b1, 2'b00};
    endcase
  endfunction

  wire                 last_code = (cnt == CW'(N + SKIP - 1));
  wire                 use_code  = (cnt >= CW'(SKIP));
  wire signed [AW-1:0] code_s    = AW'($signed({1'b0, be_code}));
  // phases 0 and 2 hold the lower D of their threshold: add; phases 1 and 3: subtract
  wire signed [AW-1:0] acc_next  = phase[0] ? acc - code_s : acc + code_s;
  // the final estimate, rounded half up, from the accumulator after the last code
  wire signed [AW-1:0] acc_round = acc_next + AW'(1 << (SHIFT - 1));
  wire signed [AW-1:0] w_est     = acc_round >>> SHIFT;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= 2'd0;
      cnt         <= '0;
      acc         <= '0;
      cal_busy    <= 1'b0;
      cal_done    <= 1'b0;
      cal_en      <= 1'b0;
      cal_d1      <= 1'b0;
      cal_d0      <= 1'b0;
      cal_vin_sel <= 2'd0;
      weight      <= W_IDEAL;
    end else if (!cal_busy) begin
      if (cal_start) begin
        phase    <= 2'd0;
        cnt      <= '0;
        acc      <= '0;
        cal_busy <= 1'b1;
        cal_done <= 1'b0;
        {cal_vin_sel, cal_en, cal_d1, cal_d0} <= force_of(2'd0);
      end
    end else begin
      if (use_code) acc <= acc_next;
      if (!last_code) begin
        cnt <= cnt + 1'b1;
      end else if (phase != 2'd3) begin
        phase <= phase + 1'b1;
        cnt   <= '0;
        {cal_vin_sel, cal_en, cal_d1, cal_d0} <= force_of(phase + 1'b1);
      end else begin
        // last code of the last phase: the estimate, the force released, the input back
        cal_busy <= 1'b0;
        cal_done <= 1'b1;
        cnt      <= '0;                  // cal_step 0 while idle
        {cal_vin_sel, cal_en, cal_d1, cal_d0} <= 5'b0;
        if (w_est < 0)
          weight <= '0;
        else
          weight <= w_est[17:0];
      end
    end
  end
endmodule
