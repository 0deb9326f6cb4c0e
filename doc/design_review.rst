Design review table
===================

The project's one record of each finding raised against the plan and the landed design, the test or
run that answers it, and the result. F1-F10 come from the plan's design review ("tundra-stage:
design review of the plan"), F11-F17 from its review of the first landing, F22 from its review of
the built stage, and R1-R4 from the second review of the plan. "Run" names what made each figure:
*CI run* is the whole sign-off (``make test``: signoff/ota.toml and signoff/stage.toml, all four
locked corners, mismatch where a row asks) of commit 354e079 on a clean clone on 2026-12-23 (F22's
line names its own CI run); *first landing* is the same on 2026-12-22 (first design, schematic
only); ``signoff sim BENCH`` is one bench at one corner; *crossings* is ``make crossings``
(doc/crossings.rst). Every stage bench of the CI run simulates the drawn ota's extracted netlist
(capacitance); the bias, switches, comparators and logic are schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 20 30 35 10

   * - id
     - finding
     - test or run
     - result
     - run
   * - F1
     - Gain collapses at +-0.5 V output at 1.08 V, 85 C while a mid-swing figure passes
     - ota_ac prints the gain about hold states at 0, +0.5 and -0.5 V output (dc_gain_0_db, _p05_db, _n05_db) and judges the lowest, on the extracted ota; the gain bench's +-0.47 V inputs
     - met: lowest gain 76.7 dB at ss_hot, 82.9 dB at tt, 85.6 dB at ss_cold, 86.6 dB at ff_cold (extracted); at the hot crossings 75.2-79.3 dB, at every crossing 75.2-88.3 dB (doc/crossings.rst); gain bench 3 sigma within +-0.083 % (3 sigma of 8 seeds, worst -0.083 % at ss_hot)
     - CI run; crossings
   * - F2
     - Hold states linearised about a wrong operating point (loops open at DC)
     - ota_ac, loops and noise tie each summing node to its output and cmc to the output common mode through 1 Gohm with the transient's voltages (less the ties' own leakage drop), hold the boost capacitors of the bootstrapped switches that are on at the transient's voltage (1 ohm), start each operating point from the state itself (.nodeset on the outputs, summing nodes and cmc, and in loops also on the boosters' outputs), print it beside the transient's and stop beyond 2 mV; tests/test_f2_tie_source.py plants a tie source 10 mV off and requires ota_ac (one run, tt, schematic ota) to stop
     - held: every deck's operating point within 2 mV of its state at every corner of the CI run; the planted 10 mV tie error stops ota_ac (test passes). Without the boost-capacitor ties the bootstrapped switches left the operating points without a solution (failures note, input sampler); without the .nodeset start two crossings (tt and ff at 1.32 V, 85 C) found none; without the boosters' outputs in loops' first guess the p1 state found none at two crossings (ss, 1.08 V, 85 C; ff with wcs passives, 1.32 V, -20 C; failures note 16)
     - pytest; CI run
   * - F3
     - Booster unity-gain frequency not between f_cl and f_p2
     - loops prints f_cl, f_p2, f_ub_n, f_ub_p beside doublet_n, doublet_p at every corner
     - met the limit (1.0), not the target (2): doublet_n 1.17 (ss_cold) to 1.37 (tt), doublet_p 1.69-1.94 (extracted); the cold corner is the narrow one, where f_cl is about twice its 85 C value
     - CI run
   * - F4
     - Start-up figure blind to a stage stuck with a booster at a rail
     - startup samples the residue at p2 + 20 ns against 2 vin - D VREF (2 mV band), from power-up and from four forced states (booster outputs and cmc at the rails); 99 if never
     - met: worst start 0.295 us (every corner, all five starts settled; extracted ota)
     - CI run
   * - F5
     - model_fit near a threshold compares different decisions
     - model_fit (benches/model_fit.py) takes 16 inputs over full scale, each at least 20 mV from both the nominal thresholds and the thresholds that its own comparator search found (a closer input stops the bench), and lists each input with D from the model and from the transistors; a D that differs fails the bench
     - met: D agrees at all 16 inputs (the closest 25 mV from a threshold); model_err_mv 0.029 mV at tt (row model_agreement, at most 1 mV)
     - CI run
   * - F6
     - A cascode cuts off in full slew
     - ``make f6``: settle_f6 (benches/settle_f6.sp, the settle bench's input sequence and decks, with the NMOS cascodes' drain currents saved; crossings/f6.toml) on the schematic at the four locked corners, since the extracted ota renumbers its devices; the model's slew, tau, k_d and tau_d are fitted to the whole stage's full-scale steps (model/params.py), and model_fit compares a full-scale step of model and transistors at p2 + 10 ns and + 20 ns
     - held: least branch current during the steps 84 uA (tt), 144 uA (ss_hot), 136 uA (ss_cold), 33 uA (ff_cold) of about 0.35 mA: neither cascode cuts off, the least at ff_cold 9 % of its quiescent current against the 4 % mirror error that F6 names; settling at 20 ns 0.011-0.061 mV on the schematic there. Model against transistors on the full-scale steps at tt: 0.031 mV at p2 + 10 ns and 0.020 mV at p2 + 20 ns (model_fit: model_step_err_10ns_mv, model_step_err_20ns_mv)
     - make f6 (2026-12-23, schematic); CI run
   * - F7
     - A late comparator decision changes D during p2
     - D latch open from p1 fall to p2 rise, cleared in p1 (circuits/logic.spice); comp holds the input at each found threshold and prints f7_hold_ok_p, f7_hold_ok_n at every corner and sample
     - held: D legal and constant through p2 in all 32 hold runs (4 corners x 8 seeds), a project row; at 0.5 mV resolution the decision comes within a nanosecond of the strobe, so a decision arriving after p2 rise is not exercised
     - CI run
   * - F8
     - Runs too long for CI
     - comparator by bisection, gain 7 periods a sample, settle's reference in one 2 us run, faults aimed at short benches (the planted circuit fault reruns loops); each bench's time at tt in the README
     - the CI run took 68.6 min (limit 120, aim 30; 40.8 min before the model, pipeline, logic and flow benches, 58.1 min before the planted circuit fault on the pipeline bench, which adds eight runs of it): startup, the model's block simulations and the pipeline are the long ones; the noise deck reads both of its states from one transient (237 s at tt, 290 s before); startup was cut from about 1600 s to 814 s at tt (reltol 1e-3, 0.5 ns step; failures note)
     - CI run
   * - F9
     - Noise at the limit with small caps
     - Cs = Cf = 0.5 pF (four repeated units each); noise prints its sampled and hold parts apart, at every corner at 85 C; three attempts recorded in doc/failures.md ("Noise")
     - missed: 218-234 uV at 85 C (sampled 100-113 uV, hold 191-205 uV) against 200 uV; three attempts recorded, the best 182 uV at tt (attempt 3), which lost the main and booster margins at ss, -20 C; listed in signoff/pending
     - CI run; signoff sim noise
   * - F10
     - Settling budget without charge sharing
     - settle prints the step it saw (settle_step_v) and each step's time to 0.5 mV (settle_t05_ns) at every corner
     - held: time to 0.5 mV 6.4-14.4 ns; error at 20 ns at most 0.069 mV (ss_hot); settle_step_v, the step of the worst error, 0.37-0.40 V
     - CI run
   * - F11
     - Gain 57.6 dB at ff, 1.08 V, 85 C; ota_ac stops there (2.2 mV); the locked corners never pair fast with hot
     - booster output stages with room at every corner: the booster cascode-gate diodes (bias) set the booster sinks near 0.2 V and their top sources near VDD - 0.25 V; boost_n's output branch at 15 uA with PMOS cascodes of L 0.6u and NMOS cascodes of 10u/0.8u; ota_ac reads its three states from one transient without an .ic on the CMFB's inner nodes; the crossing kept as a project row (dc_gain_ff_hot_low, ff_cold at 1.08 V, 85 C); every MOS process at 1.08/1.32 V and 85 C in the crossings
     - met: 74.4 dB at ff, 1.08 V, 85 C (extracted, CI run); 74.6 dB on the schematic; at every process corner at 85 C and both supplies 75.2-79.3 dB (doc/crossings.rst); failures note 12
     - CI run; crossings
   * - F12
     - loops is a hand copy of the amplifier and the MDAC network
     - loops builds on the stage's own cells: the ota cell (its extracted netlist, signoff names it) with each booster output and the cascode gates it drives, and the CMFB output and its sink gates, as pin pairs that the stage joins and loops probes; the MDAC network is one block (circuits/mdac.spice) that the stage and loops share; a planted wiring fault in the bias cell (tests/faults/bias_trim_bit_miswired.patch) must fail a loops row
     - held: loops runs on the extracted ota at every corner; the planted fault turns doublet_n to 0.93 at ss_cold, under 1 at three of the four corners (CI run; 0.89 in an earlier signoff sim at ss_cold). loops still wires the blocks at its own top level, as the stage top does, so a slip in stage.spice's own wiring is seen by ota_ac and the stage benches, not by loops
     - CI run; signoff sim loops
   * - F13
     - CMOS input switches: a full-scale sine near fs/2 samples with HD3 about -40 dBc at ss_cold
     - bootstrapped (constant-Vgs) input switches, a block of their own (circuits/bootstrap.spice), in this stage and in the next-stage load; the sampler bench samples a coherent -1 dBFS sine at 7/16 fs and fits the held charges; project row sampler >= 66 dB; it prints tau against input level for the model
     - met: SINAD 80.7 dB (ss_cold) to 108.6 dB (tt), HD3 -81.0 dBc at ss_cold; the time constant on Cs is 32-48 ps over 0.30-0.80 V at ss_cold (23-30 ps at tt); the same deck with the CMOS switches read 37.2 dB at ss_cold
     - CI run; signoff sim sampler
   * - F14
     - doublet_n 1.07 at ss_cold; routing takes it under 1 once drawn
     - boost_n placed from loops at every corner, extracted; target ratios of 1.5 on the schematic
     - the row is met on the extracted ota (doublet_n 1.17 at ss_cold, 1.32-1.37 elsewhere), at the crossings 1.16 (ss with bcs passives, 1.08 V, -20 C) to 1.47 (doc/crossings.rst); the 1.5 target is not met (signoff/pending: booster-placement-target): at ss_cold f_ub_n is 204 MHz against f_cl 174 MHz and f_p2 606 MHz. Three attempts recorded (failures note 13, 17 and 18): a wider pair, a shorter cascode or a smaller main cascode lost boost_n's own margin (42-46 deg) or the gain at ff, 1.08 V, 85 C; more boost_n current (130 uA) with a shorter booster cascode reached doublet_n 1.41 at ss_cold on the schematic (1.28 for the kept design; 1.66-1.78 at the other corners) with doublet_p falling to 1.37 there and 74.07 dB at ff, 1.08 V, 85 C; boost_n's fold node (a pole near 510 MHz) has no headroom at that crossing to move further, so the target stays open
     - CI run; signoff sim loops, ota_ac (schematic)
   * - F15
     - The feedback factor is about 0.37, not 0.45
     - loops prints beta at every corner; the README's budget uses it
     - beta 0.395-0.418 with Cs = Cf = 0.5 pF (extracted ota); the budget: 2^11/beta = 73.8-74.3 dB against the lowest simulated 76.7 dB
     - CI run
   * - F16
     - The noise estimate's sampled term counts the input switch twice and ignores Cf
     - the sampled part is the charge that p1e freezes on each summing node, q = C_tot v(sp) - Cs v(bsp) - Cf v(bfp), referred to the input (a noiseless VCVS probe in the bench; C_tot from an ac current into sp, Cs + Cf read from the stage's own network by a second ac run driven from the input), with 2kT/(Cs + Cf) beside it; then the circuit: three attempts
     - the sampled part reads 100-113 uV with 2kT/(Cs + Cf) 95-105 uV beside it (C_tot 1.11 pF at the summing node at tt against Cs + Cf 1.00 pF); the hold part (191-205 uV) leads; the row stays missed after three attempts (F9)
     - CI run; failures note ("Noise")
   * - F17
     - Fold-point and cascode-source levels are IBIAS times a resistor: ss with bcs passives at 85 C sits 0.3 dB from the limit; IBIAS +-10 % never tried
     - the passives-against-transistors crossings (ss with bcs, ff with wcs) and IBIAS 0.9 and 1.1 at tt and ss_hot, in the crossings
     - met at every point, though the levels still come from rppd resistors (no MOS replica was built): ss with bcs passives 76.7 dB at 85 C and 85.5 dB at -20 C; ff with wcs 75.6 dB at 1.08 V, 85 C and 87.2 dB at 1.32 V, -20 C; IBIAS 0.9 / 1.1: 83.0 / 82.7 dB at tt, 77.4 / 75.6 dB at ss_hot; loops, settle, comp and sampler met their rows at these points too (doc/crossings.rst)
     - crossings
   * - F22
     - CI took 68.6 min on 8 cores, past CI's 120-minute limit on a 2-core machine
     - the same corners, samples, rows and planted faults at lower cost: each changed bench run before and after at tt and ss_cold against a stated tolerance (README, "Bench cost"); make test prints the whole run's wall and CPU time; tools/run_cost.py reads each run's CPU (pytest: tests/test_run_cost.py)
     - met: the CI run of 6808d32 took 27.8 min of wall time and 172.4 CPU-minutes (68.6 min at 354e079; 34.1 min and 222.7 CPU-minutes at c049f74), within the aims of 30 min and 220 CPU-minutes; the same rows, corners, samples and planted faults (3 of 3 caught in signoff/stage.toml; the circuit fault aimed at the sndr row at tt, the bias-trim fault at loops at ss_cold, each through a command that signoff also runs clean), every changed bench's figures at tt and ss_cold within its stated tolerance, every row's worst figure within them of the earlier CI runs, signoff/pending unchanged. The CI run of b6a1ed9 (the same decks) took 22.9 min and 139.7 CPU-minutes with the same row figures (the machine's speed differs by about a fifth between runs). A 2-core machine was not tried: 172.4 CPU-minutes over two cores is at least 86 min, inside CI's 120-minute limit
     - CI runs of c049f74, 6808d32 and b6a1ed9 (2026-12-24); signoff sim before and after (README, "Bench cost")
   * - R1
     - Common-mode stability judged only in p2
     - loops runs the common-mode and booster probes in the p1 state too (the CMFB probe now breaks its loop at cmc), prints both and judges the lower
     - held: CM margin in p1 67.6-80.6 deg (hold 99.7-105.9 deg); booster CM margins, the lower of both states, 65.1-69.8 deg
     - CI run
   * - R2
     - Settling never exercises the D = 0 switches or moves net charge through the DAC switches
     - settle adds steps at +-0.11 V (D = 0) and +-0.14 V (D = +-1) after the full-scale steps; settle_20ns_mv is the worst of all six
     - held: settle error at 20 ns at most 0.069 mV over all six steps at every corner, the D = 0 steps included
     - CI run
   * - R3
     - The model samples the input ideally
     - the model's sampler takes the switch's time constant at seven levels (model/ron.sp, the sampler bench's R_on probes, run by model/params.py at every corner and seed) and the sampling instant's delay (t_samp, from input ramps in the whole stage); model_fit runs the sampler deck's -1 dBFS sine at 7/16 fs on the transistors and compares the model's samples and residues with it; an undersized boost capacitor (8u x 8u) moved the model's SNDR to 57.0 dB at tt and 49.4 dB at ss_hot through these time constants (CI run of fc0aa02, where it stood as a planted fault and stopped ss_cold; failures note)
     - met at tt: residues within 0.58 mV, held values (the deck's reading across Cs and Cf) within 1.51 mV, SINAD 108.7 dB (transistors) and 109.4 dB (model); the difference is the sampling network's 0.47 ns lag, which attenuates that sine by 0.033 % while the model's linear lag amplifies it (failures note)
     - CI run
   * - R4
     - The code and timing of d1 d0 and cal_d1 cal_d0 are undefined; no transistor bench forces D
     - code fixed for both pin pairs (10 = +1, 00 = 0, 01 = -1; 11 never drives a reference; README, "Decision code and timing"); func forces D = +1, 0, -1, 0 near both thresholds and prints recon_err_forced_lsb (project row forced_decision)
     - held: forced decisions reconstruct within 0.035-0.075 LSB at every corner (project row forced_decision); the model follows the same code, window and capture at p2 fall (tests/test_stage_model.py: codes, cal forcing, D cleared in p1), and the logic bench checks every forced code for legality and effect and captures at clk, 1 ns after p2 falls (logic_bench: 0 failures)
     - CI run; pytest
