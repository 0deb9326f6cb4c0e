tundra-stage datasheet
======================

Front 1.5-bit MDAC stage of a 10-bit, 20 MS/s pipelined readout converter for image-sensor chips,
with its real-number model and its foreground calibration logic. IHP SG13G2, sg13_lv devices,
1.2 V.

Every figure here names its source: *extracted* (the drawn amplifier core's extracted netlist in
the whole stage, every stage bench; bias, switches, comparators and logic schematic), *schematic*,
*model* (the real-number model with parameters from block simulations at that corner and seed),
*RTL* (Icarus) or *routed* (the calibration logic after the OpenROAD flow). *CI run* is the whole
sign-off that ``make test`` runs on a clean clone with an empty HOME: the CI run of 376c22d on
2026-12-24 (signoff/ota.toml SIGNOFF PASS, signoff/stage.toml SIGNOFF OPEN, exit 0; 54.2 min of
wall time and 328.8 CPU-minutes). The rows table, the per-corner table, the budget and the model's
figures below are all that run's, each from its bench's run folder at the corner named; *plots*
are ``make plots`` (fresh runs at tt).

What it is
----------
A 1.5-bit stage: two comparators at +-VREF/4 decide D in {-1, 0, +1}, and a switched-capacitor
MDAC (Cs = Cf = 0.8 pF a side on cap_cmim, eight 0.1 pF units each) makes the residue

    vres = (1 + Cs/Cf) vin - (Cs/Cf) D VREF = 2 vin - D VREF,   VREF = 0.5 V differential,

which the next stage converts. The amplifier is a PMOS-input folded cascode whose NMOS cascodes
are gain-boosted by a PMOS-input folded-cascode booster and whose PMOS cascodes by an NMOS-input
one, each booster with its own common-mode loop; a switched-capacitor (Castello) CMFB sets the
output common mode; a wide-swing cascode bias with a 3-bit booster trim is fed from a 20 uA bench
current; the input switches are bootstrapped (constant Vgs). The redundancy of +-125 mV absorbs
the comparators' offset, and the foreground calibration measures the stage's weight so the
digital correction follows the real interstage gain.

Every bench loads the residue with the next stage (circuits/stage_load.spice: its switches, Cs =
Cf = 0.8 pF and sub-ADC, sized as this stage): the load the pipeline would build with the same
amplifier in its later stages. A pipeline that scales its later stages down presents a lighter
load, so these figures are for the heavier case.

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
of 376c22d found over its corners and samples, in the sign-off's own words, its status and its source.

.. include:: datasheet_rows.rst

Corners of the CI run: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V,
-20 C, wcs), ff_cold (1.32 V, -20 C, bcs); the noise deck at 85 C (the specification's row) and at
-20 C (the project's row noise_cold) at each, so ss_hot and ss_cold run the same noise deck (ss,
1.08 V, wcs) at each temperature and read the same; mismatch with 8 fixed seeds where a row asks,
2 for the SNDR.

Per corner (CI run of 376c22d; every transistor line on the extracted ota in the whole stage, the
comparators schematic; the SNDR, the weight and the model's noise on the model). loops linearises
three hold states (residue 0, +0.5 V with D = +1, -0.5 V with D = -1) and p1; where its row judges
the worst state the line says so, and beta and the frequencies are the residue-0 state's, which
the bench prints as the row figures:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - figure (bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - DC gain at 0 / +0.5 / -0.5 V output (dB; ota_ac)
     - 84.3 / 83.2 / 83.2
     - 80.5 / 77.1 / 77.2
     - 87.9 / 86.0 / 86.0
     - 87.3 / 86.7 / 86.7
   * - beta, residue-0 state (loops, at 1 MHz)
     - 0.412
     - 0.422
     - 0.418
     - 0.401
   * - f_cl / f_p2, residue-0 state (MHz; loops)
     - 141 / 2404
     - 116 / 1443
     - 157 / 838
     - 173 / 3145
   * - f_ub_n / f_ub_p, residue-0 state (MHz; loops)
     - 209 / 285
     - 172 / 231
     - 219 / 308
     - 247 / 342
   * - main margin, worst hold state (deg; loops)
     - 83.1
     - 86.0
     - 80.3
     - 80.9
   * - CM margin, worst hold state / p1 (deg; loops)
     - 102.7 / 69.6
     - 103.9 / 67.3
     - 105.7 / 78.4
     - 102.5 / 76.2
   * - booster margins n / p, worst of the hold states and p1 (deg; loops)
     - 58.2 / 60.8
     - 59.2 / 64.3
     - 53.9 / 60.0
     - 56.7 / 57.4
   * - booster CM margin, worst of both boosters, hold states and p1 (deg; loops)
     - 65.4
     - 66.2
     - 72.1
     - 66.7
   * - doublet_n / doublet_p, worst hold state (loops)
     - 1.47 / 2.03
     - 1.48 / 1.99
     - 1.40 / 1.93
     - 1.42 / 1.98
   * - settle: time to 0.5 mV (ns), error at 10 / 20 ns (mV)
     - 8.3, 0.159 / 0.019
     - 13.5, 1.82 / 0.020
     - 11.4, 1.10 / 0.015
     - 6.2, 0.042 / 0.011
   * - gain error, mean and 3 sigma of 8 seeds (%; gain)
     - -0.012 +-0.050
     - -0.011 +-0.054
     - -0.016 +-0.049
     - -0.007 +-0.050
   * - noise at 85 C: sampled / hold / total (uV; noise)
     - 87.0 / 143.9 / 168.1
     - 79.5 / 148.8 / 168.7
     - 79.5 / 148.8 / 168.7
     - 97.7 / 154.3 / 182.7
   * - noise at -20 C: sampled / hold / total (uV; noise)
     - 73.0 / 116.1 / 137.1
     - 66.3 / 147.9 / 162.0
     - 66.3 / 147.9 / 162.0
     - 84.2 / 119.2 / 145.9
   * - 2kT/(Cs + Cf) at 85 C beside it, with Cs + Cf as the noise deck finds it (uV; pF)
     - 78.6; 1.60
     - 75.0; 1.76
     - 75.0; 1.76
     - 82.8; 1.44
   * - reconstruction error, normal / forced (LSB; func)
     - 0.052 / 0.052
     - 0.149 / 0.106
     - 0.254 / 0.152
     - 0.070 / 0.051
   * - power (mW; func, next-stage load on its own supply)
     - 3.39
     - 2.91
     - 2.79
     - 3.93
   * - pipeline SNDR after / before calibration, seeds 1 and 2 (dB; pipeline, model)
     - 59.55, 59.49 / 59.26, 59.15
     - 59.61, 59.50 / 58.97, 59.13
     - 59.58, 59.66 / 59.01, 58.96
     - 59.47, 59.35 / 59.04, 58.82
   * - weight estimate / the model's own, seed 1 (back-end LSB; pipeline)
     - 255.59 / 255.70
     - 255.53 / 255.52
     - 255.49 / 255.56
     - 255.54 / 255.67
   * - model's noise at 85 C, seeds 1 / 2: sampled / hold / total at the input (uV; pipeline, "params: noise at +85 C")
     - 86.9 / 144.9 / 169.0; 86.8 / 143.5 / 167.8
     - 79.5 / 150.4 / 170.1; 79.5 / 149.4 / 169.2
     - 79.5 / 150.4 / 170.1; 79.5 / 149.4 / 169.2
     - 97.4 / 155.3 / 183.3; 97.4 / 153.6 / 181.8
   * - model's noise at -20 C, seeds 1 / 2: sampled / hold / total at the input (uV; pipeline, "params: noise at -20 C")
     - 73.0 / 117.4 / 138.2; 72.9 / 116.4 / 137.3
     - 66.3 / 155.4 / 169.0; 66.3 / 155.0 / 168.6
     - 66.3 / 155.4 / 169.0; 66.3 / 155.0 / 168.6
     - 84.1 / 120.2 / 146.7; 84.0 / 119.2 / 145.8
   * - the end the model takes (pipeline, "the model takes the ... end"), both seeds
     - +85 C
     - +85 C
     - +85 C
     - +85 C

The power row judges tt alone (3.39 mW, limit 3.5 mW); ff_cold draws 3.93 mW. In the
pipeline's seeded runs at ss the hold noise is higher at -20 C than at 85 C (155.4 against
150.4 uV, seed 1) but the total is lower; the model takes the end with the larger total, 85 C at
every corner and seed.


Error budget beside the simulated figures
-----------------------------------------
The equations of a 1.5-bit stage at the front of a 10-bit pipeline (N = 10), with the feedback
factor beta as the loops bench simulates it at residue 0 (0.401-0.422, not the plan's 0.45: the
input pair's capacitance). Simulated figures from the CI run of 376c22d:

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - quantity
     - equation or target
     - simulated (extracted ota)
   * - DC gain
     - A >= 2^(N+1)/beta: 73.7 dB (beta 0.422) to 74.2 dB (0.401); target >= 76 dB at +-0.5 V
     - 77.1 dB worst (ss_hot, +0.5 V); 83.2 dB tt (ota_ac)
   * - static gain error
     - 1/(A beta)
     - 0.033 % at 77.1 dB and beta 0.422; 0.017 % at tt
   * - closed-loop bandwidth
     - f_cl = beta f_u >= 155 MHz, tau <= 1.0 ns
     - 116-173 MHz (tau 0.92-1.38 ns; loops, residue 0): below target at tt (141 MHz) and ss_hot (116 MHz)
   * - settling at 20 ns
     - slew + 7.6 tau <= 11 ns typical, 14 ns slow
     - 8.3 ns tt, 13.5 ns ss_hot, 11.4 ns ss_cold to 0.5 mV (settle)
   * - booster placement
     - f_cl < f_ub < f_p2, ratios >= 2 (F3), >= 1.5 (F14, on the schematic)
     - ratios 1.40-2.03 over the hold states (loops): inside the limit of 1; doublet_n under 1.5 at every corner on the extracted ota (1.40 ss_cold to 1.48 ss_hot), doublet_p above 1.5
   * - noise at 85 C
     - 2kT/(Cs + Cf) sampled + hold; 200 uV
     - 79.5-97.7 + 143.9-154.3 = 168.1-182.7 uV (noise): met, 17 uV of margin at ff_cold; at -20 C 137.1-162.0 uV
   * - power, tt
     - about 3.4 mW with the amplifier scaled 1.6 x (failures, "Noise", attempt 4); limit 3.5 mW
     - 3.39 mW (func)
   * - comparator
     - threshold error 3 sigma <= 40 mV
     - 24.1 mV worst (comp, ss_hot; schematic)
   * - SNDR at -1 dBFS
     - quantization 1/(1024 sqrt 12) = 282 uV with the stage noise at the input, the noisier end's (85 C): 20 log(0.315 V / sqrt(282^2 + n^2) uV); n = 169 uV at tt, 170 uV at ss_hot and ss_cold, 183 uV at ff_cold (pipeline, seed 1) gives 59.6 / 59.6 / 59.6 / 59.4 dB; limit 58 dB
     - 59.55 / 59.61 / 59.58 / 59.47 dB (seed 1; 59.35-59.66 dB over both seeds, pipeline, model): noise-bound as the budget says, 1.35 dB of margin at the worst (ff_cold, seed 2)
   * - calibration
     - weight error well inside 0.1 back-end LSB: random 0.36/sqrt(N) = 0.011 LSB (N = 1024), quantization bias averaged over 16 input steps
     - 0.005-0.144 LSB from the model's own weight over every corner and seed (pipeline): above 0.1 LSB at tt (0.106, 0.134) and ff_cold (0.136, 0.144); no row judges it, and the SNDR rows are met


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
switch's R_on probes, the comparators' bisection and the noise deck at 85 C and at -20 C, of
which it takes the end with the larger total noise (sampled noise, hold noise and Cs + Cf from
that run).

Parameters at tt (model_fit in the CI run of 376c22d; seed none, so the mismatch of the nominal
devices): Cs/Cf 0.99990; VREF 0.49944 V (the reference that keeps the fitted gain and step: the
static fit cannot split 1/(A beta) from a reference drop of 0.01 %, k - 1 = -0.000112 +-0.000069,
so A beta is printed as its cap, 1e5, and A and beta themselves are ota_ac's and loops' figures);
residue offset 7.6 uV; thresholds +-120.85 mV; switch time constant 37.3 / 39.2 / 41.2 / 42.3 /
43.4 / 45.7 / 48.3 ps at 0.30 / 0.40 / 0.50 / 0.55 / 0.60 / 0.70 / 0.80 V (R_on on Cs = 0.80 pF);
sampling delay t_samp -0.27 ns (the sample is the input 0.27 ns before p1e's falling edge at the
pins); slew 0.17 V/ns, tau 1.04 ns, k_d 0.0017, tau_d 16.8 ns; noise from the 85 C end (the
noisier: 168.1 uV total against 137.1 uV at -20 C): sampled 87.0 uV at the input, hold 288 uV at
the output.

Agreement at tt (model_fit, CI run of 376c22d): 16 inputs at least 20 mV from a threshold, D equal
at all 16, worst residue difference 0.105 mV (row model_agreement, at most 1 mV); the full-scale
steps within 0.043 mV at p2 + 10 ns and 0.030 mV at p2 + 20 ns; on the sampler deck's -1 dBFS
sine at 7/16 fs the held samples within 0.88 mV and the residues within 0.19 mV (SINAD 109.5 dB
transistors, 105.3 dB model); both carry the sine delayed 308 ps, the transistors with an
amplitude of 0.99986 of the source's and the model with 1.00005 (the network attenuates where the
model's linear lag amplifies, failures note). At ss_hot the dynamics fit leaves the doublet's form
(k_d 0.84 and 0.96 for seeds 1 and 2, tau_d 1.6 ns for seed 1; up to 0.15 mV off the transistors'
full-scale steps at p2 + 10 ns and 0.21 mV at p2 + 20 ns, pipeline's params, failures note); at
ss_cold it keeps it (k_d 0.0003, within 0.053 mV at p2 + 10 ns). The model is judged against the
transistors at tt only.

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

The logic bench (benches/logic_tb.sv, RTL and model in Icarus, CI run of 376c22d): three known-answer
parameter files (the stage's gain 0.6 % high with thresholds offset +20/-30 mV and 0.45 mV of
noise; 1.5 % low with a -4 mV residue offset and no noise; 0.6 % low with noise): weight errors
-0.021, -0.0004 and -0.007 back-end LSB (tolerance 0.049 LSB with noise, exact without);
reconstruction error over 29 inputs 0.32, 0.50 and 0.22 LSB after calibration, 3.0, 9.2 and
3.8 LSB before; every forced code legal and in its place; failures 0; reset test: 0 of 42
output bits unknown. Routed (flow, CI run of 376c22d; slow 1.08 V 125 C and fast 1.32 V -40 C Liberty, 5 %
derate, 50 ns clock): setup slack 19.43 ns (slow), hold slack 0.103 ns (fast), 0 routing
violations, 813 cells, 11,168 um^2 of cells. The back end's code is taken as arriving 25 ns
before the clock edge (from a registered back end); the bench's ideal back end gives it at p2
fall, 1 ns before the edge, which a real one would register first.

Crossings
---------
Beyond the locked corners, each block's shortest bench (ota_ac, loops, settle, comp, sampler) at
every MOS process corner of the kit at 1.08/1.32 V and -20/85 C, passives against transistors in
both directions (with the noise bench there) and IBIAS +-10 %: doc/crossings.rst (generated by
crossings/crossings.py from 140 runs on 2026-12-24 on this design, extracted ota). No run missed a
row; two gave no value (loops at tt, 1.08 V, 85 C; ota_ac at tt, 1.32 V, 85 C: an operating point
not found; signoff/pending). Worst there: DC gain 75.4 dB (ff, 1.08 V, 85 C), main margin 74.9 deg,
doublet_n 1.32 and doublet_p 1.79, settling error at 20 ns 0.166 mV (ff with wcs passives, 1.08 V,
85 C), sampler SINAD 93.9 dB, noise 182.8 uV (ss with bcs passives, 1.08 V, 85 C). Design review F6 outside CI (``make f6``,
schematic) was last read on that earlier design too (the NMOS cascode branches kept at least
84 uA at tt, 144 uA at ss_hot, 136 uA at ss_cold and 33 uA at ff_cold of their 0.35 mA during
full-scale steps); it has not been read with the amplifier scaled 1.6 x.

Area and power
--------------
The drawn amplifier core (ota: main amplifier, both boosters, CMFB): 97.72 um x 160.91 um,
15,724 um^2 (the layout's own line in the CI run of 376c22d and signoff/ota.toml's figure
ota.area_um2; 84 drawn transistors, 778 MOS devices in the extracted netlist, one a finger; DRC
clean, LVS match, 1,600 fF of extracted wiring). Not drawn: Cs and Cf (32 units of 8.11 um x
8.11 um, about 2,100 um^2 of MIM), the four boost capacitors (16 um x 16 um, 1,024 um^2), the
switches, the comparators, the ladder and the bias. The calibration logic, routed: 11,168 um^2 of
cells in a core of 29,312 um^2 (flow, CI run of 376c22d; die 207.7 um x 207.7 um). Power at tt 3.39 mW from every bench source (func,
CI run of 376c22d; 2.79-3.93 mW over the corners), within 3.5 mW at tt, the row's corner; the
next stage's load runs on its own supply and is not counted.

Plots
-----
Made by ``make plots`` from fresh runs at tt (doc/plot_*.py; the layout by ``make layout-png``):

.. image:: residue.png
.. image:: settle.png
.. image:: loops.png
.. image:: spectrum.png
.. image:: ota_layout.png

In this tree residue.png, settle.png, loops.png and spectrum.png are drawn by the same scripts
from the func, settle, loops and pipeline runs at tt of the CI run of 354e079, on the earlier
design (Cs = Cf = 0.5 pF, 4u summing-node reset switches; the spectrum is the model's, seed 1);
they were not drawn again for this design. ota_layout.png is drawn from this design's layout.

What is not met
---------------
Every row of the specification and every project row is met in the CI run of 376c22d; the noise
row, missed on the earlier design, is met at 168.1-182.7 uV (85 C) and 137.1-162.0 uV (-20 C).
signoff/stage.toml stays SIGNOFF OPEN, and signoff/pending holds:

- A planted fault that no longer fails a row: the bias-trim wiring slip (both boosters at half
  their current at code 100) fails no row since the next stage's summing-node reset switch was
  widened (failures note, amplifier 21): loops reads doublet_n 1.04 at ss_cold and 1.03 at
  ff_cold with it; a row on the booster current that the trim code sets (design review F25) is
  the check that would catch it.
- Design review F21: the MDAC's Cs and Cf array is schematic (ideal MIM units, estimated wire
  loads); not drawn or extracted, so the gain-error row does not see its coupling, gradients or
  routing.
- Design review F23: no bench checks the devices' terminal voltages at 1.32 V against the
  process's limits for sg13_lv devices.
- Design review F24: every bench feeds the references through 5 ohm and 200 pF; the sweep that
  states what an integrator must build is not built.
- Design review F25: every run holds the booster trim at code 100; the table over the eight
  codes is not built.
- Design review F22, the CI cost: 54.2 min and 328.8 CPU-minutes in this run, against 30 minutes
  and 220 CPU-minutes on 8 cores.

Outside signoff/pending: design review F14's booster-ratio target of 1.5 is judged on the
schematic and was taken out of signoff/pending on the schematic figures (failures note, amplifier
21); on the extracted ota in this run doublet_n is 1.40-1.48, under 1.5 at every corner (the
row's limit of 1 is met). The calibration's weight error exceeds its budget of 0.1 back-end LSB
at tt and ff_cold (up to 0.144 LSB; no row judges it). The model's dynamics at ss_hot (above);
F6 not read on this design; two crossing runs with no value; the model, the pipeline and the logic were not run
at the crossings.
