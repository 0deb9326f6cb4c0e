# tundra-stage

tundra-stage is the front 1.5-bit MDAC stage of a 10-bit, 20 MS/s pipelined readout converter for
image-sensor chips, on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08-1.32 V, -20 to 85 C). Its
amplifier is a gain-boosted folded cascode: a PMOS-input main amplifier whose NMOS cascodes are
boosted by a PMOS-input folded-cascode booster and whose PMOS cascodes are boosted by an
NMOS-input one, each with its own common-mode loop. Around it: a switched-capacitor (Castello)
CMFB, a wide-swing cascode bias with a 3-bit booster trim, two StrongARM comparators on an rppd
ladder, bootstrapped (constant-Vgs) input switches and CMOS switches on cap_cmim (Cs = Cf = 0.8 pF
on each side, eight 0.1 pF units each), and the decision logic from the kit's sg13g2 standard cells. Every block is a
hand-written SPICE subcircuit on the kit's devices; the whole stage runs on transistors in ngspice.
The amplifier core (ota: main amplifier, both boosters, CMFB) is drawn in KLayout Python from the
kit's PCells (layout/ota.py) and every stage bench simulates its extracted netlist.

Beside the transistors sit the stage's real-number SystemVerilog model (model/stage_model.sv),
whose parameters come from block simulations at each corner and seed (model/params.py), and
its foreground calibration and correction logic (rtl/), which estimates the interstage weight by
forcing the decisions on both sides of each threshold and goes through the kit's stock OpenROAD
flow. The datasheet is doc/datasheet.rst. What is not met stands in `signoff/pending`.

## Block diagram
```
             p1 p1e p2 (bench)                        VREFP VCM VREFN (bench)
                  |                                          |
vinp/vinn --+--[bootstrapped switches, p1]--+--Cs--[reference switches, p2, by D]
 (50 ohm)   |                               +--Cf--[p2 to output]-----------+
            |            summing nodes -----+--[p1e to VCMI]                 |
            |                  |                                             |
            |  +---------------v---------------------------------------+   +-- voutp/voutn -> next stage
            |  | ota (drawn: layout/ota.py)                            |---+   (its bootstrapped switches,
            |  |  fc_main  PMOS pair, NMOS sinks, NMOS/PMOS cascodes   |   |    Cs, Cf, two comparators;
            |  |  boost_n  PMOS input, on the NMOS cascodes, own CMFB  |   |    samples on p2)
            |  |  boost_p  NMOS input, on the PMOS cascodes, own CMFB  |   +-- [p1: outp-outn reset]
            |  |  cmfb     switched capacitor, p1/p2                   |
            |  +-------------------------------^-----------------------+
            |    bias (wide-swing cascode, IBIAS, trim<2:0>) ----+
            +--> subadc: two comp (StrongARM, input and reference pairs), rppd ladder VCM +- 62.5 mV,
                 strobed at p1 fall --> logic (kit cells): D latch open p1 fall .. p2 rise, cleared in p1,
                 cal_en/cal_d1/cal_d0 force, reference-switch decoder --> d1 d0
```

| file | block |
|---|---|
| circuits/stage.spice | the stage top: wires the blocks below (decks include it) |
| circuits/ota.spice | the amplifier core (a sign-off cell, drawn), wiring fc_main, boost_n, boost_p, cmfb; booster outputs and cascode gates, and the CMFB output and its sink gates, are pin pairs joined at the stage |
| circuits/bias.spice | wide-swing cascode bias and booster trim (a sign-off cell, schematic) |
| circuits/mdac.spice | the switched-capacitor network: input switches, Cs and Cf, summing-node reset, feedback, reference and output-reset switches (shared by the stage and the loops bench) |
| circuits/bootstrap.spice | the bootstrapped input switch |
| circuits/comp.spice, subadc.spice | StrongARM comparator (a sign-off cell), two of them on the rppd ladder |
| circuits/logic.spice | clock drivers, strobe, decision latch, reference decoder (sg13g2 cells) |
| circuits/stage_load.spice | the next stage as a load: its switches, Cs, Cf and sub-ADC, sized as this stage (Cs = Cf = 0.8 pF, the same switches), since the following stages carry the same amplifier; a pipeline that scales its later stages down presents a lighter load |
| layout/ota.py | the ota core's layout (KLayout Python, kit PCells); `make layout` builds build/layout/ota.gds |
| benches/*.sp | the plain ngspice decks; benches/stage_tb.inc the common bench, benches/sources.inc its sources |
| benches/comp.py, benches/post/*.py | the comparator bisection and the measurement scripts (pytest in tests/) |
| signoff/stage.toml, signoff/ota.toml | the sign-off: the stage's rows (locked limits included), and the drawn core's DRC, LVS and gain row |
| crossings/ | the crossings outside CI (`make crossings`), and its generated table doc/crossings.rst; crossings/f6.toml, design review F6 outside CI (`make f6`) |
| model/stage_model.sv | the stage's real-number model, one period at a time |
| model/params.py, model/ron.sp, model/fit_tb.sv | the model's parameters from block simulations at the corner and seed; the switch probes; the model's bench for model_fit |
| rtl/stage_cal.sv, cal.sv, correct.sv | the calibration (weight estimate with the input held near each threshold and D forced) and the correction, synthesisable |
| benches/model_fit.py, pipeline.py, pipeline_tb.sv, logic.py, logic_tb.sv | the model against the transistors; the converter's SNDR on the model with the logic and an ideal 9-bit back end; the logic's self-checking bench and reset test (Icarus) |
| flow/ | the calibration logic through ORFS for ihp-sg13g2 (config.mk, constraint.sdc, Tcl hooks) and flow.py, the flow bench |
| tools/run_cost.py | each sign-off run's CPU and wall time, from the processes in its run folder (the bench cost table below) |
| doc/ | datasheet.rst (with datasheet_rows.rst, generated by datasheet_rows.py from a sign-off run), design_review.rst, failures.md, crossings.rst, the plots and their scripts |

## Decision code and timing
| d1 d0 | D | Cs (vinp side / vinn side) in p2 |
|---|---|---|
| 1 0 | +1 | vrefp / vrefn |
| 0 0 | 0 | vcm / vcm |
| 0 1 | -1 | vrefn / vrefp |
| 1 1 | never produced; drives vcm on both sides | vcm / vcm |

cal_d1 cal_d0 use the same code. vres = v(voutp) - v(voutn) = 2 vin - D VREF. The comparators are
strobed at p1 fall; the D latch is open from p1 fall to p2 rise, frozen during p2 and cleared to 00
while p1 is high, so d1 d0 are valid from the decision (under 1 ns after p1 fall) until p1 rises,
and the back end reads them, with the residue, at p2 fall. cal_en = 1 puts cal_d1 cal_d0 into the
latch in place of the comparators, so a forced code keeps the same timing.

## Results
All figures below come from the whole sign-off that `make test` runs (`signoff run signoff/ota.toml`
and `signoff run signoff/stage.toml`), in the CI run of commit 376c22d on a clean clone with an
empty HOME on 2026-12-24: four corners (tt 1.2 V 27 C; ss_hot 1.08 V 85 C; ss_cold 1.08 V -20 C;
ff_cold 1.32 V -20 C; noise at 85 C and at -20 C at each; mismatch 8 fixed seeds where the row
asks, 2 for the SNDR). Every transistor bench simulates the drawn ota's **extracted** netlist
(capacitance, from layout/ota.py); the bias, the switches, the comparators and the logic are
**schematic**. The SNDR is the **model**'s, with this corner's and seed's parameters from block
simulations of the same extracted stage, its noise from the noisier end of the temperature range;
the logic rows are **RTL** (Icarus) and **routed** (OpenROAD). The verdict of that run is SIGNOFF
OPEN for signoff/stage.toml (every row met; the planted bias-trim fault no longer fails a row and
stands in `signoff/pending`) and SIGNOFF PASS for signoff/ota.toml, exit 0. Not signed off.
Per-corner figures, the error budget and the model's parameters are in the datasheet,
doc/datasheet.rst.

| row | limit | worst (corner) | source | status |
|---|---|---|---|---|
| DC gain, lowest of hold states 0, +-0.5 V (ota_ac) | >= 74 dB | 77.1 dB (ss_hot) | extracted | met |
| DC gain at ff, 1.08 V, 85 C (ota_ac; project row, F11) | >= 74 dB | 74.4 dB | extracted | met |
| main-loop phase margin, worst hold state (loops) | >= 60 deg | 80.3 deg (ss_cold) | extracted | met |
| main CM loop margin, lower of hold and p1 (loops) | >= 45 deg | 67.3 deg (ss_hot) | extracted | met |
| NMOS / PMOS booster loop margin (loops) | >= 45 deg | 53.9 deg (ss_cold) / 57.4 deg (ff_cold) | extracted | met |
| booster CM loop margin (loops) | >= 45 deg | 65.4 deg (tt) | extracted | met |
| doublet_n / doublet_p, worst of residue 0 and +-0.5 V (loops) | >= 1.0 | 1.40 / 1.93 (ss_cold) | extracted | met |
| settling error at p2 + 20 ns (settle) | <= 0.5 mV | 0.020 mV (ss_hot) | extracted | met |
| settling error at p2 + 10 ns, stretch, tt (settle) | <= 0.5 mV | 0.16 mV | extracted | met (stretch, gates nothing) |
| interstage gain error, 3 sigma of 8 seeds (gain) | +-0.2 % | -0.065 % (ss_cold) | extracted | met |
| input-referred noise at 85 C, .noise estimate (noise) | <= 200 uV rms | 182.7 uV (ff) | extracted | met |
| input-referred noise at -20 C (noise; project row, F20) | <= 200 uV rms | 162.0 uV (ss) | extracted | met |
| power, tt (func) | <= 3.5 mW | 3.39 mW | extracted | met |
| reconstruction error, 16 inputs, tt / every corner (func) | <= 1 LSB | 0.052 / 0.254 LSB (ss_cold) | extracted | met |
| start-up, power-up and four forced states (startup) | <= 1 us | 0.345 us (ss_hot) | extracted | met |
| upper / lower threshold error, 3 sigma of 8 seeds (comp) | +-125 mV | -24.1 / +22.7 mV (ss_hot) | schematic | met |
| forced decisions near both thresholds (func; project row) | <= 1 LSB | 0.152 LSB (ss_cold) | extracted | met |
| D held legal and constant at each found threshold (comp; project rows, F7) | 1 | 1 at every corner and seed | schematic | met |
| sampler: SINAD of a -1 dBFS sine at 7/16 fs (sampler; project row, F13) | >= 66 dB | 96.9 dB (ss_cold) | extracted | met |
| model against transistors, 16 inputs, tt (model_fit) | <= 1 mV | 0.105 mV | model and extracted | met |
| pipeline SNDR after calibration, two tones, 2 seeds a corner (pipeline) | >= 58 dB | 59.35 dB (ff_cold, seed 2) | model | met |
| logic bench failures / reset unknowns (logic) | 0 / 0 | 0 / 0 | RTL | met |
| setup / hold slack, slow and fast, 5 % derate; routing violations (flow) | >= 0 ns, >= 0 ns, 0 | 19.43 ns / 0.103 ns / 0 | routed | met |
| the drawn ota: DRC, LVS, its DC gain on the extracted netlist (signoff/ota.toml) | 0 errors, match, >= 74 dB | 0, match, 77.1 dB (ss_hot) | extracted | met |

Noise by corner (sampled / hold / total, uV, CI run): at 85 C tt 87.0 / 143.9 / 168.1, ss 79.5 /
148.8 / 168.7, ff 97.7 / 154.3 / 182.7; at -20 C tt 73.0 / 116.1 / 137.1, ss 66.3 / 147.9 / 162.0,
ff 84.2 / 119.2 / 145.9. At every corner the model took the 85 C end, the noisier. The SNDR row is
still noise-bound: 168-183 uV of stage noise beside 282 uV of 10-bit quantization leaves about
59.5 dB at -1 dBFS, so the margin is 1.35-1.66 dB over the corners and seeds (0.7-1.4 dB before
this design); the calibration raises the SNDR by 0.3-0.7 dB over the nominal weight (58.8-59.3 dB
before it). The design behind these figures: noise attempt 4 (Cs = Cf = 0.8 pF, the amplifier
scaled by fingers) and the summing-node reset switches at 12u (doc/failures.md, amplifier 19-21,
and "Noise"). On the schematic the boosters now meet the placement target of design review F14 at
every corner and hold state (f_ub/f_cl at least 1.54, f_p2/f_ub at least 2.75; signoff sim loops
--schematic, one run a corner). The logic bench's known-answer cases met in this run (0 failures); the routed
logic, unchanged since, had 813 cells and 11,168 um^2 of cells in the CI run of 6808d32.

Beyond the locked corners (`make crossings`, outside CI; doc/crossings.rst, generated by
crossings/crossings.py from 140 runs on 2026-12-24 on commit 5af03e3, this design, extracted ota,
other cells schematic, no mismatch; it ran beside the CI run of 376c22d at nice 19): ota_ac, loops,
settle, comp and sampler at every MOS process corner of the kit (tt, ss, ff, sf, fs) at 1.08 and
1.32 V and -20 and 85 C, passives against transistors (ss with bcs resistors and capacitors, ff
with wcs), where the noise bench runs too, and the bench current IBIAS at 0.9 and 1.1 times. No
run missed a row; two gave **no value**: loops at tt, 1.08 V, 85 C and ota_ac at tt, 1.32 V, 85 C,
each a linearised state whose operating point ngspice did not find (signoff/pending:
crossings-no-value). The worst figures there: DC gain 75.4 dB (ff, 1.08 V, 85 C); main margin
74.9 deg; doublet_n 1.32 and doublet_p 1.79 (ss with bcs passives, 1.08 V, -20 C for doublet_n);
settling error at 20 ns 0.166 mV (ff with wcs passives, 1.08 V, 85 C); sampler SINAD 93.9 dB (ss
with bcs passives, 1.08 V, -20 C); noise 182.8 uV (ss with bcs passives, 1.08 V, 85 C). The
model, the pipeline and the logic were not run at the crossings.

Plots (doc/residue.png, settle.png, loops.png, spectrum.png) are drawn by doc/plot_*.py from the
func, settle, loops and pipeline runs at tt of the CI run of 354e079, on the earlier design (Cs = Cf
= 0.5 pF, 4u summing-node reset switches); they were not drawn again for this one (`make plots`
draws them from fresh runs). The layout: doc/ota_layout.png (`make layout-png`, drawn from this
design's layout/ota.py), 97.7 um x 160.9 um, 15,724 um^2; its extracted netlist has 778 MOS devices, one a finger.

## Bench cost
From the CI run of 376c22d on 2026-12-24 (`.ci/run` on a clean clone with an empty HOME, 8 cores, 8
jobs; each run's processes read from /proc every 2 s, the planted faults' copies of the project
under /var/tmp too, and tabled by tools/run_cost.py; one ngspice thread a run). `make crossings`
ran beside it at nice 19 (it took idle cores, mostly during the planted faults), so these times
are somewhat above what the machine gives alone: the CI run of d918389, the same design without
the crossings beside it, took 49.9 min and 305.2 CPU-minutes (it stopped on ota_ac at ff_cold,
since mended; failures note, "ota_ac gave no value at ff_cold").

| bench | what runs | runs | CPU a run | wall a run | CPU in all |
|---|---|---|---|---|---|
| ota_ac | a seven-period transient at a 0.2 ns step, three linearised hold states, .ac | 5 | 137-176 s | 158-221 s | 13.1 min |
| loops | one 344 ns transient for residue 0, +-0.5 V and p1, Tian probes at five loops in each state | 4 | 257-395 s | 295-439 s | 23.0 min |
| settle | 8 periods (reltol 1e-3, 0.2 ns), then the same with 250 ns periods | 4 | 218-234 s | 223-239 s | 15.1 min |
| gain | 7 periods a seed (reltol 1e-3, 1 ns) | 32 | 60-85 s | 60-86 s | 38.5 min |
| func | 22 periods (reltol 1e-3, 0.5 ns) | 4 | 234-244 s | 237-253 s | 16.0 min |
| noise | one transient of ten and a half periods, .noise in p1 and in hold, at 85 C and at -20 C | 8 | 153-183 s | 154-184 s | 22.3 min |
| startup | five starts: power-up, high and cutoff of 0.55 us, low and reverse of 0.35 us | 4 | 499-516 s | 509-527 s | 33.8 min |
| comp | 14 bisection steps in one ngspice session, a hold run | 32 | 22-35 s | 24-36 s | 14.6 min |
| sampler | 17 periods of the sine (reltol 1e-3, 0.5 ns), the R_on probes | 4 | 182-227 s | 193-233 s | 13.6 min |
| model_fit | params (stage run, R_on probes, comparator search, the noise deck at both ends), the stage at 16 inputs, the sampler deck, the model | 1 | 908 s | 943 s | 15.1 min |
| pipeline | params (the same), then the model, the logic and the back end in Icarus | 8 | 479-516 s | 496-530 s | 65.8 min |
| logic, flow | Icarus; ORFS with NUM_CORES = 2 | 1, 1 | under 1 s, 147 s | under 1 s, 169 s | 2.5 min |
| ota_dc (signoff/ota.toml) | the drawn core alone | 3 | 39-76 s | 60-104 s | 2.9 min |
| fault bias_trim_bit_miswired | loops at ss_cold, clean and on the patched copy (signoff sim) | 2 | 388-407 s | 389-407 s | 13.3 min |
| fault ota_layout_cmg_on_cmc | ota_ac once (signoff sim) | 1 | 82 s | 122 s | 1.4 min |
| fault mdac_units_quarter_area | pipeline at tt, seeds 1 and 2, clean and on the patched copy (signoff sim) | 4 | 450-500 s | 455-503 s | 31.5 min |
| fault cal_average_shift | logic | 1 | under 1 s | under 1 s | 0.0 min |

Read in all: 322.3 CPU-minutes; make test's own figure: 54.2 min of wall time and 328.8
CPU-minutes, over both aims (30 minutes, 220 CPU-minutes; design review F22, signoff/pending:
ci-cost). On a 2-core machine the same work would take at least 164 minutes, past CI's
120-minute limit; that was not run. Why it grew from 172.4 CPU-minutes (CI run of 6808d32): the
extracted ota has 778 MOS devices, one a finger, against 493, so every whole-stage run takes about
1.5 times as long; loops linearises three hold states instead of one (2.7 times its run); and the
noise deck runs at both ends of the temperature range, for the two noise rows and in every set of
model parameters (model_fit, the eight pipeline runs and the four of the planted fault: 34 noise
runs against 17). Where a run's time goes, measured with ngspice's own timer on one run each: in
the noise deck the transient that finds the states takes about two thirds (the ten periods the
switched-capacitor CMFB needs from the bench's start), in loops the ac sweeps about three
quarters (up to twelve sweeps of 107 points in each state). The cost cut of the earlier design
(below) has not been repeated for this one.

On the earlier design (Cs = Cf = 0.5 pF), the first pass of the cost cut (c049f74): the same benches before and after their settings changed, each at tt
and ss_cold from `signoff sim` (before: the tree of 69a3dd3; after: the changed decks; CPU is
user plus system of that run on this machine, the before runs sharing it with more processes).
Every figure a bench prints was compared; the table gives the row figures, and the tolerance
holds for all of them, in both passes.

| bench | figure | tolerance | tt: before, after | ss_cold: before, after | CPU a run at tt: before, after |
|---|---|---|---|---|---|
| ota_ac (50 ps to 0.2 ns step) | dc_gain_db; at 1.08 V, 85 C | 0.02 dB | 82.945, 82.942; 76.308, 76.301 | 85.568, 85.569; 76.697, 76.691 | 190 s, 141 s |
| loops (one warm-up transient at 0.5 ns for both states, gmin stepped by 1.5) | pm_main_deg; doublet_n; doublet_p | 0.1 deg; 0.005 | 84.682, 84.682; 1.3739, 1.3738; 1.9387, 1.9388 | 76.246, 76.251; 1.1730, 1.1728; 1.6926, 1.6923 | 311 s, 116 s |
| settle (reltol 1e-3, 0.2 ns; reference kept) | settle_20ns_mv; settle_10ns_mv | 0.005 mV; 0.03 mV | 0.0234, 0.0229; 0.226, 0.221 | 0.0305, 0.0302; 4.827, 4.807 | 277 s, 148 s |
| gain (reltol 1e-3, 1 ns; seven periods kept) | gain_err_pct, 3 sigma of 8 seeds (each seed within 0.0017 %) | 0.005 % | -0.0804/+0.0754, -0.0803/+0.0757 | -0.0795/+0.0739, -0.0797/+0.0723 | 132 s, 43 s a seed |
| func (reltol 1e-3, 0.5 ns) | recon_err_lsb; recon_err_forced_lsb; power_mw | 0.01 LSB; 0.005 mW | 0.0334, 0.0287; 0.0354, 0.0305; 2.1044, 2.1043 | 0.1112, 0.1093; 0.0751, 0.0758; 1.7368, 1.7365 | 314 s, 142 s |
| noise at 85 C (0.5 ns step in the transient, noopiter) | noise_uv | 0.05 uV | 218.295, 218.297 | 224.883, 224.859 | 207 s, 97 s |
| startup (each start 0.55 us, was 1.2 us) | settle_us and each start's time | 0.001 us | 0.245, 0.245 | 0.295, 0.295 | 790 s, 353 s |
| comp (the search in one ngspice session, decisions read 4.9 ns after the strobe, hold run of three periods) | thr_p_err_mv, thr_n_err_mv of each seed; F7 flags | 0.01 mV; equal | identical at all 8 seeds; all 1 | identical; all 1 | 39 s, 26 s a seed |
| sampler (reltol 1e-3, 0.5 ns) | sampler_sinad_db; R_on | 0.5 dB below 100 dB; 1 % | 108.6, 115.9 (the simulator's resolution); within 0.2 % | 80.67, 80.69; within 0.6 % | 276 s, 131 s |
| model_fit (params one run at a time, the stage at reltol 1e-3) | model_err_mv | 0.02 mV | 0.0291, 0.0360 | (tt only) | 977 s, 465 s |
| pipeline (the same params) | sndr_db, seeds 1 and 2 | 0.1 dB | 59.246, 59.268; 59.268, 59.289 | 58.808, 58.808; 58.674, 58.658 | 452 s, 231 s a seed |

The second pass (6808d32) against the first (c049f74), each bench at tt and ss_cold from
`signoff sim` (gain and comp at seeds 1 and 2; before: the CI run of c049f74, or for ota_ac at
1.08 V, 85 C the first pass's after runs), with the tolerances above: ngspice's KLU solver in every deck that runs no .noise (the noise deck keeps
the default solver, since one ngspice session keeps the solver it read the deck with and KLU has
no .noise); the operating points of the linearised states from gmin stepping by 1.5 at once
(ota_ac, loops, noise); startup's low and reverse starts in 0.35 us windows (settled at 0.045 and
0.095 us at every corner in the CI run of c049f74; a start that settles later than 0.195 us
there reads "never"); the bias-trim fault aimed at loops at ss_cold.

| bench | figure | tt: before, after | ss_cold: before, after | CPU a run in CI: before, after |
|---|---|---|---|---|
| ota_ac | dc_gain_db; at 1.08 V, 85 C | 82.942, 82.951; 76.301, 76.312 | 85.569, 85.580; 76.691, 76.687 | 113-185 s, 92-119 s |
| loops | pm_main_deg; doublet_n; doublet_p | 84.682, 84.682; 1.3738, 1.3738; 1.9388, 1.9388 | 76.251, 76.250; 1.1728, 1.1728; 1.6923, 1.6923 | 139-188 s, 97-143 s |
| settle | settle_20ns_mv; settle_10ns_mv | 0.02293, 0.02292; 0.2210, 0.2210 | 0.03023, 0.03023; 4.8074, 4.8074 | 205-221 s, 141-150 s |
| gain | gain_err_pct, seeds 1 and 2 | the same to the printed digit | the same | 41-72 s, 37-54 s |
| func | recon_err_lsb; recon_err_forced_lsb; power_mw | 0.0287, 0.0287; 0.0305, 0.0305; 2.1043, 2.1043 | 0.1093, 0.1093; 0.0758, 0.0758; 1.7365, 1.7365 | 163-179 s, 115-126 s |
| noise at 85 C | noise_uv | 218.297, 218.297 | 224.859, 224.859 | 116-123 s, 83-97 s |
| startup | each start's time | the same (0.045-0.245 us) | the same (0.045-0.295 us) | 420-444 s, 289-305 s |
| comp | thr_p_err_mv, thr_n_err_mv, F7 flags, seeds 1 and 2 | the same | the same | 24-43 s, 20-33 s |
| sampler | sampler_sinad_db | 115.87, 115.87 | 80.69, 80.69 | 148-160 s, 124-131 s |
| model_fit | model_err_mv | 0.036, 0.036 | (tt only) | 568 s, 489 s |
| pipeline | sndr_db, seeds 1 and 2 | 59.268, 59.268; 59.289, 59.289 | 58.808, 58.808; 58.658, 58.658 | 225-274 s, 202-246 s |

That CI run took 27.8 min of wall time and 172.4 CPU-minutes (make test's own figure), within
both aims (30 minutes, 220 CPU-minutes); the CI run of c049f74 took 34.1 min and 222.7, that of
354e079 68.6 min. The rows took 20.8 min (1250 s) and the planted faults 6.9 min (416 s) after
them; signoff/ota.toml and pytest ran beside the rows. The faults' time is the circuit fault's
command, run clean and then patched, each time with its two pipeline runs side by side (3.5 min
each), since signoff gives each planted fault two of the eight cores. On a 2-core machine the
same work is at least 86 min (172.4 CPU-minutes over two cores), inside CI's 120-minute limit;
that was not run. The CI run of b6a1ed9 (this section's own commit: the same decks) ran the same
runs with the same row figures in 22.9 min and 139.7 CPU-minutes (rows 1003 s, faults 369 s):
every bench about a fifth faster, the unchanged flow too (120 s against 146 s), so the machine's
speed differs by that much from one run to the next; that pass's table was from the slower run.

Planted faults in CI: bias_trim_bit_miswired (a wiring slip in the bias cell that halves both
boosters' current; aimed at loops' doublet_n at ss_cold through a command that signoff also runs
clean; with this design the row holds at 1.04 there and 1.03 at ff_cold, so the fault is not
caught and stands in signoff/pending), ota_layout_cmg_on_cmc (a slip in the drawing; LVS must refuse it),
mdac_units_quarter_area (the MDAC's capacitor units at a quarter of their area; the model's
parameters carry the larger noise and the pipeline's SNDR must fall under 58 dB: the row at tt,
both seeds (57.8 dB in signoff sim on the patched copy), through a command that signoff also runs clean, since each planted fault gets an
equal share of the cores and the row's eight runs took 16 minutes in the CI run of 60845d1) and
cal_average_shift (an off-by-one in the calibration's averaging; the logic bench must fail).

## Using it
- `make test`: the test command, which CI (`.ci/run`) calls. Side by side (`make -j 3`, each
  part's output printed whole when it ends) it runs pytest on the measurement scripts, the
  crossings script and the planted F2 case, and, once the ota's GDS is built (`make layout`),
  `signoff run signoff/ota.toml` (DRC, LVS, extraction, the core's gain row, the planted layout
  fault) and `signoff run signoff/stage.toml` (every bench at tt, ss_hot, ss_cold and ff_cold on
  the extracted core, mismatch where a row asks, the model, the logic and the flow, the planted
  circuit and logic faults); then it prints `signoff/pending` and the whole run's wall time and
  CPU time (user plus system of every process it started, from GNU time).
- `python3 tools/run_cost.py watch . build/cost.json` beside a sign-off (ended by a file
  `STOP_WATCH` in the folder), then `python3 tools/run_cost.py table build/cost.json .`: each
  bench's runs with their CPU and wall time, read from /proc every 2 s (processes whose working
  folder lies under the project's; the planted faults' copies under /var/tmp are not).
- `make bench B=settle`: one bench at typical while designing (`signoff sim signoff/stage.toml
  BENCH --corner tt`).
- `make layout`, `make layout-png`: the ota's GDS (build/layout/ota.gds, never committed) and
  doc/ota_layout.png.
- `make crossings`: each block's shortest bench at the crossings of the range that the locked
  corners leave out (crossings/crossings.toml: every MOS process at 1.08/1.32 V and -20/85 C,
  passives against transistors, IBIAS +-10 %), outside CI; it writes a generated table.
  `python3 crossings/crossings.py run --benches ... --where ...` runs a part of it.
- `make plot-deps sim`: the func bench at typical and doc/residue.png (residue against input,
  and the residue waveform).
- `make plots`: fresh runs of func, settle, loops and pipeline at typical and the datasheet's
  PNGs (residue, settling, loop gains, the pipeline's spectrum, the layout) in doc/.
- `make f6`: design review F6 outside CI: the settle bench on the schematic with the NMOS
  cascode branches' least currents during full-scale steps, at the four locked corners.
- `make bench B=model_fit`, `B=pipeline`, `B=logic`, `B=flow`: the model against the
  transistors, the converter's SNDR on the model, the logic's bench and reset test, the logic
  through the OpenROAD flow (`python3 flow/flow.py` runs it in build/flow; NUM_CORES, default 2).

`signoff` is the sign-off tool this project needs; it is installed on the machine, not kept here.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every item that failed stands in `signoff/pending` with its reason; the pending list is printed
at the end of every CI run.

Design failures met on the way are in doc/failures.md; the review findings, their tests and
results in doc/design_review.rst; the crossings in doc/crossings.rst (generated by
crossings/crossings.py).
