tundra-stage datasheet
======================

Front 1.5-bit MDAC stage of a 10-bit, 20 MS/s pipelined readout converter for image-sensor chips,
with its real-number model and its foreground calibration logic. IHP SG13G2, sg13_lv devices,
1.2 V.

Every figure here names its source: *extracted* (the drawn amplifier core's extracted netlist in
the whole stage; bias, switches, comparators and logic schematic), *schematic*, *model* (the
real-number model with parameters from block simulations at that corner and seed), *RTL*
(Icarus) or *routed* (the calibration logic after the OpenROAD flow). *CI run* is the whole
sign-off that ``make test`` runs on a clean clone with an empty HOME (2026-12-23, commit 354e079,
SIGNOFF OPEN, 68.6 min); the rows table comes from the *CI run of 2026-12-24* (commit 6808d32,
SIGNOFF OPEN, 27.8 min, cheaper bench settings), whose worst row figures agree with the earlier
run's within the tolerances of the README's "Bench cost"; the per-corner tables, the budget and
the model's figures below are the earlier run's; *plots* are ``make plots`` (fresh runs at tt).

What it is
----------
A 1.5-bit stage: two comparators at +-VREF/4 decide D in {-1, 0, +1}, and a switched-capacitor
MDAC (Cs = Cf = 0.5 pF a side on cap_cmim) makes the residue

    vres = (1 + Cs/Cf) vin - (Cs/Cf) D VREF = 2 vin - D VREF,   VREF = 0.5 V differential,

which the next stage converts. The amplifier is a PMOS-input folded cascode whose NMOS cascodes
are gain-boosted by a PMOS-input folded-cascode booster and whose PMOS cascodes by an NMOS-input
one, each booster with its own common-mode loop; a switched-capacitor (Castello) CMFB sets the
output common mode; a wide-swing cascode bias with a 3-bit booster trim is fed from a 20 uA bench
current; the input switches are bootstrapped (constant Vgs). The redundancy of +-125 mV absorbs
the comparators' offset, and the foreground calibration measures the stage's weight so the
digital correction follows the real interstage gain.

Pins and operating conditions
-----------------------------
.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - pin
     - function
     - condition
   * - vinp, vinn
     - differential input, sampled at p1e fall
     - VCM 0.55 V, +-0.5 V differential full scale, 50 ohm source in every bench
   * - voutp, voutn
     - residue, valid at p2 fall (next stage samples then)
     - swing 0.30-0.80 V a side
   * - vrefp, vrefn, vcm
     - DAC references and common mode
     - 0.80, 0.30, 0.55 V (bench: 5 ohm and 200 pF each)
   * - vcmi
     - summing-node reset level
     - 0.35 V
   * - ibias
     - bias current into the pin
     - 20 uA (crossings at +-10 %)
   * - trim2 trim1 trim0
     - booster-bias trim, (code + 4)/8
     - 100 (the full current) in every row
   * - p1, p1e, p2
     - sampling, early sampling, hold clocks
     - T = 50 ns; p1 1.0-23.0 ns, p1e 1.0-22.5 ns, p2 25.0-48.0 ns; 100 ps edges, 50 ohm
   * - d1, d0
     - decision code: 10 = +1, 00 = 0, 01 = -1 (11 never)
     - valid from the decision (under 1 ns after p1 fall) to p1 rise; read at p2 fall
   * - cal_en, cal_d1, cal_d0
     - cal_en = 1 forces (cal_d1, cal_d0) into the decision latch
     - same code and timing as d1 d0
   * - vdd, vss
     - supply
     - 1.08-1.32 V, -20 to 85 C

The calibration logic (rtl/stage_cal.sv) runs on one clock edge a period, 1 ns after p2 falls; its
ports are listed in the file's header.

Rows
----
Each row of the specification (and the project's own rows), with the worst figure that the CI run
of 2026-12-24 found over its corners and samples, in the sign-off's own words, its status and its source.

.. include:: datasheet_rows.rst

Corners of the CI run: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V,
-20 C, wcs), ff_cold (1.32 V, -20 C, bcs); noise at 85 C at each; mismatch with 8 fixed seeds where
a row asks, 2 for the SNDR.

Per corner (CI run; transistor rows on the extracted ota, the SNDR on the model):

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - DC gain at 0 / +0.5 / -0.5 V output (dB)
     - 84.4 / 83.0 / 82.9
     - 80.6 / 76.7 / 76.7
     - 87.8 / 85.6 / 85.6
     - 87.3 / 86.6 / 86.6
   * - beta (loops, at 1 MHz)
     - 0.407
     - 0.418
     - 0.413
     - 0.395
   * - f_cl / f_p2 (MHz)
     - 143 / 2084
     - 122 / 1221
     - 174 / 606
     - 173 / 2746
   * - f_ub_n / f_ub_p (MHz)
     - 196 / 276
     - 161 / 222
     - 204 / 295
     - 232 / 332
   * - main margin (deg)
     - 84.7
     - 87.9
     - 76.2
     - 81.7
   * - CM margin hold / p1 (deg)
     - 100.2 / 74.1
     - 102.2 / 67.6
     - 105.9 / 78.4
     - 99.7 / 80.6
   * - booster margins n / p (deg)
     - 57.3 / 59.1
     - 58.1 / 63.4
     - 51.9 / 59.0
     - 55.8 / 56.2
   * - settle: time to 0.5 mV (ns), error at 10 / 20 ns (mV)
     - 8.8, 0.23 / 0.023
     - 14.4, 4.32 / 0.069
     - 14.1, 4.83 / 0.030
     - 6.4, 0.043 / 0.014
   * - gain error, mean and 3 sigma of 8 seeds (%)
     - -0.003 +-0.078
     - -0.009 +-0.074
     - -0.003 +-0.077
     - +0.001 +-0.080
   * - noise at 85 C: sampled / hold / total (uV)
     - 106 / 191 / 218
     - 100 / 201 / 225
     - 100 / 201 / 225
     - 113 / 205 / 234
   * - 2kT/(Cs + Cf) beside it (uV)
     - 99.6
     - 95.0
     - 95.0
     - 104.9
   * - reconstruction error, normal / forced (LSB)
     - 0.033 / 0.035
     - 0.070 / 0.060
     - 0.111 / 0.075
     - 0.034 / 0.035
   * - power (mW; next-stage load on its own supply)
     - 2.10
     - 1.80
     - 1.74
     - 2.44
   * - pipeline SNDR after / before calibration, seeds 1 and 2 (dB, model)
     - 59.25, 59.27 / 58.71, 59.18
     - 58.82, 58.75 / 58.13, 58.58
     - 58.80, 58.67 / 58.02, 58.46
     - 59.49, 59.36 / 58.92, 59.26
   * - weight estimate / the model's own, seed 1 (back-end LSB)
     - 255.55 / 255.55
     - 255.39 / 255.41
     - 255.34 / 255.35
     - 255.50 / 255.53
   * - model noise at the corner's temperature, seed 1: sampled / hold at the input (uV)
     - 97 / 167
     - 100 / 198
     - 84 / 204
     - 95 / 154


Error budget beside the simulated figures
-----------------------------------------
The equations of a 1.5-bit stage at the front of a 10-bit pipeline (N = 10), with the feedback
factor beta as the loops bench simulates it (about 0.40, not the plan's 0.45: the input pair's
capacitance):

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - quantity
     - equation or target
     - simulated (extracted ota)
   * - DC gain
     - A >= 2^(N+1)/beta: 73.8 dB (beta 0.418) to 74.3 dB (0.395); target >= 76 dB at +-0.5 V
     - 76.7 dB worst (ss_hot, +-0.5 V); 83.0 dB tt
   * - static gain error
     - 1/(A beta)
     - 0.035 % at 76.7 dB and beta 0.418; 0.017 % at tt
   * - closed-loop bandwidth
     - f_cl = beta f_u >= 155 MHz, tau <= 1.0 ns
     - 122-174 MHz (tau 0.91-1.30 ns): below target at tt and ss_hot
   * - settling at 20 ns
     - slew + 7.6 tau <= 11 ns typical, 14 ns slow
     - 8.8 ns tt, 14.4 ns ss_hot to 0.5 mV
   * - booster placement
     - f_cl < f_ub < f_p2, ratios >= 2 (F3), >= 1.5 (F14)
     - ratios 1.17-1.94: inside the limit of 1, under both targets at ss_cold
   * - noise at 85 C
     - 2kT/(Cs + Cf) sampled + hold; 200 uV
     - 100-113 + 191-205 = 218-234 uV: missed (doc/failures.md, "Noise")
   * - power, tt
     - about 2.1 mW
     - 2.10 mW
   * - comparator
     - threshold error 3 sigma <= 40 mV
     - 24.1 mV worst
   * - SNDR at -1 dBFS
     - quantization 1/(1024 sqrt 12) = 282 uV with the stage noise at the input: 20 log(0.315 V / sqrt(282^2 + n^2) uV); n = 195 uV at tt, 222 uV at ss_hot and ss_cold gives 59.3 / 58.9 / 58.9 dB; limit 58 dB
     - 59.25 / 58.82 / 58.80 dB (seed 1, model with the block-simulated noise): noise-bound, as the budget says
   * - calibration
     - weight error well inside 0.1 back-end LSB: random 0.36/sqrt(N) = 0.011 LSB (N = 1024), quantization bias averaged over 16 input steps
     - 0.005-0.075 LSB from the model's own weight over every corner and seed


Model
-----
model/stage_model.sv is the stage as a real-number SystemVerilog model, one period at a time:
it samples the input at p1e fall with the input switch's level-dependent time constant
(tau_sw at seven levels) and seeded kT/C noise, decides D at p1 fall against the two thresholds
with their simulated offsets (or takes the forced code), and in p2 moves the residue towards
((1 + Cs/Cf) vin - (Cs/Cf) D VREF)/(1 + 1/(A beta)) + vos through a slew-limited segment and
(1 - k_d) exp(-t/tau) + k_d exp(-t/tau_d), plus the hold-phase noise. model/params.py takes every
parameter from block simulations at the bench's corner and seed (through the sign-off's header
and netlist: the extracted ota): the whole stage's static transfer and full-scale steps, the
switch's R_on probes, the comparators' bisection and the noise deck.

Parameters at tt (model_fit in the CI run; seed none, so the mismatch of the nominal devices):
Cs/Cf 0.99978; VREF 0.49951 V (the reference that keeps the fitted gain and step: the static fit
cannot split 1/(A beta) from a reference drop of 0.01 %, so A beta is printed as its cap, 1e5, and
A and beta themselves are ota_ac's and loops' figures); residue offset -1.5 uV; thresholds
+-120.85 mV; switch time constant 23.3 / 24.5 / 25.8 / 26.4 / 27.1 / 28.6 / 30.2 ps at 0.30 /
0.40 / 0.50 / 0.55 / 0.60 / 0.70 / 0.80 V; sampling delay t_samp -0.44 ns (the sample is the
input 0.44 ns before p1e's falling edge at the pins); slew 0.19 V/ns, tau 1.14 ns, k_d 0.0023,
tau_d 6.2 ns; sampled noise 96.8 uV at the input, hold noise 337 uV at the output.

Agreement at tt (model_fit, CI run): 16 inputs at least 25 mV from a threshold, D equal at all
16, worst residue difference 0.029 mV (row model_agreement, at most 1 mV); the full-scale steps
within 0.031 mV at p2 + 10 ns and 0.020 mV at p2 + 20 ns; on the sampler deck's -1 dBFS sine at
7/16 fs the residues within 0.58 mV (SINAD 108.7 dB transistors, 109.4 dB model; the sampling
network's 0.47 ns lag attenuates that sine by 0.033 % where the model's linear lag amplifies it,
failures note). At the slow corners the dynamics fit leaves the doublet's form (k_d near 1, one
2.2 ns exponential; up to 3.3 mV off the transistors at p2 + 10 ns, under 0.1 mV at p2 fall,
failures note); the model is judged against the transistors at tt only.

Calibration and correction
--------------------------
rtl/cal.sv holds the input near the upper threshold (+0.12 V) and forces D = 0, then D = +1,
then near the lower threshold (-0.12 V) D = -1, then D = 0; it skips 2 periods and averages the
back end's codes over N = 1024 periods in each of the four phases, while the held input steps over
a 16-level staircase of 61 uV (cal_step: one back-end LSB at the residue over the 16 steps, so the
quantizer is averaged over 16 offsets). The weight is the mean of the two thresholds' differences
of means, in back-end LSBs with 8 fraction bits; a calibration takes 4105 periods (205 us).
rtl/correct.sv gives dout = clip(be_code + (D + 1) weight, 0, 1023.75), 10 bits and 2 fraction
bits. Reset is asynchronous, active low; the weight resets to 256.0.

The logic bench (benches/logic_tb.sv, RTL and model in Icarus, CI run): three known-answer
parameter files (the stage's gain 0.6 % high with thresholds offset +20/-30 mV and 0.45 mV of
noise; 1.5 % low with a -4 mV residue offset and no noise; 0.6 % low with noise): weight errors
-0.021, -0.0004 and -0.007 back-end LSB (tolerance 0.049 LSB with noise, exact without);
reconstruction error over 29 inputs 0.32, 0.50 and 0.22 LSB after calibration, 3.0, 9.2 and
3.8 LSB before; every forced code legal and in its place; failures 0; reset test: 0 of 42
output bits unknown. Routed (flow, CI run; slow 1.08 V 125 C and fast 1.32 V -40 C Liberty, 5 %
derate, 50 ns clock): setup slack 19.43 ns (slow), hold slack 0.103 ns (fast), 0 routing
violations, 813 cells, 11,168 um^2 of cells. The back end's code is taken as arriving 25 ns
before the clock edge (from a registered back end); the bench's ideal back end gives it at p2
fall, 1 ns before the edge, which a real one would register first.

Crossings
---------
Beyond the locked corners, each block's shortest bench (ota_ac, loops, settle, comp, sampler) at
every MOS process corner of the kit at 1.08/1.32 V and -20/85 C, passives against transistors in
both directions and IBIAS +-10 %: doc/crossings.rst (generated by crossings/crossings.py; 136 runs
on the extracted ota, every row met). Design review F6 outside CI (``make f6``, schematic):
the NMOS cascode branches keep at least 84 uA (tt), 144 uA (ss_hot), 136 uA (ss_cold) and
33 uA (ff_cold) of their 0.35 mA during full-scale steps: neither cuts off.

Area and power
--------------
The drawn amplifier core (ota: main amplifier, both boosters, CMFB): 69.6 um x 163.6 um,
11,380 um^2 (signoff/ota.toml, CI run). Not drawn: Cs and Cf (16 units of 9.06 um x 9.06 um,
1,313 um^2 of MIM), the four boost capacitors (16 um x 16 um, 1,024 um^2), the switches, the
comparators, the ladder and the bias. The calibration logic, routed: 11,168 um^2 of cells (core
with fillers about 29,700 um^2). Power at tt 2.10 mW from every bench source (func, CI run;
1.74-2.44 mW over the corners), within 3.5 mW.

Plots
-----
Made by ``make plots`` from fresh runs at tt (doc/plot_*.py; the layout by ``make layout-png``):

.. image:: residue.png
.. image:: settle.png
.. image:: loops.png
.. image:: spectrum.png
.. image:: ota_layout.png

In this tree they are drawn by the same scripts from the func, settle, loops and pipeline
runs at tt of the CI run (extracted ota; the spectrum is the model's, seed 1).

What is not met
---------------
- noise: 218-234 uV at 85 C against 200 uV (extracted ota), after three recorded attempts
  (failures note, "Noise"; signoff/pending). The SNDR row, which carries this noise, is met.
- Design review F14's target of booster ratios of 1.5 (doublet_n 1.17 at ss_cold; the row's
  limit of 1 is met; signoff/pending).
- Outside the rows: the model's dynamics at the slow corners (above); the model, the pipeline
  and the logic were not run at the crossings.
