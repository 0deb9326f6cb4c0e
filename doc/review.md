# Design review table

The project's own record of each finding raised against the plan, the test or run that answers
it, and the result. Findings F1-F10 are from the plan's design review ("tundra-stage: design
review of the plan"); R1-R4 from the second review of the plan. "Run" names what made the figure:
`signoff run` is the whole sign-off of signoff/stage.toml (all four corners, mismatch where the
row asks) on 2026-12-22, `signoff sim BENCH` one bench. All figures are from the schematic (no layout exists
yet).

| id | finding | test or run | result | run |
|---|---|---|---|---|
| F1 | Gain collapses at +-0.5 V output at 1.08 V, 85 C while a mid-swing figure passes | ota_ac prints the gain about hold states at 0, +0.5 and -0.5 V output (dc_gain_0_db, _p05_db, _n05_db) and judges the lowest; the gain bench's +-0.47 V inputs | met: lowest gain 74.9 dB at ss_hot (78.2 at 0 V, 74.9 at +-0.5 V); 81.9 dB at ss_cold; gain bench 3 sigma within +-0.124 % with the +-0.47 V inputs | signoff run |
| F2 | Hold states linearised about a wrong operating point (loops open at DC) | ota_ac, loops and noise tie each summing node to its output and cmc to the output common mode through 1 Gohm with the transient's voltages (less the ties' own leakage drop), print the operating point beside the transient's and stop beyond 2 mV; tests/test_f2_tie_source.py plants a tie source 10 mV off and requires ota_ac to stop | held: every deck's operating point within 2 mV of its state at every corner once the ties' own leakage drop is subtracted (that drop alone was 17-29 mV at tt); the planted 10 mV tie error stops ota_ac (test passes) | pytest; signoff run |
| F3 | Booster unity-gain frequency not between f_cl and f_p2 | loops prints f_cl, f_p2, f_ub_n, f_ub_p beside doublet_n, doublet_p at every corner | met the limit, not the target: f_cl 123-235 MHz, f_p2 696-2732 MHz, f_ub_n 189-265 MHz, f_ub_p 202-312 MHz; doublets 1.07-1.92 (target 2); worst at ss_cold, where f_p2/f_cl is 3.0 | signoff run |
| F4 | Start-up figure blind to a stage stuck with a booster at a rail | startup samples the residue at p2 + 20 ns against 2 vin - D VREF (2 mV band), from power-up and from four forced states (booster outputs and cmc at the rails); 99 if never | met after a fix: the power-up start first never settled (a zero-current state of the booster bias, docs/failures.md); with the bias start-up every start settles in 0.245-0.295 us at every corner, the forced rails included | signoff run |
| F5 | model_fit near a threshold compares different decisions | model_fit is not built yet (the model is the third step); the rule (16 inputs at least 20 mV from a threshold) stands in the plan and the case in signoff/pending | not built yet | - |
| F6 | A cascode cuts off in full slew | settle prints the least current of each NMOS cascode branch during the holds (icas_np_min_ua, icas_nn_min_ua); the model's fit to full-scale steps is not built yet | held: least NMOS cascode current during the steps 51 uA (ff_cold) to 167 uA (ss_cold) of about 0.36 mA; no cascode cuts off | signoff run |
| F7 | A late comparator decision changes D during p2 | D latch open from p1 fall to p2 rise, cleared in p1 (circuits/logic.spice); comp holds the input at each found threshold and prints f7_hold_ok_p, f7_hold_ok_n (D legal and constant through p2) at every corner and sample | held: D legal and constant through p2 in all 32 hold runs (4 corners x 8 seeds), a project row; at 0.5 mV resolution the decision comes within 0.3-0.81 ns, so a decision arriving after p2 rise is not exercised | signoff run |
| F8 | Runs too long for CI | comparator by bisection (14 short runs, both thresholds in lockstep), gain 7 periods a sample, settle's reference in one 2 us run, noise one run a corner; each bench's time at tt is in the README | whole CI run 21 min 55 s wall with 8 jobs (129 CPU-minutes), within the 30-minute aim; bench times in the README | signoff sim, signoff run |
| F9 | Noise at the limit with small caps | Cs = Cf = 0.4 pF as four repeated units each; noise prints its sampled and hold parts apart, at every corner at 85 C | missed: noise 260-273 uV at 85 C (sampled 154-157 uV, hold 210-223 uV) against 200 uV; listed in signoff/pending | signoff run |
| F10 | Settling budget without charge sharing | settle prints the step it saw (settle_step_v) and each step's time to 0.5 mV (settle_t05_ns) at every corner | held: step seen 0.87-1.25 V; time to 0.5 mV 8.1-13.2 ns; settle error at 20 ns at most 0.019 mV | signoff run |
| R1 | Common-mode stability judged only in p2, where the load is about nine times heavier than in p1 | loops runs the common-mode and booster probes in the p1 state too, with its real load (next stage disconnected), prints both and judges the lower | held: CM margin in p1 70.5-80.4 deg (hold 84.5-92.1 deg), booster CM margins in p1 66.0-74.5 deg; p1 is the worse state of the main CM loop at every corner and the figure takes it | signoff run |
| R2 | Settling never exercises the D = 0 switches or moves net charge through the DAC switches | settle adds steps at +-0.11 V (D = 0, Cs to VCM, 0.22 V of differential charge) and +-0.14 V (D = +-1) after the full-scale steps; settle_20ns_mv is the worst of all six | held: settle error at 20 ns at most 0.019 mV over all six steps at every corner, the D = 0 steps included | signoff run |
| R3 | The model samples the input ideally; the switches' signal-dependent time constant goes unseen | input switch R_on measured (tt, 1.08 V: 55-244 ohm over 0.30-0.80 V, so tau moves by about 0.08 ns on 0.4 pF; 1.35 kohm at ss, -20 C); the model and its full-scale sine check near fs/2 are not built yet: listed in signoff/pending (model-sampler-tau) | open, not built yet | stage switch sizing runs |
| R4 | The code and timing of d1 d0 and cal_d1 cal_d0 are undefined; no transistor bench forces D | code fixed for both pin pairs: 10 = +1, 00 = 0, 01 = -1 (11 never drives a reference); d1 d0 valid from the decision after p1 fall until p1 rises, read at p2 fall; cal_en forces the latch's input, so a forced code keeps the same timing (README, "Decision code and timing"); func forces D = +1, 0, -1, 0 at +-0.12 and +-0.13 V and prints recon_err_forced_lsb | held: forced decisions reconstruct within 0.011-0.059 LSB at every corner (project row forced_decision); the model and rtl/ must follow the same code (pending: model-code-timing) | signoff run |
