Design review table
===================

The project's one record of each finding raised against the plan and the landed design, the
fix, the test or run that answers it, and the result. F1-F10 come from the plan's design review
("tundra-stage: design review of the plan"), F11-F17 from its review of the first landing
("tundra-stage: review of the first landing"), F18-F25 from its review of the built stage
("tundra-stage: review of the built stage"), and R1-R4 from the second review of the plan. The
columns give each case as found, its severity, the fix built or the reason there is none yet, the
test or run, its result and the run that made it. Severity judges the failing case as found, before
its fix, on one scale for every row: *critical*, a locked row missed or the stage stopped in a state
it reaches in use; *major*, a row judged in the wrong state or on a wrong figure, so that a pass can
hide a miss, or a required block or check missing; *minor*, cost, documentation, or a margin or
target beyond the limit. "Run" names what made each figure: *CI run* is the whole sign-off
(``make test``: signoff/ota.toml and signoff/stage.toml, all four locked corners, mismatch where a
row asks) of commit 376c22d on a clean clone with an empty HOME on 2026-12-24 (Cs = Cf = 0.8 pF, 12u summing-node reset switches); the figures of earlier runs name their run in the row, and those of the earlier design (Cs = Cf = 0.5 pF, 4u summing-node reset switches) say so; *first
landing* is the same on 2026-12-22 (first design, schematic only); ``signoff sim BENCH`` is one
bench at one corner; *crossings* is ``make crossings`` (doc/crossings.rst; the crossings figures in the rows below are of the run of 2026-12-23 on the earlier design; the run of 2026-12-24 on this design, 140 runs, no row missed and two runs with no value, is in that file and the README). Every stage bench of the
CI run simulates the drawn ota's extracted netlist (capacitance); the bias, switches, comparators
and logic are schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 16 9 19 17 25 10

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result
     - run
   * - F1
     - At 1.08 V, 85 C a +-0.5 V residue leaves 0.08-0.10 V across a cascode, which needs about 0.12 V: it leaves saturation, its booster rails and the gain collapses at full scale (1/(A beta) about 1 % at 46 dB) while a mid-swing gain figure still passes.
     - critical: the gain row missed at full-scale output at a locked corner
     - a stack budget of four devices of at most 0.14 V each (sinks and top sources about 0.14 V from the rails, moderate inversion); dc_gain is the lowest of the hold states at 0 and +-0.5 V output
     - ota_ac prints the gain about hold states at 0, +0.5 and -0.5 V output (dc_gain_0_db, _p05_db, _n05_db) and judges the lowest, on the extracted ota; the gain bench's +-0.47 V inputs
     - met: lowest gain 77.1 dB at ss_hot (+0.5 V state), 83.2 dB at tt, 86.0 dB at ss_cold, 86.7 dB at ff_cold (ota_ac, extracted, CI run); gain bench -0.065 % to +0.043 % (3 sigma of 8 seeds, worst -0.065 % at ss_cold; extracted, CI run). On the earlier design (0.5 pF) at the hot crossings 75.2-79.3 dB, at every crossing 75.2-88.3 dB (doc/crossings.rst)
     - CI run; crossings (2026-12-23, 0.5 pF)
   * - F2
     - Summing nodes and cmc held through 1 Tohm to fixed sources open every loop at DC: 14 uV at a summing node, or 1 pA of gate leakage, rails the outputs, so gain, margins, doublets and noise are read about a wrong operating point.
     - major: every small-signal row judged in a wrong state
     - each loop closed at DC (summing node to its own output, cmc to the output common mode, through 1 Gohm with the transient's voltages); each deck starts from its state, prints its operating point and stops beyond 2 mV
     - ota_ac, loops and noise tie each summing node to its output and cmc to the output common mode through 1 Gohm with the transient's voltages (less the ties' own leakage drop), hold the boost capacitors of the bootstrapped switches that are on at the transient's voltage (1 ohm), start each operating point from the state itself (.nodeset on the outputs, summing nodes and cmc, and in loops also on the boosters' outputs), print it beside the transient's and stop beyond 2 mV; tests/test_f2_tie_source.py plants a tie source 10 mV off and requires ota_ac (one run, tt, schematic ota) to stop
     - held: every deck's operating point within 2 mV of its state at every corner of the CI run (no deck stopped; ota_ac and loops print both, at most 1.1 mV apart, loops at ss_cold, -0.5 V state); the planted 10 mV tie error stops ota_ac (test passes; the CI run's pytest, 303 passed). Without the boost-capacitor ties the bootstrapped switches left the operating points without a solution (failures note, input sampler); without the .nodeset start two crossings (tt and ff at 1.32 V, 85 C) found none; without the boosters' outputs in loops' first guess the p1 state found none at two crossings (ss, 1.08 V, 85 C; ff with wcs passives, 1.32 V, -20 C; failures note 16)
     - pytest; CI run
   * - F3
     - A main phase margin of 65-75 deg puts f_p2 at 2 to 4 f_cl (about 370 MHz at 70 deg), so a booster at 300-400 MHz gives f_p2/f_ub near 1 and the doublet rows fail by their own definition.
     - critical: the doublet rows missed as planned
     - each booster's unity-gain frequency placed between f_cl and f_p2, with target ratios of 2 above the rows' limit of 1; the limit is met, the target is not (the open part is F14's)
     - loops prints f_cl, f_p2, f_ub_n, f_ub_p beside doublet_n, doublet_p at every corner
     - met the limit (1.0), not the target (2): doublet_n 1.40 (ss_cold) to 1.48 (ss_hot), doublet_p 1.93 (ss_cold) to 2.03 (tt) (loops, extracted, CI run); the cold corner is the narrow one, where f_cl is 156.6 MHz against 111.4-115.7 MHz at ss_hot
     - CI run
   * - F4
     - The start-up figure compared the residue with its own late value, so a stage stuck with a booster at a rail passed at once; the raw waveform resets every p1 and the 2 us instant fell in the clock gap.
     - major: startup judged on a wrong figure; a stuck stage passes
     - the residue sampled at p2 + 20 ns each period against its ideal value (2 mV band), from power-up and from forced states with each booster's outputs and cmc at a rail; 99 when never reached
     - startup samples the residue at p2 + 20 ns against 2 vin - D VREF (2 mV band), from power-up and from four forced states (booster outputs and cmc at the rails); 99 if never
     - met: worst start 0.345 us (power-up at ss_hot and ss_cold; 0.295 us at tt and ff_cold), all five starts settled at every corner (startup, extracted, CI run)
     - CI run
   * - F5
     - model_fit at inputs within 10 mV of a threshold: model and transistors may pick different D, and the residues then differ by VREF = 500 mV though both conversions are right.
     - major: model_agreement judged on a wrong figure (two right conversions 500 mV apart)
     - model_fit's 16 inputs kept at least 20 mV from every threshold, nominal and found (a closer input stops the bench), and a D that differs fails it
     - model_fit (benches/model_fit.py) takes 16 inputs over full scale, each at least 20 mV from both the nominal thresholds and the thresholds that its own comparator search found (a closer input stops the bench), and lists each input with D from the model and from the transistors; a D that differs fails the bench
     - met: D agrees at all 16 inputs (the closest, -100 mV, 20.9 mV from the found threshold at -120.85 mV); model_err_mv 0.105 mV at tt (model_fit, model and extracted, CI run) (row model_agreement, at most 1 mV)
     - CI run
   * - F6
     - In full slew the whole tail steers to one side: with I_tail 0.4 mA and I_c 0.22 mA a cascode keeps 17 uA and cuts off; its booster rails and recovers at the booster's slew, which the model's small-signal doublet misses.
     - major: settle and the model read a small-signal picture that hides a cut-off cascode
     - I_c at least 0.7 I_tail (I_tail 0.5 mA, I_c 0.35 mA, the plan); the model's slew, tau, k_d and tau_d fitted to the whole stage's full-scale steps; each cascode branch's least current saved during the steps (make f6)
     - ``make f6``: settle_f6 (benches/settle_f6.sp, the settle bench's input sequence and decks, with the NMOS cascodes' drain currents saved; crossings/f6.toml) on the schematic at the four locked corners, since the extracted ota renumbers its devices; the model's slew, tau, k_d and tau_d are fitted to the whole stage's full-scale steps (model/params.py), and model_fit compares a full-scale step of model and transistors at p2 + 10 ns and + 20 ns
     - held: least branch current during the steps 84 uA (tt), 144 uA (ss_hot), 136 uA (ss_cold), 33 uA (ff_cold) of about 0.35 mA: neither cascode cuts off, the least at ff_cold 9 % of its quiescent current against the 4 % mirror error that F6 names; settling at 20 ns 0.011-0.061 mV on the schematic there. make f6 was run on the earlier design (Cs = Cf = 0.5 pF) and not on this one. Model against transistors on the full-scale steps at tt: 0.043 mV at p2 + 10 ns and 0.030 mV at p2 + 20 ns (model_fit: model_step_err_10ns_mv, model_step_err_20ns_mv; CI run)
     - make f6 (2026-12-23, schematic, 0.5 pF); CI run
   * - F7
     - A comparator that resolves after p2 rises (an input within microvolts of a threshold, ss_cold) changes D mid-hold; a change after p2 + 8 ns leaves more than 0.5 mV at 45 ns.
     - critical: the settling row missed for inputs at a threshold, which conversion reaches
     - the D latch open from p1 fall to p2 rise, cleared to D = 0 in p1 and frozen in p2 (the logic block); comp checks D through p2 at each found threshold
     - D latch open from p1 fall to p2 rise, cleared in p1 (circuits/logic.spice); comp holds the input at each found threshold and prints f7_hold_ok_p, f7_hold_ok_n at every corner and sample
     - held: D legal and constant through p2 in all 32 hold runs (4 corners x 8 seeds; comp, schematic, CI run: decision_hold_p and decision_hold_n 1 in every sample), a project row; at 0.5 mV resolution the decision comes within a nanosecond of the strobe, so a decision arriving after p2 rise is not exercised
     - CI run
   * - F8
     - The planned runs came to about 1000 core-minutes, some 2 hours on 8 cores before layout and faults.
     - minor: cost
     - comparator by bisection, fewer gain periods, settle's reference in one run, faults aimed at short benches; each bench's time at tt in the README
     - comparator by bisection, gain 7 periods a sample, settle's reference in one 2 us run, faults aimed at short benches (the planted circuit fault reruns loops); each bench's time at tt in the README
     - the CI run took 54.2 min (limit 120, aim 30; F22). On the earlier design the CI run of 354e079 took 68.6 min ( 40.8 min before the model, pipeline, logic and flow benches, 58.1 min before the planted circuit fault on the pipeline bench, which adds eight runs of it): startup, the model's block simulations and the pipeline are the long ones; the noise deck reads both of its states from one transient (237 s at tt, 290 s before); startup was cut from about 1600 s to 814 s at tt (reltol 1e-3, 0.5 ns step; failures note)
     - CI run; CI run of 354e079 (0.5 pF)
   * - F9
     - Noise at ff_cold and 85 C with bcs caps (Cs + Cf = 0.54 pF) and a gamma n_f of 3: 135 + 147 uV = 200 uV, at the limit.
     - minor: no margin under the 200 uV limit
     - Cs = Cf = 0.5 pF in place of the plan's 0.4 pF, sampled and hold parts printed apart; three attempts on the circuit recorded (failures note, "Noise"); then attempt 4 (F19): Cs = Cf = 0.8 pF with the amplifier scaled
     - Cs = Cf = 0.5 pF (four repeated units each), now 0.8 pF (eight units each, attempt 4); noise prints its sampled and hold parts apart, at every corner at 85 C and at -20 C; three attempts recorded in doc/failures.md ("Noise")
     - met with attempt 4: 168.1 (tt) to 182.7 uV (ff) at 85 C (sampled 79.5-97.7 uV, hold 143.9-154.3 uV) against 200 uV, and 137.1-162.0 uV at -20 C (noise, extracted, CI run); no longer in signoff/pending. On the earlier design (0.5 pF, CI run of 354e079) 218-234 uV at 85 C (sampled 100-113, hold 191-205), missed; attempt 3's 182 uV at tt lost the main and booster margins at ss, -20 C
     - CI run; CI run of 354e079 (0.5 pF); signoff sim noise
   * - F10
     - The settling budget took a 0.5 V step on 0.85 pF; charge sharing with the next stage makes it about 1.0 V on 1.15 pF, leaving 2 ns of margin at the slow corner and missing the 10 ns stretch.
     - minor: a margin and the stretch target
     - the plan's budget takes a 1.0 V step on 1.15 pF itemised (f_u at least 350 MHz typical, 250 MHz slow); settle prints the step it saw and each step's time to 0.5 mV
     - settle prints the step it saw (settle_step_v) and each step's time to 0.5 mV (settle_t05_ns) at every corner
     - held: time to 0.5 mV 6.2 (ff_cold) to 13.5 ns (ss_hot); error at 20 ns at most 0.020 mV (ss_hot); settle_step_v, the step of the worst error, 0.38-0.49 V (settle, extracted, CI run)
     - CI run
   * - F11
     - At ff, 1.08 V, 85 C the boosters' output stages run out of room: DC gain 57.6 dB (limit 74) and func's reconstruction 0.64 LSB, a gain error near -0.28 %; ota_ac stops there 2.2 mV off the hold state, and the locked corners never pair fast with hot.
     - critical: the gain and gain-error rows missed, and ota_ac stops, inside the specified range
     - booster output stages with room at every corner (cascode-gate diodes set the sinks near 0.2 V and the top sources near VDD - 0.25 V; boost_n's output branch at 15 uA with longer cascodes); ota_ac's states from one transient; the crossing kept as a project row, every MOS process at both supplies and 85 C in the crossings
     - booster output stages with room at every corner: the booster cascode-gate diodes (bias) set the booster sinks near 0.2 V and their top sources near VDD - 0.25 V; boost_n's output branch at 15 uA with PMOS cascodes of L 0.6u and NMOS cascodes of 10u/0.8u; ota_ac reads its three states from one transient without an .ic on the CMFB's inner nodes; the crossing kept as a project row (dc_gain_ff_hot_low, ff_cold at 1.08 V, 85 C); every MOS process at 1.08/1.32 V and 85 C in the crossings
     - met: 74.4 dB at ff, 1.08 V, 85 C (ota_ac, -0.5 V state, extracted, CI run). On the earlier design (0.5 pF): 74.6 dB on the schematic (no schematic figure for this design), and at every process corner at 85 C and both supplies 75.2-79.3 dB (doc/crossings.rst); failures note 12
     - CI run; crossings (2026-12-23, 0.5 pF)
   * - F12
     - loops is a hand copy: it wires the amplifier's blocks itself and rebuilds the MDAC network with other switch sizes (feedback 30u/60u against the stage's 20u/40u), no D = +-1 switches and no wire loads, so a wiring slip in the ota is invisible to it.
     - major: the loop rows judged on a copy; a pass can hide a miss in the stage
     - loops built on the stage's own cells: the extracted ota with booster outputs and cascode gates as pin pairs, the MDAC network one block that the stage and loops share, a planted bias-cell wiring fault that must fail a loops row. Not built: loops still wires the blocks at its own top level, as the stage top does
     - loops builds on the stage's own cells: the ota cell (its extracted netlist, signoff names it) with each booster output and the cascode gates it drives, and the CMFB output and its sink gates, as pin pairs that the stage joins and loops probes; the MDAC network is one block (circuits/mdac.spice) that the stage and loops share; a planted wiring fault in the bias cell (tests/faults/bias_trim_bit_miswired.patch) must fail a loops row
     - loops runs on the extracted ota at every corner (CI run). The planted bias-trim fault no longer fails a row: in the CI run's faults check (OPEN, 2 of 3 items passed) loops at ss_cold with it met every row, doublet_n 1.038 (1.397 without), and the item failed: "the command exited with 0 and did not print 'row doublet_n, missed'"; signoff sim loops: doublet_n 1.04 at ss_cold and 1.03 at ff_cold with it (signoff/pending: stage:faults:bias_trim_bit_miswired; F25's trim table is the check that would catch it). On the earlier design (0.5 pF) it turned doublet_n to 0.93 at ss_cold, under 1 at three of the four corners (CI run of 354e079; 0.89 in an earlier signoff sim at ss_cold). loops still wires the blocks at its own top level, as the stage top does, so a slip in stage.spice's own wiring is seen by ota_ac and the stage benches, not by loops
     - CI run; CI run of 354e079 (0.5 pF); signoff sim loops (2026-12-24)
   * - F13
     - The CMOS input switches' time constant moves from about 0.54 ns at mid-supply to about 0.05 ns at the ends (ss, 1.08 V, -20 C): a -1 dBFS sine near fs/2 reads SNDR 37.9 dB (HD3 -39.8 dBc) at ss_cold against the 58 dB row, and no bench moves its input while sampling.
     - critical: SNDR missed at a locked corner
     - bootstrapped (constant-Vgs) input switches, a block of their own, in this stage and in the next-stage load; a sampler bench with a project row; its tau against input level taken into the model
     - bootstrapped (constant-Vgs) input switches, a block of their own (circuits/bootstrap.spice), in this stage and in the next-stage load; the sampler bench samples a coherent -1 dBFS sine at 7/16 fs and fits the held charges; project row sampler >= 66 dB; it prints tau against input level for the model
     - met: SINAD 96.9 dB (ss_cold) to 117.7 dB (ff_cold), 109.5 dB at tt, HD3 -98.1 dBc at ss_cold; the time constant on Cs is 51-77 ps over 0.30-0.80 V at ss_cold (37-48 ps at tt) (sampler, extracted, CI run); on the earlier design (0.5 pF) the same deck with the CMOS switches read 37.2 dB at ss_cold (signoff sim sampler)
     - CI run; signoff sim sampler (0.5 pF)
   * - F14
     - doublet_n is 1.07 at ss_cold (f_ub_n 252 MHz against sqrt(f_cl f_p2) of about 404 MHz); about 30 fF of routing takes it under 1 once drawn.
     - minor: a margin; the row met at 1.07 with too little room for the drawn ota's routing
     - boost_n placed from loops at every corner, judged on the extracted ota. Three booster attempts (failures note 13, 17, 18) did not reach the 1.5 target; the fix that reached it is the next stage's summing-node reset switch at 12u, was 4u (failures note, amplifier 21), not a booster change
     - boost_n placed from loops at every corner, extracted; target ratios of 1.5 on the schematic
     - the 1.5 target on the schematic is met at every corner (signoff sim loops --schematic, 2026-12-24, one run a corner): f_ub_n/f_cl 1.54 (ss_cold, residue 0) to 1.65, f_ub_p/f_cl 1.83-1.92, f_p2/f_ub at least 2.75 (ss_cold, residue 0, boost_p); no longer in signoff/pending. On the extracted ota the row is met with f_ub_n/f_cl (doublet_n) 1.40 (ss_cold, residue 0) to 1.48, under 1.5, f_ub_p/f_cl 1.93-2.03, f_p2/f_ub at least 2.72 (ss_cold, residue 0, boost_p); at ss_cold f_ub_n is 218.8 MHz against f_cl 156.6 MHz and f_p2 838.1 MHz (loops, CI run). On the earlier design (0.5 pF): doublet_n 1.17 at ss_cold (CI run of 354e079), at the crossings 1.16 (ss with bcs passives, 1.08 V, -20 C) to 1.47 (doc/crossings.rst). Three attempts recorded (failures note 13, 17 and 18): a wider pair, a shorter cascode or a smaller main cascode lost boost_n's own margin (42-46 deg) or the gain at ff, 1.08 V, 85 C; more boost_n current (130 uA) with a shorter booster cascode reached doublet_n 1.41 at ss_cold on the schematic (1.28 for the kept design; 1.66-1.78 at the other corners) with doublet_p falling to 1.37 there and 74.07 dB at ff, 1.08 V, 85 C; boost_n's fold node (a pole near 510 MHz) had no headroom at that crossing to move further. These attempts were measured with the 4u switch in the load (failures note, amplifier 21)
     - signoff sim loops --schematic (2026-12-24); CI run; CI run of 354e079 and crossings (0.5 pF); signoff sim loops, ota_ac (schematic, 0.5 pF)
   * - F15
     - The feedback factor is about 0.37, not 0.45 (the input pair carries about 0.25 pF a side, not 40 fF): 2^(N+1)/beta is 74.9 dB, equal to the worst simulated gain; f_cl misses its target and hold noise grows as 1/beta.
     - major: the budgets judged on a wrong figure
     - loops prints the simulated beta at every corner and the README's budget uses it; Cs = Cf = 0.5 pF, now 0.8 pF
     - loops prints beta at every corner; the README's budget uses it
     - beta 0.400 (ff_cold) to 0.422 (ss_hot) with Cs = Cf = 0.8 pF (loops, extracted, CI run); the budget: 2^11/beta = 73.7-74.2 dB against the lowest simulated 77.1 dB (ota_ac, ss_hot)
     - CI run
   * - F16
     - The noise estimate's sampled term read sqrt(2 kT/Cs) = 157 uV whatever Cf is, where the charge that p1e freezes gives about 111-128 uV; corrected, the row still misses at about 246-257 uV, led by the hold part (210-223 uV: boost_n and a main noise factor of about 4.7).
     - critical: the noise row missed at 85 C (about 246-257 uV against 200)
     - a noiseless probe of the frozen charge, referred to the input, with 2kT/(Cs + Cf) beside it; on the circuit, three attempts (failures note, "Noise"), the row still missed (F9, F19)
     - the sampled part is the charge that p1e freezes on each summing node, q = C_tot v(sp) - Cs v(bsp) - Cf v(bfp), referred to the input (a noiseless VCVS probe in the bench; C_tot from an ac current into sp, Cs + Cf read from the stage's own network by a second ac run driven from the input), with 2kT/(Cs + Cf) beside it; then the circuit: three attempts
     - at 85 C the sampled part reads 79.5-97.7 uV with 2kT/(Cs + Cf) 75.0-82.8 uV beside it (C_tot 1.86 pF at the summing node at tt against Cs + Cf 1.60 pF, as the deck reads them); the hold part (143.9-154.3 uV) leads; the row is met with attempt 4, 182.7 uV at worst (F9, F19; noise, extracted, CI run). On the earlier design (0.5 pF, CI run of 354e079): sampled 100-113 uV, hold 191-205 uV, missed
     - CI run; CI run of 354e079 (0.5 pF); failures note ("Noise")
   * - F17
     - The fold-point and cascode-source levels are IBIAS times an rppd resistor: with ss devices, bcs resistors and 85 C the gain at +-0.5 V is 74.3 dB, 0.3 dB from the limit, and a +-10 % bench current is never tried.
     - minor: a margin (0.3 dB)
     - none for the levels, which still come from rppd resistors (no MOS replica): the review's other route, a margin that covers the passives' spread, is shown at the passives-against-transistors crossings and at IBIAS +-10 %, all met
     - the passives-against-transistors crossings (ss with bcs, ff with wcs) and IBIAS 0.9 and 1.1 at tt and ss_hot, in the crossings
     - met at every point, though the levels still come from rppd resistors (no MOS replica was built): ss with bcs passives 76.7 dB at 85 C and 85.5 dB at -20 C; ff with wcs 75.6 dB at 1.08 V, 85 C and 87.2 dB at 1.32 V, -20 C; IBIAS 0.9 / 1.1: 83.0 / 82.7 dB at tt, 77.4 / 75.6 dB at ss_hot; loops, settle, comp and sampler met their rows at these points too (doc/crossings.rst). These crossings ran on the earlier design (Cs = Cf = 0.5 pF) and have not been run on this one
     - crossings (2026-12-23, 0.5 pF)
   * - F18
     - loops judges the boosters only in the hold state at D = 0, vin = 0. At vin = +0.5 V (D = +1) at ss_cold doublet_n reads 0.98 on the schematic (1.28 at mid-scale) and 0.91 on the extracted core, and ss_cold settles to 0.5 mV in 14.1 ns against ff_cold's 6.4 ns at almost the same f_cl.
     - critical: doublet_n missed at full scale at ss_cold, a state every conversion reaches
     - loops linearises the three hold states that ota_ac reaches (residue 0 and +-0.5 V, D = 0, +1, -1) from one transient, beside p1, with the decision latch's storage nodes tied to their transient voltages (left to gmin stepping, a full-scale state found D = 0, a residue of about 1 V: the likely source of F18's full-scale figures, failures note, amplifier 20), checks the reference switches' selection, and judges every loop row at the worst state. The slow settling had another cause: the next stage's summing-node reset switch (4u, 1 kohm at ss_cold) in series with its Cs + Cf made the load resistive above about 90 MHz; at 12u the main loop's crossover fell from 208 to 155-162 MHz at ss_cold and the doublets rose (failures note, amplifier 21)
     - loops rows at every corner and hold state on the extracted core, each row at its worst state; settle's time to 0.5 mV at ss_cold beside ff_cold's
     - met at every corner, each row the worst of its states (loops, extracted, CI run; tt / ss_hot / ss_cold / ff_cold): doublet_n 1.469 (-0.5 V) / 1.480 (+0.5 V) / 1.397 (residue 0) / 1.420 (-0.5 V), the full-scale states at ss_cold 1.448 and 1.450; doublet_p 2.026 (residue 0) / 1.989 (-0.5 V) / 1.932 (-0.5 V) / 1.978 (+0.5 V); main margin 83.1 / 86.0 / 80.3 / 80.9 deg (residue 0 at each); NMOS booster 58.2 / 59.2 / 53.9 / 56.7 deg (residue 0 at each); PMOS booster 60.8 (p1) / 64.3 (residue 0) / 60.0 (residue 0) / 57.4 deg (p1); main CM 69.6 / 67.3 / 78.4 / 76.2 deg (p1 at each); booster CM 65.4 (boost_n, p1) / 66.2 (boost_n, p1) / 72.1 (boost_p, residue 0) / 66.7 deg (boost_p, p1). Settle (extracted, CI run): within 0.5 mV after 11.4 ns at ss_cold against 6.2 ns at ff_cold (settle_t05_ns; f_cl 156.6 and 172.7 MHz at residue 0); the slowest corner is now ss_hot, 13.5 ns
     - CI run
   * - F19
     - The noise row misses, 218-234 uV at 85 C, after three attempts. A budget from the netlists, within 4 % of two runs at tt, puts Cs = Cf = 1.0 pF with the amplifier and both boosters scaled 1.2-1.5 times as a whole at 181-194 uV and 2.5-3.0 mW; attempt 3 scaled the boosters' pairs but not their output branches.
     - critical: the noise row missed at every corner
     - a fourth attempt on the budget's route: Cs and Cf up, the main amplifier and both boosters scaled as a whole (every device and current, the boosters' output branches too, so every loop pole stays where it is), within 3.5 mW, every other row kept; the attempt in the failures note
     - noise at every corner at both ends of the temperature range; power; loops and settle at every corner
     - met with attempt 4 (kept): noise at 85 C 168.1 uV (tt), 168.7 uV (ss_hot and ss_cold, the same process and supply at the same temperature), 182.7 uV (ff_cold); at -20 C 137.1 uV (tt), 162.0 uV (ss_hot and ss_cold), 145.9 uV (ff_cold) (noise, extracted, CI run); power 3.39 mW at tt (func, limit 3.5 mW); loops and settle met at every corner (F18). The attempts (failures note, "Noise"): 4, kept, Cs = Cf = 0.8 pF with the main amplifier 1.6 x by fingers, its cascodes and both boosters 2 x: 176.8 uV at tt, 85 C on the schematic; 5, Cs = Cf = 1.0 pF with the NMOS cascodes at 22 fingers: 172.3 uV at tt, 85 C, but boost_n's margin 44.4 deg at ss_cold, rejected; 6, Cs = Cf = 1.0 pF with the NMOS cascodes at 28 fingers (doublet_n 1.118 at ss_cold) or 36 fingers and boost_n 3 x (1.203, boost_n's margin 47.1 deg): more area and current than attempt 4 for no better margin, rejected. Attempts 4-6 were judged with the 4u summing-node reset switch in the next stage (failures note, amplifier 21)
     - CI run; signoff sim noise, loops (attempts 4-6, schematic)
   * - F20
     - The model's noise comes from the noise deck at each corner's own temperature, so the row's worst case, ff at 85 C (234 uV), never enters the SNDR row; at ss the hold part at -20 C (204 uV) already exceeds the 85 C one (198 uV).
     - major: SNDR judged on noise from the wrong temperature; a pass can hide a miss
     - the noise bench at both ends of the range (a project row at -20 C beside the specification's 85 C row); the model's noise parameters at every corner from the noisier end; the margins in the README and the datasheet from that run
     - pipeline at every corner and seed with the noisier end's noise; noise at -20 C and 85 C at every corner
     - met: pipeline SNDR after calibration, seeds 1 / 2: 59.55 / 59.49 dB (tt), 59.61 / 59.50 dB (ss_hot), 59.58 / 59.66 dB (ss_cold), 59.47 / 59.35 dB (ff_cold, the worst) (58.82-59.26 dB before calibration; model, with each corner's and seed's parameters from the extracted stage, CI run). Every corner and seed took the +85 C end, the noisier (the pipeline's command.log: "the model takes the +85 C end"); the closest at ss_hot and ss_cold, 170.1 / 169.2 uV at 85 C against 169.0 / 168.6 uV at -20 C. noise_cold at -20 C: 137.1 uV (tt), 162.0 uV (ss_hot and ss_cold), 145.9 uV (ff_cold) (noise, extracted, CI run)
     - CI run
   * - F22
     - CI took about 68 min on 8 cores; a 2-core machine takes about four times as long, past CI's 120-minute limit, and then nothing lands.
     - minor: cost
     - the cost cut, not the coverage: the same corners, samples, rows and planted faults, with shorter windows, fewer periods and simulator settings each checked before and after against a stated tolerance; make test prints the run's wall and CPU time
     - the same corners, samples, rows and planted faults at lower cost: each changed bench run before and after at tt and ss_cold against a stated tolerance (README, "Bench cost"); make test prints the whole run's wall and CPU time; tools/run_cost.py reads each run's CPU (pytest: tests/test_run_cost.py)
     - missed again (signoff/pending: ci-cost): the CI run took 54.2 min of wall time and 328.8 CPU-minutes (user 327.6 + system 1.2; make test's last line), over the aims of 30 min and 220 CPU-minutes, with Cs = Cf = 0.8 pF and the amplifier scaled 1.6 x (the extracted ota 778 MOS devices against 493), loops at three hold states and the noise deck at both ends of the range; the CI run of d918389 (the same design, stopped on one missing value at ota_ac, ff_cold) took 49.9 min and 305.2 CPU-minutes. Planted faults: 2 of 3 caught in this run (the bias-trim fault no longer fails a row, F12). A 2-core machine was not tried: 328.8 CPU-minutes over two cores is at least 164 min, past CI's 120-minute limit. On the earlier design (0.5 pF) the CI run of 6808d32 took 27.8 min and 172.4 CPU-minutes and that of b6a1ed9 22.9 min and 139.7 CPU-minutes, within the aims (68.6 min at 354e079; 34.1 min and 222.7 CPU-minutes at c049f74), with every changed bench's figures at tt and ss_cold within its stated tolerance
     - CI run; CI run of d918389 (2026-12-24); CI runs of c049f74, 6808d32 and b6a1ed9 and signoff sim before and after (2026-12-24, 0.5 pF; README, "Bench cost")
   * - F21
     - The MDAC's capacitors are 16 schematic units with every wire load to vss: 1 fF from an output to a summing node moves the interstage gain by about 0.1 %, half the row, and the gain bench's 3 sigma (0.083 %) is the kit's random MIM term alone.
     - major: the gain-error row judged without the array's coupling and gradients; a pass can hide a miss
     - not built yet: the array's size waits on F19's Cs and Cf. The fix asked: the Cs/Cf array drawn as interleaved common-centroid units of both sides with a ring of dummies, summing-node plates shielded from the outputs and the bottom-plate runs, extracted with its coupling capacitance
     - gain, settle and noise on the extracted array at every corner
     - open: not built yet (listed in signoff/pending)
     - none
   * - F23
     - The bootstrapped switch's own note gives up to 1.48 V between two terminals at a 1.32 V supply (1.30 V at 1.08 V), and nothing checks any device's terminal voltages against the kit's limits for sg13_lv devices.
     - major: a required check missing
     - not built yet: the missed rows (F18, F19) come first. The fix asked: a bench that prints each device's worst gate-source, gate-drain and drain-source voltage over a run at the high supply against the process specification's limit, a project row
     - the overstress row at every corner at 1.32 V
     - open: not built yet (listed in signoff/pending)
     - none
   * - F24
     - Every bench feeds the references through 5 ohm and 200 pF of MIM (about 0.4 mm^2 a reference, 35 times the core's area), and no run says what reference impedance the stage needs, which is what an integrator must build.
     - minor: documentation; the rows stand on the bench's reference, as the specification sets it
     - not built yet: the reference's load moves with F19's Cs and Cf. The fix asked: a make target that sweeps the reference's source resistance and decoupling and records where settling and the gain error break; the datasheet states the requirement
     - the sweep's table in the datasheet
     - open: not built yet (listed in signoff/pending)
     - none
   * - F25
     - The 3-bit booster trim is a pin, yet every run holds code 100; no run shows what the other codes do to gain, doublets, margins and power.
     - minor: documentation; the specification holds every row at one fixed code
     - not built yet: the codes' effect moves with the boosters' placing for F18 and F19. The fix asked: a make target that runs ota_ac and loops at each code at the slow cold and fast hot corners, a table in the datasheet
     - the trim table
     - open: not built yet (listed in signoff/pending)
     - none
   * - R1
     - Common-mode stability was judged only in the hold state (p2); the common-mode and booster loops in p1 were never probed.
     - major: the margin rows judged in one state only
     - loops probes the common-mode and booster loops in p1 too (the CMFB probe breaks its loop at cmc) and judges the lower of both states
     - loops runs the common-mode and booster probes in the p1 state too (the CMFB probe now breaks its loop at cmc), prints both and judges the lower
     - held: CM margin in p1 67.3 (ss_hot) to 78.4 deg (hold 102.5-106.7 deg); booster CM margins, the lower of both states, 65.4-72.1 deg (loops, extracted, CI run)
     - CI run
   * - R2
     - Settling never exercised the D = 0 switches or moved net charge through the DAC switches.
     - major: the settling row judged in part of its states
     - settle adds steps at D = 0 and D = +-1 after the full-scale steps, and settle_20ns_mv takes the worst of all six
     - settle adds steps at +-0.11 V (D = 0) and +-0.14 V (D = +-1) after the full-scale steps; settle_20ns_mv is the worst of all six
     - held: settle error at 20 ns at most 0.020 mV over all six steps at every corner (ss_hot, the +0.5 V step); the four smaller steps (D = 0 and D = +-1) at most 0.015 mV (ss_cold) (settle, extracted, CI run)
     - CI run
   * - R3
     - The model sampled the input ideally, so the SNDR row never saw the input switches' time constant or the sampling instant's delay.
     - major: SNDR read from a model blind to the sampler; a pass can hide a miss
     - the model's sampler takes the switch's time constant at seven levels and the sampling instant's delay, fitted at every corner and seed; model_fit compares model and transistors on a -1 dBFS sine at 7/16 fs
     - the model's sampler takes the switch's time constant at seven levels (model/ron.sp, the sampler bench's R_on probes, run by model/params.py at every corner and seed) and the sampling instant's delay (t_samp, from input ramps in the whole stage); model_fit runs the sampler deck's -1 dBFS sine at 7/16 fs on the transistors and compares the model's samples and residues with it; an undersized boost capacitor (8u x 8u) moved the model's SNDR to 57.0 dB at tt and 49.4 dB at ss_hot through these time constants (CI run of fc0aa02, where it stood as a planted fault and stopped ss_cold; failures note)
     - met at tt: residues within 0.19 mV, held values (the deck's reading across Cs and Cf) within 0.88 mV, SINAD 109.5 dB (transistors) and 105.3 dB (model) (model_fit, model and extracted, CI run); the transistors carry the sine at 0.99986 of its amplitude, delayed 308.5 ps, the model at 1.00005, delayed 308.4 ps (failures note: the network attenuates where the model's linear lag amplifies); the 4 dB between the SINADs is not broken down in this run
     - CI run
   * - R4
     - The code and timing of d1 d0 and cal_d1 cal_d0 were undefined, and no transistor bench forced D, which the calibration relies on.
     - major: a required check missing
     - the code fixed for both pin pairs, with its window and capture (README, "Decision code and timing"); func forces D near both thresholds (project row forced_decision); the model and the logic bench follow the same code
     - code fixed for both pin pairs (10 = +1, 00 = 0, 01 = -1; 11 never drives a reference; README, "Decision code and timing"); func forces D = +1, 0, -1, 0 near both thresholds and prints recon_err_forced_lsb (project row forced_decision)
     - held: forced decisions reconstruct within 0.051 (ff_cold) to 0.152 LSB (ss_cold) at every corner (func, extracted, CI run; project row forced_decision); the model follows the same code, window and capture at p2 fall (tests/test_stage_model.py: codes, cal forcing, D cleared in p1), and the logic bench checks every forced code for legality and effect and captures at clk, 1 ns after p2 falls (logic_bench: 0 failures, CI run)
     - CI run; pytest
