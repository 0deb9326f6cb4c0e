# Design failures

Each failure met while building the stage, with its symptom, cause and fix, by block. Figures
are from the schematic runs of the time (signoff sim, one bench at one corner) unless a note says
otherwise.

## Amplifier (ota: fc_main, boost_n, boost_p, cmfb, bias)

1. Main sinks carried 35 % more than their mirror ratio.
   Cause: the NMOS reference unit was drawn as 2 fingers of 4 um while the sinks use 8 um fingers (narrow-width effect).
   Fix: every mirrored device uses the reference's finger width (NMOS 8u/0.3u, PMOS 8u/0.2u).

2. Fold points sat 18 mV above vxn (boost_n), eating the NMOS cascode's headroom.
   Cause: the booster's continuous CMFB is current-mode; a 20 % error in the booster PMOS reference (its NMOS copy at 0.75 V Vds against 0.34 V in the diode) had to be met by an unbalanced detector.
   Fix: cascoded copy in bias, larger CMFB share of the booster sinks (30 of 50 uA), a matching diode on the detector's other side.

3. Gain at +-0.5 V output fell to 68.6 dB at ss, 1.08 V, 85 C (limit 74).
   Cause: fold points at 0.17 V and PMOS cascode sources at VDD - 0.17 V left 0.11-0.13 V across the cascodes at the swing ends (F1).
   Fix: wide-swing reference resistors lowered (vxn about 0.12 V, VDD - vxp about 0.12 V), PMOS unit density 1.67 -> 1.25 uA/um: 74.1 dB.

4. Lowering the booster cascode gate vcnb by 0.1 V cut the booster gain from 46 to 37 dB.
   Cause: the booster's L = 2u NMOS sinks left saturation (Vds 0.14 V); NMOS gm/gds in this kit collapses below 0.2 V.
   Fix: reverted vcnb to about 0.6 V (booster sinks near 0.3 V).

5. A slow common-mode drift in hold (tau about 9 ns, 25 mV on the outputs).
   Cause: the boost_p common-mode loop had too little gain (detector 10 uA at L = 0.5u, 1:1 mirror); the PMOS cascode sources crept and moved the top-source current through their low ro.
   Fix: detector in weak inversion (L = 0.3u), 1.5:1 mirror into the CMFB share; bias lines decoupled with 1 pF MIM each.

6. boost_n common-mode loop margin 17-23 deg (limit 45).
   Cause: its CMFB mirror (diode and sinks at L = 2u) put a pole near 40 MHz under a 78 MHz crossover.
   Fix: CMFB mirror at L = 0.5u: pole near 300 MHz, margin 59 deg in hold, 51 deg in p1.

7. The sign-off refused every bench: "the schematic of ota has no .subckt fc_main".
   Cause: the sign-off takes circuits/ota.spice as the whole cell; the blocks came only from the stage top.
   Fix: ota.spice includes its five block files; a second include from the stage top only warns (redefinition ignored).

8. ota_ac's operating point missed the hold state by 17-29 mV.
   Cause: gate and junction currents of the summing nodes (about 27 pA) and cmc (about 20 pA) across the 1 Gohm ties of the linearisation (F2).
   Fix: each tie source is set to the hold-state voltage less its own resistor's drop (two operating points); the deck prints the drops.

9. ota_ac at ss_cold held an output common mode of 0.62 V after two periods.
   Cause: the Castello CMFB with cr = cs only halves a start-up error each period, and the deck's start values are the typical ones.
   Fix: cr = 2 cs (error / 3 per period); hold state read at p2 + 22 ns.

10. A second DC solution at full output: the operating point landed at vod = 0.99 V with boost_n's output at the rail.
   Cause: with a cascode in triode the booster sees a fold point far below vxn and rails; open loop, that state holds.
   Fix: none in the cell yet; closed-loop starts converge in every transient run so far; the stage's start-up bench must show it (F4).

11. The stage never settled from power-up (startup bench, every corner read 99 us).
   Symptom: at tt the residue stayed about 90 mV low for 1.2 us, the fold points near 0 V, the NMOS
   cascode gates at 0.31 V and the output common mode at 0.85-0.88 V; the starts from forced
   booster and cmc rails settled, since they begin from an operating point with the bias running.
   Cause: a zero-current state of the booster bias: vbpb (booster PMOS reference) is set through a
   cascode whose gate is vcnb, and vcnb is fed from a PMOS on vbpb; from an all-zero start vcnb
   stays near 0 V and vbpb at VDD, so both boosters run without current and the main cascodes starve.
   Fix: a start-up in bias: a weak pull-up from the main PMOS reference (set by IBIAS alone) against
   a pull-down gated by vcnb drives a node su, and an NMOS on su pulls vbpb down while vcnb is low;
   in operation su sits near 12 mV and the start-up draws under 1 uA. Start-up then 0.245-0.295 us.

12. DC gain 57.6 dB at ff, 1.08 V, 85 C (design-review F11), and ota_ac stopped there.
   Symptom: ota_ac read 59.9 dB at 0 V and 57.6 dB at +-0.5 V output; its operating point lay
   2.2 mV (common mode) off the hold state, so the bench gave no figure. The locked corners
   never pair fast with hot.
   Cause: the boosters' output stages ran out of room. At that crossing the NMOS cascode gates
   (boost_n's output) sit at 0.38-0.41 V, while boost_n's fold nodes sat at 0.29 V: its NMOS
   cascode had 0.09 V. boost_p's PMOS cascode had 0.13 V for the same reason at the top. The
   booster cascode gates came from strong-inversion diodes whose level left the booster sinks
   near 0.26-0.30 V and its sources 0.34-0.37 V below VDD.
   Fix: the vcnb and vcpb diodes twice as wide (booster sinks near 0.19 V, top sources near VDD -
   0.25 V at every corner), and boost_n's output branch at half its current (15 uA) with PMOS
   cascodes of L 0.6u and NMOS cascodes of L 0.8u for output resistance: 74.6 dB there
   (schematic, signoff sim ota_ac at ff_cold --at temp=85 --at vdd=1.08).

13. boost_n's loop margin fell to 22 deg at ss, 1.08 V, -20 C (noise attempt 2, below).
   Symptom: loops at ss_cold: pm_boost_n 22 deg, pm_main 58 deg, f_p2 263-291 MHz.
   Cause: boost_n's output branch at 15 uA with NMOS cascodes of 10u/1u and a pair twice as wide:
   its own fold node's pole (gm of the cascode over the pair's drains, the sink and the cascode's
   gate) fell to about 260 MHz, under the booster loop's crossover (330 MHz); a PMOS cascode of
   L 0.6u at 15 uA puts a similar pole on its source.
   Fix: pair back at 30u, NMOS cascodes 10u/0.8u: 51 deg at ss_cold (schematic). A 10u/0.5u
   cascode gave 56 deg but cost 1.1 dB of gain at ff, 85 C (73.8 dB); a smaller main NMOS
   cascode (100u, less load on the booster) sped the booster up and cut its margin to 42 deg.

14. The loops bench never reached its first operating point once the amplifier was resized.
   Symptom: "Transient op failed" with nan on every node at tt; ota_ac's deck with the same
   circuit converged.
   Cause: loops held the CMFB's refresh capacitors (nodes reached only through open switches) by
   .ic; with those nodes clamped, gmin and source stepping diverged.
   Fix: no .ic on the refresh capacitors; five periods before the states let the switched-
   capacitor CMFB settle from empty capacitors (its error falls threefold a period). ota_ac the
   same: one transient of seven periods (five at 0 V, then +0.5 V and -0.5 V) read at three
   instants, and only stage-level nets probed, so the deck runs on the extracted ota as well.

15. The extracted ota held the output common mode 50 mV low.
   Symptom: ota_ac at tt on the extracted core: hold common mode 0.503 V against 0.554 V on the
   schematic; the gain at +-0.5 V fell 4 dB with the low side compressed.
   Cause: the CMFB's control net cmc ran beside the p1b track (6.7 fF, and 1.9 fF to p1): the
   clock edges put charge on cmc, and the 50 fF sense capacitors turn charge into output common
   mode (1 fC is 20 mV).
   Fix: layout/ota.py orders each channel's tracks supplies first, then cmc and cmg, the switch
   clocks last: 2.7 fF to p1b, 1.9 fF to p1, common mode 0.537 V at tt (extracted).

16. The loops bench found no p1-state operating point at two crossings.
   Symptom: at ss, 1.08 V, 85 C (typical passives) and at ff with wcs passives, 1.32 V, -20 C,
   the p1 state's operating point failed (gmin and source stepping, then the transient op), every
   later analysis of the run was nan, and the run took 30 minutes to give no value (crossings).
   Cause: the first guess (.nodeset) held the outputs, the summing nodes and cmc at the state's
   voltages but left the boosters' outputs, high-gain nodes on the cascode gates, to Newton's
   method; in p1, with the outputs shorted, it did not reach them.
   Fix: the four booster outputs join the first guess at their transient values. Both points then
   converge at once (p1 state within 1.1 mV and 0.2 mV of its transient common mode); a smaller
   gmin (1e-14) mended the first point but not the second, and 10 Gohm shunts moved the first
   point's common mode by 16 mV.

F14 attempts 2 and 3 (design review F14, booster placement, boost_n; attempt 1 is note 13).
Starting point, measured on the schematic in this tree (signoff sim loops --schematic; the
1.17 in signoff/pending and the review table is the extracted figure from the CI run):
doublet_n 1.278 at ss_cold (f_ub_n 233 MHz, f_cl 182 MHz, f_p2 453 MHz), 1.526 at tt, 1.494 at
ff_cold and 1.457 at ss_hot. So on the schematic the 1.5 target is missed at three corners,
not only at ss_cold. At ss_cold f_p2 is not a real pole. It is where the main loop's phase
grazes -135 deg on a plateau (-134.9 deg at 447 MHz, -138.5 deg at 632 MHz) that boost_n's
doublet causes. At the other corners f_p2 is 1.2-2.8 GHz.

17. F14 attempt 2: more boost_n current, devices scaled. doublet_n 1.36 at ss_cold; not kept.
   Change: tail 40 -> 50 uA (xmt 50u/0.3u ng=5), pair 30u -> 40u/0.3u ng=4 (25 uA a side at the
   same density), fixed sinks 16u -> 24u/2u ng=3 (30 uA; CMFB share still 15 uA), branches
   15 -> 20 uA (xm9/xm10 20u/0.3u ng=4, xm7/xm8 40u/0.6u ng=4), NMOS cascode kept at 10u/0.8u so
   that its gm rises against the same gate. boost_n 110 -> 130 uA at trim 4.
   Symptom: loops at ss_cold: f_ub_n 272 MHz, but f_cl rose to 197 MHz and f_p2 fell to 370 MHz:
   doublet_n 1.36 (1.38 / 1.36), pm_boost_n 45.1 deg (limit 45), and doublet_p fell from 1.57
   to 1.30 (f_p2 / f_ub_p). Met the 1.5 target at tt 1.73, ff_cold 1.69 and ss_hot 1.61.
   dc_gain 74.30 dB at ff, 1.08 V, 85 C (74.40 before).
   Cause: the booster loop's phase curve did not move at all, and its gain rose 1.7 dB at every
   frequency. The excess phase at crossover comes from the fold node fa (pair to fa: -24 deg at
   224 MHz; fa to output -6 deg; the main cascode's source -6 to -8 deg). The fold pole is about
   510 MHz: xm5's gm (253 uS) over about 80 fF at fa (xm5 gate and source 40 fF, pair drains
   19 fF, sink 16 fF, CMFB sink 6 fF). Scaling the pair and the sinks with the branch current
   scaled fa's capacitance as well. The wider sink also dropped fa from 0.140 to 0.128 V, under
   the sink's Vdsat of 0.133 V at ss_cold, so its Cgd went from 5 to 14 fF. The pole stayed where
   it was while f_ub_n rose, so the margin fell. f_p2 at ss_cold sinks with that margin, and
   f_cl rises with f_ub_n: the faster booster lets more of the pair's current through the
   cascode near f_cl (182 -> 197 MHz), so the ratio gains half what f_ub_n gains.

18. F14 attempt 3: attempt 2 with the fold pole moved (NMOS cascode 10u/0.6u). doublet_n 1.41
   at ss_cold; not kept.
   Change: as 17, and xm5/xm6 10u/0.8u -> 10u/0.6u (gate area 0.75 x; gm 1.08 x at 16 uA,
   ss_cold).
   Symptom: loops at ss_cold: f_ub_n 277 MHz, f_cl 196 MHz, f_p2 391 MHz: doublet_n 1.41
   (1.41 / 1.41), pm_boost_n 48.7 deg, doublet_p 1.37. Met the 1.5 target at tt 1.78,
   ff_cold 1.74 and ss_hot 1.66. dc_gain 74.07 dB at ff, 1.08 V, 85 C.
   Cause: the cascode's gate is only half of fa's capacitance, and its gm*ro is what holds the
   gain at ff, 1.08 V, 85 C. There the fold node sits at 0.195 V with the sinks at their Vdsat
   (0.184 V), the cascode has 0.196 V against its Vdsat of 0.161 V, and its output (the main
   cascode gate) is at 0.39 V. boost_n's DC gain is gm1 x gm5*ro5 x R(fa), with R(fa) about
   27 kohm: 80 % of fa's conductance is the edge-of-triode sinks and the L 0.5u CMFB sink. The
   PMOS side (19 Mohm) does not count. Variants measured on the way (the sign-off's own decks in
   ngspice, hold state; a break with L and C at boost_n's inputs read 233 MHz / 53 deg for the
   starting point against Tian's 233 MHz / 51 deg):
   cascode 10u/0.5u: 278 MHz, 53 deg, but 73.79 dB at ff, 85 C.
   5u/0.8u: Vgs up 49 mV, fa at 0.079 V, sinks in triode, f_ub_n 203 MHz.
   Branches back at 15 uA with 10u/0.5u: fa at 0.20 V at ff, 85 C, cascode 0.164 V across,
   73.29 dB.
   Fix: none kept. To reach 1.5 at ss_cold, f_ub_n must be near 320 MHz, because f_cl follows it
   (about +0.37 MHz per MHz). The booster margin must also stay at or above about 50 deg, so
   that f_p2 stays at or above 480 MHz. That needs a fold pole near twice today's, and at
   1.08 V, 85 C the fold node has no room to pay for it in gain. Not tried: a fold node without
   an L 2u sink at its Vdsat (another booster input stage), a lighter main-cascode gate
   together with the fold pole (the 100u main cascode alone gave 42 deg, note 13), or review
   F14's target at ss_cold.

Figures (schematic, signoff sim; dc_gain is ota_ac at the corner; the last line is the
dc_gain_ff_hot_low crossing, ff_cold at 1.08 V, 85 C):

| corner | build | doublet_n | f_ub_n MHz | f_cl MHz | f_p2 MHz | pm_boost_n | pm_main | doublet_p | pm_boost_cm | dc_gain dB |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | start | 1.278 | 233.0 | 182.2 | 452.6 | 51.2 | 76.9 | 1.566 | 71.3 | 85.56 |
| ss_cold | att. 2 | 1.364 | 271.6 | 196.6 | 370.4 | 45.1 | 75.7 | 1.300 | 71.2 | 84.72 |
| ss_cold | att. 3 | 1.411 | 276.6 | 196.1 | 391.0 | 48.7 | 76.9 | 1.371 | 71.2 | 84.13 |
| tt | start | 1.526 | 224.2 | 146.9 | 2132 | 56.9 | 85.6 | 1.820 | 67.3 | 83.04 |
| tt | att. 2 | 1.727 | 267.6 | 155.0 | 2104 | 50.8 | 86.3 | 1.725 | 68.1 | 82.27 |
| tt | att. 3 | 1.777 | 275.1 | 154.8 | 2093 | 54.6 | 87.0 | 1.727 | 68.1 | 81.86 |
| ff_cold | start | 1.494 | 263.8 | 176.5 | 2760 | 55.4 | 82.6 | 1.809 | 66.6 | 86.69 |
| ff_cold | att. 2 | 1.693 | 315.8 | 186.5 | 2718 | 49.1 | 83.1 | 1.712 | 66.6 | 86.25 |
| ff_cold | att. 3 | 1.741 | 324.3 | 186.3 | 2711 | 53.0 | 83.8 | 1.715 | 66.5 | 85.84 |
| ss_hot | start | 1.457 | 186.0 | 127.7 | 1259 | 57.5 | 89.0 | 1.686 | 66.7 | 76.83 |
| ss_hot | att. 2 | 1.611 | 220.2 | 136.6 | 1243 | 51.7 | 89.5 | 1.576 | 68.2 | 75.72 |
| ss_hot | att. 3 | 1.662 | 226.9 | 136.5 | 1224 | 55.5 | 90.3 | 1.578 | 69.1 | 75.48 |
| ff, 1.08 V, 85 C | start / 2 / 3 | | | | | | | | | 74.40 / 74.30 / 74.07 |

pm_cm and pm_boost_p did not change (pm_cm 76.8-84.5 deg, pm_boost_p 59.8-66.9 deg in all
three builds). Settle, func (power) and noise were not run, because neither attempt met F14.
Power from the current budget: +20 uA at 1.2 V, about +0.024 mW on 2.10 mW. The branch at
20 uA puts back the xm9/xm10 noise current that F11 halved, and the noise row is already
missed.

19. The first cuts of the scaled amplifier (noise attempt 4, below) lost their bias.
   Symptom: with each device's width scaled 1.6 x by widening its fingers (8u to 12.8u), the
   output common mode moved, the fold points fell to about 0.05 V and the noise deck found no
   operating point.
   Cause: a wider finger is not the same device: a 12.8u NMOS finger carries 22 % more current
   per um than the bias generator's 8u unit, so every mirror left its ratio (note 1, the other way).
   Fix: scale by the number of fingers only; every mirror repeats the bias generator's unit
   fingers (NMOS 8u/0.3u, PMOS 8u/0.2u), and the block files say so.

20. Full-scale doublets (design review F18) read from hold states with the wrong decision.
   Symptom: F18 gives doublet_n 0.98 and f_cl 255 MHz on the schematic at ss, 1.08 V, -20 C with
   the input at +0.5 V (D = +1), and 0.91 on the extracted core. Scratch decks of this work (a
   constant input, nothing on the decision latch) read as low. The loops bench with the decision
   held read 1.315 and f_cl 184 MHz for the same state and design (schematic), and 1.19 at both
   full-scale states on the extracted core (1.17 at residue 0, the worst).
   Cause: a latch that has decided is bistable at DC. Left to gmin stepping, the hold state's
   operating point in loops found D = 0 at both full-scale inputs, so the "full-scale" state was
   a residue of about 1 V, far out of the amplifier's range. The review's own deck was not
   available here, so this explains the scratch decks' figures for certain and F18's only as
   the likely cause.
   Fix: loops linearises three hold states from one transient (residue 0 and +-0.5 V, D = 0,
   +1, -1), ties the two decision-latch storage nodes to their transient voltages through
   1 kohm in each, checks that the reference switches chose as in the transient, prints each
   state's figures and judges every row at the worst.

21. Slow settling that no booster change mended: the next stage's summing-node reset switch.
   Symptom: with Cs = Cf = 0.8 pF (noise attempt 4) the residue at ss_cold was 0.455 mV off at
   20 ns (limit 0.5; 0.030 mV in the CI run of b6a1ed9) and 16.4 mV at 10 ns, within 0.5 mV
   only after 19.8 ns (extracted ota); 0.170 mV at ss_hot. From 12 ns on the error fell with a
   time constant of about 2.8 ns. The main loop gain fell at 20 dB a decade only up to about
   30 MHz and more slowly above (phase back to -85 deg at 50 MHz), so its crossover hardly moved
   with the load (221 MHz with Cs = Cf = 0.8 pF, 226 MHz with 1.0 pF) and followed boost_n's
   unity-gain frequency. Schematic at ss_cold, 20 ns error (doublet_n): attempt 4 0.467 mV
   (1.135); boost_n's tail and fixed sinks 1.25 x 0.470 mV (1.202); the main tail 62 and sinks 33
   fingers 0.553 mV (1.212); both 0.555 mV (1.286); 0.3 pF more on each output 0.502 mV (1.280).
   Cause: the next stage samples the residue onto its Cs + Cf (1.6 pF a side) with its summing
   node held at vcmi by a 4u NMOS switch, about 1 kohm at ss, -20 C. In series with the load it
   turns the load into a resistor above 1/(2 pi R C), about 90 MHz (145 MHz with the 0.5 pF
   design's 1.1 pF): the amplifier's gain flattens there, its crossover rises with it, and the
   charge into the next stage settles with R C = 1.8 ns. The switch had stayed at 4u while every
   other switch was scaled with the capacitors.
   Fix: the summing-node reset switches of mdac and stage_load at 12u (6 fingers), about
   330 ohm at ss, -20 C. Schematic at ss_cold: 0.014 mV at 20 ns, within 0.5 mV after 11.4 ns;
   crossover 162 MHz, doublet_n 1.54 (f_ub_n 249 MHz), doublet_p 1.83. The same switch also
   held the sampler back: its SINAD at ss_cold went from 69.7 dB (4u) to 96.9 dB (12u). 16u
   settled a little faster (0.013 mV, 10.9 ns, doublet_n 1.60) but adds its capacitance to the
   summing node, and the sampled noise with it (C_tot 1.64, 1.81 and 1.94 pF and noise 188.0,
   190.3 and 194.8 uV at 4u, 12u and 16u; ff, 85 C, schematic). Only the next stage's switch
   (16u) with this stage's at 4u settled to 0.063 mV but kept the sampler at 69.7 dB, and the
   next stage would not be this stage.
   F14's attempts (notes 13, 17, 18) measured their crossover with the 4u switch in the load.

## Noise (the noise row, six attempts)

The row is input-referred noise of at most 200 uV rms at 85 C (noise bench: the charge p1e
freezes on the summing nodes referred to the input, plus the hold-phase output noise over G = 2).
Figures are signoff sim noise at tt (85 C) on the schematic unless a line says otherwise; the
other corners read about 5 % higher in the first landing's run.

- Attempt 1 (the first design, Cs = Cf = 0.4 pF): 260-273 uV over the four corners with the first
  probe; 242 uV at tt with the charge probe (sampled 122 uV, 2kT/(Cs + Cf) 111 uV; hold 208 uV).
  The hold part's breakdown (ngspice's per-device noise, hold state): boost_n 55 % of the power
  (its PMOS sources 23 %, its pair 15 %, its sinks 16 %), the main amplifier 39 % (top sources
  15 %, sinks 10 %, pair 9 %, CMFB sinks 4 %), boost_p 4 %, switches 2 %. boost_n's noise
  reaches the output through the fold points' capacitance between f_cl and the booster's
  bandwidth, so its share follows its noise factor and C_x/C_L rather than its current.
- Attempt 2: Cs = Cf = 0.6 pF (and the next stage's), boost_n's pair at twice the current and
  its output branch at half: 201 uV (sampled 98, hold 176; boost_n now 23 % of the hold power,
  the main amplifier 65 %). Rejected: boost_n's loop margin 22 deg and the main margin 58 deg at
  ss, -20 C (failure 13), settling 17.2 ns to 0.5 mV at ss, 85 C.
- Attempt 3: Cs = Cf = 0.75 pF, the main amplifier's widths and currents 1.5 times (I_tail 0.84
  mA), both boosters' pairs 1.5 times: 182 uV (sampled 88, hold 159), the best figure. Rejected:
  main margin 44 deg and boost_n 27 deg at ss, -20 C; with boost_n's branch back at 30 uA to
  mend its margin the noise rose to 201 uV and the gain at ff, 1.08 V, 85 C fell to 69.7 dB.
- Kept until attempt 4: Cs = Cf = 0.5 pF, boost_n's output branch at 15 uA (attempt 2's cheaper half): 214 uV
  at tt on the schematic with the CMOS switches; in the CI run on the extracted ota with the
  bootstrapped switches 218 uV at tt, 225 uV at ss and 234 uV at ff (85 C), listed as pending then.
- Analysis after attempt 3 (kept for the record): with 0.14 V across each device of the output stack the sinks and top sources run at
  gm/Id of 12-15, so the main amplifier's noise factor is about 4 whatever its current; the hold
  noise then scales as 1/sqrt(beta C_L), and 200 uV with margin at every corner needs about
  0.7 pF for Cs and Cf (and the next stage's) with the amplifier's gm 1.5 times (about 3 mW),
  plus boosters whose own poles stay above 1 GHz at ss, -20 C, where the closed loop is twice as
  fast as at 85 C. The booster placement is the open part: every booster fast enough for the
  cold corner's f_cl in attempts 2 and 3 lost its margin to its own fold and cascode poles.
- A budget from the netlists (design review F19), calibrated on two noise runs at tt, 85 C,
  showed the route that attempts 1-3 had not taken: Cs and Cf up together with the main
  amplifier and both boosters scaled as a whole, every device and current, the boosters'
  output branches too, so that each loop's poles stay where they were.
- Attempt 4, kept: Cs = Cf = 0.8 pF (eight 0.1 pF units each; the next stage the same), the main
  amplifier 1.6 x by fingers (tail 70, pair 44 a side, sinks 35 + 13, top sources 56), its
  cascodes 2 x (NMOS 28, PMOS 70 fingers), both boosters 2 x at every device, the CMFB's
  capacitors and the feedback, reference and hold switches 1.6 x. Schematic: 176.8 uV at tt,
  188.0 at ff and 184.7 at ss (85 C); 187.5 at ss and 145.6 at tt (-20 C); 3.385 mW at tt.
  Extracted ota: 170.2 (tt), 177.2 (ss) and 179.8 uV (ff) at 85 C; 176.6 (ss), 140.1 (tt) and
  142.9 uV (ff) at -20 C. Its settling then needed note 21 (amplifier); the figures of the
  kept design are the CI run's, in the README.
- Attempt 5: Cs = Cf = 1.0 pF with the NMOS cascodes at 22 fingers: 172.3 uV at tt, 85 C, but
  boost_n's margin 44.4 deg at ss_cold (limit 45). Rejected.
- Attempt 6: Cs = Cf = 1.0 pF with the NMOS cascodes at 28 fingers (doublet_n 1.118 at ss_cold),
  and with 36 fingers and boost_n 3 x (1.203, boost_n's margin 47.1 deg): more area and current
  than attempt 4 for no better margin. Rejected. Attempts 4-6 were judged with the 4u
  summing-node reset switch of note 21 in the next stage, which held every doublet low.

## Comparators and sub-ADC (comp, subadc, comp bench)

- Kickback moved the sub-ADC thresholds inward by 17 mV (tt, no mismatch).
  Symptom: upper threshold at 108.3 mV, lower at -108.3 mV with 0.25 pF tap capacitors on a 40 kohm ladder.
  Cause: at each strobe every pair device draws ~7 fC of gate charge, so the ladder taps dip ~50 mV in common mode while the 50 ohm input barely moves; refp's device (higher gate) has more gm than refn's, so the dip acts as a differential error, and the other comparator's strong decision kicks the shared taps too.
  Fix: 1 pF MIM on each tap and a 20 kohm ladder (tap time constant 4.7 ns, recovered before the next strobe): -3.7 to -5.1 mV over the four corners.

- Both comparator outputs rose during a near-threshold decision.
  Symptom: d1 and the complementary output both went above 1 V for ~0.2 ns at tt; the decision delay read from the first edge was wrong.
  Cause: the latch nodes fall together to about vdd - |Vtp| (0.55 V) before regenerating, and the 1u/2u output inverters switched at 0.55 V.
  Fix: output inverters skewed low (NMOS 2u, PMOS 0.4u/0.2u, threshold 0.48-0.51 V over corners) and PMOS latch 4u; the losing output now moves under 0.03 V (margin ~30 mV at ss -20 C).

- First-cut offset above its target.
  Symptom: threshold sigma 8.2 mV over 8 mismatch seeds at tt (target 8 mV).
  Cause: pairs 6u/0.3u (2.9 mV each) and latch NMOS 1.5u/0.2u (7.1 mV each) too small.
  Fix: pairs 8u/0.4u, latch NMOS 2u/0.3u: 6.5 mV (upper) and 5.2 mV (lower) over 8 seeds at tt.

- Comparator bench too slow for the sign-off budget.
  Symptom: one bisection step took 3.5 s and the hold run 2 minutes.
  Cause: a 10 ps transient step also caps ngspice's internal step.
  Fix: 50 ps step for the search (thresholds identical to the 10 ps ones at tt, to 0.01 mV), 100 ps for the hold run: 1.4 s a step, 16 s the hold run, 37 s CPU a sample.

- ngspice run from a script found no device models.
  Symptom: "Error opening osdi lib ..." for a kit folder that does not exist here, and no models found.
  Cause: the shell's PDK variable does not name ihp-sg13g2; the kit's start-up file builds its paths from it.
  Fix: the comp bench writes its own start-up file with the ihp-sg13g2 paths spelled out and sets PDK itself.

- The comp bench voided a good run at ss_cold (mismatch sample 3).
  Symptom: "ngspice failed: Warning: singular matrix: check node xsb.l6", though every measure was printed.
  Cause: the log check counted a singular-matrix warning that dynamic gmin stepping then resolved.
  Fix: the check fails on source stepping failing, a failed transient op, errors and missing measures, not on resolved warnings; a test holds both cases.

- The comp bench's hold run stopped at the crossing ff, 1.08 V, 85 C (crossings, no mismatch).
  Symptom: "Timestep too small; time = 23.4 ns ... trouble with node vrefp", just after the strobe,
  so the run gave no figure; the 14 search runs at that point had passed (thresholds -+122.8 mV).
  Cause: the hold run holds each copy's input at its found threshold, so the latch resolves from
  near balance at the strobe, and at a 100 ps step the integrator ran out of step there.
  Fix: the hold run uses the search runs' 50 ps step. That point's hold run then completes, as it
  did with reltol 1e-4 or with 1 Tohm shunts on every node (tried side by side on the same deck).

## Stage top, logic and func bench

### Whole-stage operating point fails at t = 0
- Symptom: the func transient stopped before its first step: "Transient op failed, timestep
  too small", gmin and source stepping failed (node named: vrefp).
- Cause: at t = 0 every switch is open (p1, p1e, p2 all low), so the summing nodes and the
  bottom plates of Cs and Cf, in this stage and in the next-stage load, reach nothing but
  capacitors: the DC matrix is singular.
- Fix: the common bench sets rshunt = 1 Tohm; each node then has a DC path drawing under 1 pA
  (about 10 nV of drift on a summing node in one hold phase).

### Input switches: mid-supply R_on hump at the slow corner
- Symptom: a CMOS input switch of 10u/20u had 6.1 kohm at 0.55 V (ss, 1.08 V, -20 C), 20x
  its value at 0.30 V: tau 2.4 ns on 0.4 pF, and strongly signal-dependent.
- Cause: at 1.08 V both devices have under 0.55 V of gate drive at mid-supply, near the
  slow corner's threshold, so neither conducts well there.
- Fix: 30u/60u (5 um fingers): 244 ohm worst at 1.08 V, 27 C and 1.35 kohm at ss, -20 C
  (tau 0.54 ns, 40 tau inside p1); the hump stays and is listed in the datasheet.

### Reconstruction error follows D
- Symptom: func at tt read 0.29 LSB, +0.27 LSB at every D = +1 and -0.27 LSB at every D = -1,
  near zero at D = 0, with two different amplifiers.
- Cause: the two sub-ADC ladders (this stage's and the next stage's) draw 50 uA from each
  reference through the bench's 5 ohm: the pins sit 0.5 mV inside 0.80/0.30 V, and the
  reconstruction used the nominal 0.5 V.
- Fix: post/func.py takes VREF from the pins at the residue instant (the reference Cs holds
  and the back end converts against), and fails if it is more than 10 mV off 0.5 V.

## Benches (settle, gain, startup, noise, ota_ac)

- The noise deck's .noise runs gave no result.
  Symptom: "no data saved for Noise analysis; analysis not run", noise_uv not printed.
  Cause: a deck-wide .save listed only the transient's nodes, which also bars the noise
  analysis from saving its own vectors.
  Fix: save commands before each transient, `save all` before the operating point, .ac and .noise.

- The noise deck's operating point missed the transient's state by 5.5 mV (p1) and 15 mV (hold) at 85 C.
  Symptom: the deck's own 2 mV check stopped it.
  Cause: the tie sources were set from the transient's voltages without the drop that leakage
  into cmc and the summing nodes makes across the 1 Gohm ties, and the p1 state was read 20 ns
  into the second period, before the switched-capacitor CMFB had reached its steady common mode.
  Fix: states read in the tenth period; each tie source less its own resistor's drop (two operating
  points), as in ota_ac.

- The noise deck read Cs + Cf from a sample unit of its own (a copy of the mdac's unit size).
  Symptom: with the MDAC's units at a quarter of their area (the planted circuit fault below) the
  deck still divided by eight 9.06u units: k = C_tot/(Cs + Cf) came out half the true one, and
  the sampled figure was not the network's.
  Cause: a hand copy of the cell's unit in the bench.
  Fix: Cs + Cf read from the stage's own network in the p1 state: a second ac run, driven from
  the input, gives the summing node's short-circuit current v(sp)/Z_sp (Z_sp from the C_tot run)
  against j omega (v(bsp) + v(bfp))/2. At tt, 85 C it reads 0.997 pF and the noise figure is the
  same as before, 218.3 uV (signoff sim noise); 0.501 pF with units of half the area. The
  model's switch time constants take Cs from it too (tau = R_on x Cs), not a typed 0.5 pF.

- The noise deck's p1 operating point failed at ss_cold with the planted small-capacitor fault.
  Symptom: in one of two pipeline runs at ss_cold, the third operating point of the sampled
  state (after the second cmc tie update) failed gmin and source stepping ("timestep too small,
  trouble with node vrefp"); the run had no figure after 15 minutes.
  Cause: the first guess held only the outputs, the summing nodes and cmc; the four booster
  outputs, high-gain nodes on the cascode gates, were left for Newton to find, and a 0.9 mV move
  of the tie source was enough to lose them.
  Fix: the booster outputs join the first guess at their transient values in both states. The
  failing operating point then converges at once (signoff sim's deck rerun by hand to that point:
  3.3 min in place of 15 without a result).

- Some mismatch samples of the gain bench at ff_cold found no first operating point.
  Symptom: 3 of 32 runs stopped with "Transient op failed, timestep too small" (gmin and source
  stepping failed), so the gain row had no value there.
  Cause: at t = 0 every switch is open; the common bench's 1 Tohm shunts left the floating
  nodes so weakly tied that Newton's method did not converge for some mismatch draws.
  Fix: shunts of 100 Gohm (3.5 pA from a summing node, 0.1 uV of drift in a hold phase); the
  failing sample's operating point then converges at once.

- The startup bench ran out of time in the CI run of the extracted ota.
  Symptom: "ngspice had not finished after 30 minutes" at all four corners, so the startup row
  had no value and the sign-off ended FAIL (CI run of 2026-12-23, with the crossings running
  beside it on the same machine).
  Cause: five 1.2 us starts at reltol 1e-4 and a 0.2 ns step on the extracted ota (its wiring
  capacitances add nodes) with the bootstrapped switches' fast edges: about 1600 s at tt with the
  machine loaded, longer at ss_cold.
  Fix: reltol 1e-3 and a 0.5 ns step. At tt (signoff sim startup, both settings side by side) the
  start times are the same (0.045-0.245 us) and so is the residue error at every sample
  (-0.010 mV against the 2 mV band); the run took 814 s where the old settings took 1290 s for four of the five starts.

- ota_ac with three warm-up periods in place of five read a lower gain.
  Symptom: at ss, 1.08 V, 85 C the lowest hold-state gain fell from 76.70 to 75.99 dB, at tt,
  1.08 V, 85 C from 76.31 to 76.02 dB (signoff sim ota_ac at tt and ss_cold, both variants).
  Cause: the switched-capacitor CMFB starts from empty refresh caps and its error falls about
  threefold a period; after three periods cmc was still 1.4 mV (ss, 85 C) from its steady value,
  and the +0.5 V state's output common mode with it.
  Fix: none taken; the five warm-up periods stay, and the transient's step limit went from 50 ps
  to 0.2 ns instead (every gain within 0.01 dB at tt and ss_cold, both variants; 26 % less CPU).

- The flow bench stopped at its floorplan in the first CI run with make test's side-by-side parts.
  Symptom: "No rule to make target .../2_1_floorplan.sdc" after 0.2 min; flow_setup, flow_hold
  and flow_route had no value and the sign-off ended FAIL (CI run of 60845d1).
  Cause: make test runs pytest and the two sign-offs under make -j 3 -k -O; its MAKEFLAGS (the
  jobserver, -k) reached the flow's own make through signoff and flow.py, which then ran ORFS's
  steps side by side, and some of them make a later step's input as a side effect.
  Fix: make test starts pytest and the sign-offs without its make flags, and flow.py drops a
  calling make's flags before it starts ORFS.

- The planted faults took 17 minutes after the rows.
  Symptom: in the CI run of 60845d1 the rows took 24 min and the faults 17 min (41.2 min in all);
  mdac_units_quarter_area ran its eight pipeline runs two at a time, one corner after another.
  Cause: signoff gives each planted fault an equal share of the run's cores (8 of them among
  three faults: two each), and a fault aimed at spec:sndr reruns the row's eight runs.
  Fix: the fault is aimed at the sndr row at tt (both seeds) through a command that signoff runs
  clean first (the row met, exit 0) and then on the patched copy, where it must print "row sndr,
  missed" and exit non-zero (57.39 and 57.37 dB, signoff sim on a patched copy). It still moves
  a model figure, in four pipeline runs where it took eight. A single run does not serve: sim
  refuses --samples 1 (the CI run of acdc428 ended FAIL on it: "the command fails without the
  fault"), and with --samples 0 it judges no row of two samples and exits 0 with or without the
  fault (59.19 dB clean, 57.33 dB patched, nominal devices).

- Cheaper settings tried and not kept (signoff sim at tt and ss_cold against the same runs of
  69a3dd3): startup with a 1 ns or 2 ns step put the ss_cold cutoff start's 195 ns sample at
  +1.59 mV (+2.54 mV at 0.5 ns, +3.05 mV at reltol 1e-4 and 0.2 ns), inside the band a period
  early, and reltol 2e-3 sent the ss_cold power-up another way (-74.6 mV at 245 ns against
  +13.4); gain without its warm-up period read the first input's residue 57 uV off (0.005 % on
  seed 1), with a 5 ns step 29 uV; settle's 250 ns reference with a 1, 2 or 5 ns step moved the
  final values by 11, 27 and 30 uV, the main run with a 0.5 ns step moved settle_10ns_mv by
  0.06 mV; loops and noise with fewer warm-up periods read states whose CMFB had not settled
  (noise at ss, -20 C: 2 mV off after seven periods, the hold noise 1 % high); the stage
  transient of the model's parameters with a 0.5 ns step moved tau by 6 % and slew by 3 %.

- The second pass on CI's cost found the device models, not the solver or the step, doing the work.
  Symptom: the CI run of c049f74 took 34.1 min and 222.7 CPU-minutes, over both aims.
  Cause: in a whole-stage transient (the pipeline's stage run at tt, seed 1, with ngspice's
  statistics) 85-90 % of the time is the loading of the device models: the extracted ota brings
  493 MOS devices (Magic writes each finger as one) where its schematic has 71, so about 700 of
  the stage's PSP instances are evaluated at every iteration, and each 50 ns period takes 270-420
  time points (the clock edges and the switches' fast edges set the step).
  Fix: ngspice's KLU solver wherever no .noise runs (the factoring time halves; the same figures
  at tt and ss_cold in every bench, ota_ac within 0.011 dB, loops within 1e-5), operating points
  of the linearised states from gmin stepped by 1.5 at once (ota_ac, loops, noise: the same
  figures), startup's low and reverse starts in 0.35 us windows (settled at 0.045 and 0.095 us at
  every corner), and the bias-trim fault aimed at loops at ss_cold. The CI run of 6808d32 took
  27.8 min and 172.4 CPU-minutes with the same figures (README, "Bench cost").
  Tried and not kept (the pipeline's stage deck and the noise deck, tt, seed 1, side by side):
  chgtol 1e-13 (30 % less CPU; residues up to 102 uV off) and trtol 14 (21 % less; 99 uV off);
  abstol 1e-10, vntol 1e-5 and bypass (within the machine's spread); the noise runs at 10 points
  a decade (7 s less a run; noise_uv 192.44 against 192.65 uV, over the 0.05 uV tolerance); the
  noise deck's ties set with one correction in place of two (no less CPU); the clocks started
  with a p2 so that the CMFB's refresh caps are charged before the first p1 (the output common
  mode within 0.4 mV of its steady value after six periods in place of eight: two periods of
  ten, for a change to the common bench); KLU for the noise deck's transient with `option
  sparse` before its noise runs (ngspice keeps the solver it read the deck with, and refuses
  .noise under KLU).

- ota_ac gave no value at ff_cold with the scaled amplifier (CI run of d918389).
  Symptom: the -0.5 V hold state's operating point failed (gmin stepping reported a singular
  matrix at boost_n's pa node, then source stepping and the transient operating point failed);
  the +0.5 V state and every other corner were found.
  Cause: the first guess held the outputs, summing nodes and cmc, but left the four booster
  outputs to Newton's method, and the decision latch, which is bistable at DC, to gmin stepping
  (the loops bench's two fixes, amplifier 16 and 20, were never carried over to ota_ac).
  Fix: the booster outputs join ota_ac's first guess at their transient values, and each state
  ties the latch's two storage nodes to their transient voltages through 1 kohm. Every gain
  that converged before reads the same to 0.001 dB (tt, ss_cold, ff_cold and their 1.08 V, 85 C
  crossings); ff_cold at -0.5 V now reads 86.71 dB.

## Input sampler (bootstrap, sampler bench)

- The boosted switch drew current from the supply through its off phase.
  Symptom: a cut with the top-plate switch Mon's gate x joined to the top plate by a PMOS Mxg
  (gated by g) and no other pull-up, and the pull-downs gated by clkb: four switches on the
  kit's buf_16/inv_16 drew 574 uA at ss, 1.08 V, -20 C (about 105 uA at ss, 85 C and at ff,
  -20 C) instead of about 12 uA, and Cb fell to 0.48 V after each p1.
  Cause: p1b (one inverter) rises before p1d (two stages) falls, so the gate pull-down began
  while Mxd still held x at the bottom plate and Mon was on. Once the plates had fallen, x
  floated and was coupled below ground (-0.39 V), Mon stayed on, g stuck at 0.22 V so Mxg never
  turned on, and vdd, the top-plate charger Mct, Mon and the pull-down formed a path to ground
  that drained Cb as well. A common foot for the pull-downs gated by the cell's own complement
  of clk (so they engage only after clk has fallen) cut the current to 344 uA, not to zero.
  Fix: a clk-gated PMOS pull-up Mxu holds x at VDD through the off phase, its n-well on the top
  plate since x reaches it through Mxg at turn-off; with the foot and Mxg kept, four switches
  and their drivers draw about 12 uA and Cb stays above 0.85 V.

- The boost fell short once wire loads were added.
  Symptom: with 13 fF of estimated routing and well capacitance on g, ct and cb, R_on at 0.80 V
  went from 104 to 121 ohm at ss, 1.08 V, -20 C (Vgs 0.815 V), with a 0.3 pF boost capacitor.
  Cause: about 75 fF sits on the gate side of Cb (gates of Msw and Min, the PMOS drains and
  wells, routing), a quarter of 0.3 pF.
  Fix: Cb 16u x 16u (about 0.39 pF): 63-93 ohm over 0.30-0.80 V in the cell alone, 65-96 ohm in
  the stage bench.

- The first sampler deck ran far over its time budget.
  Symptom: 32 samples of a 15/32 fs sine after two warm-up periods, with seven R_on probe
  switches clocked all through the run, took 330 s of CPU at tt (budget about 150 s).
  Cause: a whole-stage period costs about 8-11 s of CPU with a sine at the input (every node
  moves), and the probes' own switching every period added about 22 %.
  Fix, in part: 16 samples of a 7/16 fs sine (16 distinct phases, harmonics 2-7 in bins of their
  own) after one warm-up period, and one p1 pulse for the probes: 189 s of CPU at tt with the
  machine shared by other runs (the func bench took 162 s beside it, 122 s earlier on a quieter
  machine), and 295 s once Cs and Cf were 0.5 pF; still over the budget, listed as open.

- The noise bench's p1 operating point failed with the bootstrapped switches.
  Symptom: noise at tt (85 C) stopped: in the p1 state the operating point failed (gmin and source
  stepping failed, every node nan); with the CMOS switches the same netlist converged. The loops
  bench's p1 state and the hold states of ota_ac and loops (the next stage's switches on)
  converged at tt; a cell held on alone converges with its gate at 1.15 V for a 0.55 V input
  (tt), not at vin + 0.97 V as in the transient.
  Cause: a boost capacitor is open in DC, so a switch held on has its gate and top plate joined to
  the rest only through off devices and leakage: the solution is ill-defined, and where it is
  found it is not the transient's.
  Fix (tried on a copy of the noise run at tt, not yet in the decks that linearise a state): tie
  the plates of each boost capacitor that is on in the state, ct to cb of the bootstrap
  instances, through a source equal to the transient's v(ct) - v(cb) and 1 ohm (open in the
  transient), the small-signal equivalent of Cb, beside the summing-node ties (plan, "Benches").
  The p1 operating point then converged with the gates at vin + 0.968 V as in the transient, its
  output common mode 0.5 mV from the transient's.

## Model and calibration (model/, rtl/, model_fit, pipeline, logic)

### The static fit cannot split A beta from the reference
- Symptom: model/params.py's static fit of the whole stage at tt (eight held inputs, residue at
  p2 fall) gave G = 1.999762 and S = 0.499398 V, residual 8.7 uV rms, but k - 1 = 1/(A beta)
  came out 2.8e-5 +- 4.6e-5: A beta anywhere from 5,000 to infinity, or negative.
- Cause: G = (1 + r)/k and S = r VREF/k; with VREF known only at the pins (0.49950 V, the
  ladders' draw through the bench's 5 ohm), a reference error of 0.01 % at the switches looks
  the same as a gain term of 1e-4.
- Fix: where k - 1 is negative or within its own uncertainty, params sets A beta to 1e5 and
  moves vref so that the model's G and S are the fitted ones; the model's static transfer is
  then exact, and A and beta themselves are ota_ac's and loops' figures (the datasheet prints
  them beside each other).

### The residue jumps at p2 rise, which a slew segment from 0 cannot follow
- Symptom: the fitted slew came out 0.19 V/ns, far below the stage's slew (the residue reaches
  most of a full-scale step within 2 ns of p2 rise).
- Cause: at p2 rise the output, reset to 0 in p1, shares charge with Cf and the next stage's
  capacitors through the feedback switch: a step the model, which starts each hold at 0 and
  slews, has no element for.
- Fix, in part: the dynamics fit weights the error by 1/(|error| + 0.2 mV)^2, so the tail
  counts: the model holds within 0.031 mV of the transistors at p2 + 10 ns and 0.020 mV at
  p2 + 20 ns on model_fit's own full-scale steps (tt); the first 2 ns are not modelled, and the
  back end reads at p2 fall.

### The model's sampler amplifies where the network attenuates (second review, case 3)
- Symptom: model_fit's comparison on the sampler deck's sine at 7/16 fs: residues within
  0.58 mV, held values (the deck's reading across Cs and Cf) within 1.51 mV, both SINADs at
  108.7 and 109.4 dB, delay 466.3 ps in both (tt).
- Cause: the sampling network (input switch, capacitors, the summing-node switch that p1e
  opens) is a first-order lag of about 0.47 ns, which attenuates that sine by 0.033 %; the
  model's lag, held = vin + (t_samp - tau_sw) dvin/dt, is linear in the slope and raises the
  amplitude by as much. It is a gain at that frequency, not distortion.
- Fix: none in the model (its input carries only the value and slope at one instant); the
  difference is recorded in the review table (R3) and stays under the model's 1 mV agreement.

### The calibration weight carried the back end's quantization
- Symptom: the pipeline bench at tt estimated the weight at 255.41 back-end LSB against the
  model's own 255.69 (-0.28 LSB), and the SNDR after calibration (58.94 dB) was no better than
  with the nominal weight 256 (58.99 dB); in the logic bench the known-answer case with noise
  read -0.216 LSB, the noiseless one -0.657 LSB.
- Cause: with the input held at +-0.12 V the back end's quantizer is dithered only by the
  stage's own noise (about 0.23 back-end LSB rms), which leaves each mean a bias of up to
  about 0.11 LSB; no averaging length removes it.
- Fix: rtl/cal.sv steps the held input over a 16-level staircase, cal_step x 2^-14 V (61 uV
  a step, one back-end LSB at the residue over the 16 steps), each phase averaging every step
  the same number of times: the logic bench's weight errors fell to -0.021, -0.0004 and
  -0.007 LSB (tolerance 0.049 LSB with noise, exact without).

### The first planted circuit faults stopped the stage instead of moving a figure
- Symptom: a boost capacitor with its bottom plate on vss (in place of the node that follows
  the input) left the static fit at ss_cold with G = 0.0056: params refused the fit and the
  pipeline bench stopped with no figure. Undersized boost capacitors, which leave the switch on
  but level-dependent, moved the model's SNDR (8u x 8u: 57.0 dB at tt, 49.4 dB at ss_hot in the
  CI run), but at ss_cold the R_on probe found the switch off at 0.40 V (8u), one stage
  transient stopped with "timestep too small" (10u; the other seed read 57.8 dB), or a noise
  deck ran over 20 minutes (9.5u). The sign-off counts a fault as caught only when every run of
  its row gives a value, so none of them served.
- Cause: at ss, 1.08 V, -20 C a switch gate lifted much less than 0.8 VDD above the input is
  near its threshold above mid-supply: the whole stage's transients and operating points become
  hard before the sampler's distortion becomes large at the other corners.
- Then the sub-ADC: both comparators' lower reference on vrefn, or both references one ladder
  unit outside the taps (5/8 VREF apart in place of 2/8), which were meant to put the
  thresholds beyond the +-250 mV of redundancy, moved them inwards instead (+-145 to +-163 mV
  and +-68 to +-98 mV in the comp bench): the StrongARM's input and reference pairs share one
  tail, so a reference pair driven far apart steers it whole and the comparison compresses.
- Fix: the planted circuit fault is a slip in the MDAC's capacitor array instead
  (tests/faults/mdac_units_quarter_area.patch: the units' side typed as half of 9.06u, so
  Cs = Cf = 0.125 pF). It leaves the switch's gate drive, the gain and the operating points as
  they were, so every run still simulates; the noise deck in the model's parameters reads the
  smaller Cs + Cf (once it read them from the network, not from a unit of its own, above) and
  the larger noise. A slip to the next stage's half size (0.25 pF) raised the noise at tt from
  218 to 264 uV, which moves the SNDR by about 0.5 dB only (quantization, 282 uV, is most of
  the noise); the quarter moves it under 58 dB at every corner, every run with a value
  (signoff sim pipeline on a patched copy, two seeds a corner: 57.42-57.45 dB at tt,
  57.18-57.27 at ss_hot, 57.74-57.76 at ss_cold, 57.20-57.23 at ff_cold; in the CI run of
  354e079 the sign-off caught it with all eight values, 57.18-57.76 dB). params checks each static input's decision against the thresholds that its
  comparator search finds (it had checked them against the nominal ones, which would stop the
  fit of a stage whose thresholds moved), and reruns a stage transient that stops with
  "timestep too small" once with a four times finer print step.
