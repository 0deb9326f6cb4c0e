// stage_model: real-number model of tundra-stage, the front 1.5-bit MDAC stage, one period at a
// time (architecture, "Model and logic"). Its parameters come from block simulations of the
// transistor stage at one corner and seed (model/params.py writes them).
//
//   sample  (p1e fall)  held = vin + (t_samp - tau_sw) * dvin/dt + n_samp
//           tau_sw = (tau_sw(vcm + vin/2) + tau_sw(vcm - vin/2)) / 2, each side's switch at its
//           own level (first-order lag of an RC switch on a ramp), n_samp ~ N(0, sig_samp)
//   decide  (p1 fall)   D = +1 if vin > thr_p, -1 if vin < thr_n, else 0, on the continuous
//           input; cal_en = 1 takes (cal_d1, cal_d0) instead. (d1, d0) = 10, 00, 01 for
//           D = +1, 0, -1; held until p1 rises, 00 during p1
//   hold    (p2)        vres_f = ((1 + Cs/Cf) held - (Cs/Cf) D VREF) / (1 + 1/(A beta)) + vos + n_hold,
//           n_hold ~ N(0, sig_hold); vres starts from 0 at p2 rise (the output is reset in p1),
//           slews at `slew` while the linear response would be faster, then settles as
//           (1 - k_d) exp(-t/tau) + k_d exp(-t/tau_d)
//   reset   (p1)        vres = 0
//
// Parameters: +params=FILE, one "name value" pair a line in SI units, '#' starts a comment; a
// missing, repeated or unknown name, or a line that does not read as a name and one number, is
// fatal. Noise: +seed=N (default 1), one seed gives one repeatable sequence (Box-Muller on
// $random). vres is updated every TSTEP_PS from p2 rise, 1 ps ahead of the grid instant whose
// value it carries, so a reader at p2 fall (a multiple of TSTEP_PS after p2 rise) gets the
// value at that instant without a race.
`timescale 1ps/1ps
module stage_model #(
  parameter integer TSTEP_PS = 500      // residue update step in p2, ps
) (
  input  logic p1, p1e, p2,
  input  real  vin,        // differential input at the stage's pins, V
  input  real  vin_slope,  // its time derivative, V/s (0 for a held input)
  input  logic cal_en, cal_d1, cal_d0,
  output logic d1, d0,
  output real  vres        // differential residue, V (0 in p1)
);

  // --- parameters (names as in the parameter file)
  localparam integer NPAR = 21;
  real vref, cs_cf, a_beta, vos, thr_p, thr_n, vcm, t_samp;
  real slew, tau, k_d, tau_d, sig_samp, sig_hold;
  real tau_sw_tab [0:6];                  // switch time constant at the levels below, s
  real lev_tab    [0:6];                  // single-ended input levels, V
  integer seed;
  bit seen [0:NPAR-1];                    // names read from the file


  function automatic string par_name(input integer i);
    case (i)
      0: par_name = "vref";
      1: par_name = "cs_cf";
      2: par_name = "a_beta";
      3: par_name = "vos";
      4: par_name = "thr_p";
      5: par_name = "thr_n";
      6: par_name = "vcm";
      7: par_name = "t_samp";
      8: par_name = "slew";
      9: par_name = "tau";
      10: par_name = "k_d";
      11: par_name = "tau_d";
      12: par_name = "sig_samp";
      13: par_name = "sig_hold";
      14: par_name = "tau_sw_0p30";
      15: par_name = "tau_sw_0p40";
      16: par_name = "tau_sw_0p50";
      17: par_name = "tau_sw_0p55";
      18: par_name = "tau_sw_0p60";
      19: par_name = "tau_sw_0p70";
      20: par_name = "tau_sw_0p80";
      default: par_name = "?";
    endcase
  endfunction

  function automatic integer par_index(input string name);
    integer i;
    for (i = 0; i < NPAR; i = i + 1)
      if (name == par_name(i)) return i;
    return -1;
  endfunction

  task automatic set_par(input integer i, input real v);
    case (i)
      0: vref = v;       1: cs_cf = v;      2: a_beta = v;     3: vos = v;
      4: thr_p = v;      5: thr_n = v;      6: vcm = v;        7: t_samp = v;
      8: slew = v;       9: tau = v;        10: k_d = v;       11: tau_d = v;
      12: sig_samp = v;  13: sig_hold = v;
      default: tau_sw_tab[i - 14] = v;
    endcase
  endtask

  task automatic read_params(input string fname);
    integer fd, n, i, lineno, k;
    string line, body, name, extra;
    real value;
    for (i = 0; i < NPAR; i = i + 1) seen[i] = 0;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "stage_model: cannot read the parameter file %s", fname);
    lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno = lineno + 1;
      // drop the comment: everything from the first '#'
      body = line;
      for (k = 0; k < line.len(); k = k + 1)
        if (line[k] == "#") begin
          body = line.substr(0, k - 1);
          break;
        end
      if (body.len() == 0) continue;
      n = $sscanf(body, "%s %f %s", name, value, extra);
      if (n == 0 || n == -1) continue;    // blank line
      if (n != 2) $fatal(1, "stage_model: %s line %0d is not one name and one number: %s",
                         fname, lineno, line);
      i = par_index(name);
      if (i < 0) $fatal(1, "stage_model: %s line %0d: unknown parameter %s", fname, lineno, name);
      if (seen[i]) $fatal(1, "stage_model: %s line %0d: %s given twice", fname, lineno, name);
      if (value != value) $fatal(1, "stage_model: %s line %0d: %s is not a number", fname, lineno, name);
      seen[i] = 1;
      set_par(i, value);
    end
    $fclose(fd);
    for (i = 0; i < NPAR; i = i + 1)
      if (!seen[i]) $fatal(1, "stage_model: %s lacks the parameter %s", fname, par_name(i));
    // values the equations cannot use
    if (!(cs_cf > 0.0))  $fatal(1, "stage_model: cs_cf must be positive");
    if (!(a_beta > 0.0)) $fatal(1, "stage_model: a_beta must be positive");
    if (!(vref > 0.0))   $fatal(1, "stage_model: vref must be positive");
    if (!(thr_p > thr_n)) $fatal(1, "stage_model: thr_p must lie above thr_n");
    if (!(slew > 0.0) || !(tau > 0.0) || !(tau_d > 0.0))
      $fatal(1, "stage_model: slew, tau and tau_d must be positive");
    if (!(k_d >= 0.0 && k_d <= 1.0)) $fatal(1, "stage_model: k_d must lie in 0..1");
    if (!(sig_samp >= 0.0) || !(sig_hold >= 0.0)) $fatal(1, "stage_model: noise must not be negative");
    for (i = 0; i < 7; i = i + 1)
      if (!(tau_sw_tab[i] >= 0.0)) $fatal(1, "stage_model: tau_sw values must not be negative");
  endtask

  // --- the input switch's time constant at a single-ended level: linear between the table's
  // --- levels, flat outside them
  function automatic real tau_sw(input real v);
    integer i;
    if (v <= lev_tab[0]) return tau_sw_tab[0];
    if (v >= lev_tab[6]) return tau_sw_tab[6];
    for (i = 0; i < 6; i = i + 1)
      if (v <= lev_tab[i + 1])
        return tau_sw_tab[i] + (tau_sw_tab[i + 1] - tau_sw_tab[i]) * (v - lev_tab[i]) / (lev_tab[i + 1] - lev_tab[i]);
    return tau_sw_tab[6];
  endfunction

  // --- seeded Gaussian noise: Box-Muller on two uniforms in (0, 1] from $random
  function automatic real uniform();
    reg [31:0] r;
    r = $random(seed);
    return (r[30:0] + 1.0) / 2147483648.0;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // --- state of one period
  real held;          // sampled input, V differential
  integer dcode;      // D in {-1, 0, +1}
  real vfin;          // the hold phase's final value, V
  real e_lin;         // error at which the linear settling takes over from the slew, V
  real t_slew;        // duration of the slew segment, s
  real sgn;           // sign of the step from 0 to vfin

  string pfile;
  initial begin
    lev_tab[0] = 0.30; lev_tab[1] = 0.40; lev_tab[2] = 0.50; lev_tab[3] = 0.55;
    lev_tab[4] = 0.60; lev_tab[5] = 0.70; lev_tab[6] = 0.80;
    if (!$value$plusargs("params=%s", pfile)) $fatal(1, "stage_model: +params=FILE missing");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    read_params(pfile);
    held = 0.0;
    dcode = 0;
    d1 = 1'b0;
    d0 = 1'b0;
    vres = 0.0;
  end

  // --- sample at p1e fall: the switch's first-order lag on the input's slope, the constant
  // --- delay t_samp, kT/C noise
  always @(negedge p1e) begin
    held = vin + (t_samp - 0.5 * (tau_sw(vcm + 0.5 * vin) + tau_sw(vcm - 0.5 * vin))) * vin_slope
           + sig_samp * gauss();
  end

  // --- decide at p1 fall on the continuous input, or take the forced code
  always @(negedge p1) begin
    if (cal_en === 1'b1) begin
      d1 = cal_d1;
      d0 = cal_d0;
    end else begin
      d1 = (vin > thr_p);
      d0 = (vin < thr_n);
    end
    dcode = (d1 && !d0) ? 1 : ((d0 && !d1) ? -1 : 0);    // 11 puts VCM on both sides: D = 0
  end

  // --- p1: code cleared, output reset
  always @(posedge p1) begin
    d1 = 1'b0;
    d0 = 1'b0;
    dcode = 0;
    vres = 0.0;
  end

  // --- the residue in p2 at time t after p2 rise
  function automatic real vres_at(input real t);
    real e;
    if (t < t_slew) return sgn * slew * t;                        // slew-limited segment
    t = t - t_slew;
    e = e_lin * ((1.0 - k_d) * $exp(-t / tau) + k_d * $exp(-t / tau_d));   // linear settling
    return vfin - sgn * e;
  endfunction

  // --- hold: final value, then the step from 0 towards it
  always @(posedge p2) begin : hold
    integer n;
    vfin = ((1.0 + cs_cf) * held - cs_cf * dcode * vref) / (1.0 + 1.0 / a_beta)
           + vos + sig_hold * gauss();
    sgn = (vfin >= 0.0) ? 1.0 : -1.0;
    // the linear response's initial slope is e ((1 - k_d)/tau + k_d/tau_d): slew while that
    // exceeds `slew`, i.e. down to e_lin
    e_lin = slew / ((1.0 - k_d) / tau + k_d / tau_d);
    if (sgn * vfin > e_lin) begin
      t_slew = (sgn * vfin - e_lin) / slew;
    end else begin
      t_slew = 0.0;
      e_lin = sgn * vfin;
    end
    n = 1;
    #(TSTEP_PS - 1);
    while (p2 === 1'b1) begin
      vres = vres_at(n * TSTEP_PS * 1.0e-12);
      n = n + 1;
      #(TSTEP_PS);
    end
  end

endmodule
