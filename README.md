# tundra-stage

tundra-stage is the front 1.5-bit MDAC stage of a 10-bit, 20 MS/s pipelined readout converter for
image-sensor chips, on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08-1.32 V, -20 to 85 C). Its
amplifier is a gain-boosted folded cascode: a PMOS-input main amplifier whose NMOS cascodes are
boosted by a PMOS-input folded-cascode booster and whose PMOS cascodes are boosted by an
NMOS-input one, each with its own common-mode loop. Around it: a switched-capacitor (Castello)
CMFB, a wide-swing cascode bias with a 3-bit booster trim, two StrongARM comparators on an rppd
ladder, bootstrapped (constant-Vgs) input switches and CMOS switches on cap_cmim (Cs = Cf = 0.5 pF
on each side), and the decision logic from the kit's sg13g2 standard cells. Every block is a
hand-written SPICE subcircuit on the kit's devices; the whole stage runs on transistors in ngspice.
The amplifier core (ota: main amplifier, both boosters, CMFB) is drawn in KLayout Python from the
kit's PCells (layout/ota.py) and every stage bench simulates its extracted netlist.

This is the second step of the plan: corners, crossings and mismatch, the sampler, the drawn and
extracted amplifier core, planted circuit and layout faults. The real-number model, the
calibration logic with its flow and the datasheet are the third step; what is not met or not
built stands in `signoff/pending`.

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
| circuits/stage_load.spice | the next stage as a load: its switches, Cs, Cf and sub-ADC |
| layout/ota.py | the ota core's layout (KLayout Python, kit PCells); `make layout` builds build/layout/ota.gds |
| benches/*.sp | the plain ngspice decks; benches/stage_tb.inc the common bench, benches/sources.inc its sources |
| benches/comp.py, benches/post/*.py | the comparator bisection and the measurement scripts (pytest in tests/) |
| signoff/stage.toml, signoff/ota.toml | the sign-off: the stage's rows (locked limits included), and the drawn core's DRC, LVS and gain row |
| crossings/ | the crossings outside CI (`make crossings`), and its generated table doc/crossings.rst |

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
and `signoff run signoff/stage.toml`), in the CI run of this tree on a clean clone with an empty
HOME on 2026-12-23: four corners (tt 1.2 V 27 C; ss_hot 1.08 V 85 C; ss_cold 1.08 V -20 C;
ff_cold 1.32 V -20 C; noise at 85 C at each; mismatch 8 fixed seeds where the row asks). Every
stage bench simulates the drawn ota's **extracted** netlist (capacitance, from layout/ota.py);
the bias, the switches, the comparators and the logic are **schematic**. The verdict of that run
is SIGNOFF OPEN for signoff/stage.toml (signoff/ota.toml: SIGNOFF PASS), exit 0, in 40.8 min of wall time: every failing item is in `signoff/pending`. Not signed off.

| row | limit | worst (corner) | status |
|---|---|---|---|
| DC gain, lowest of hold states 0, +-0.5 V (ota_ac) | >= 74 dB | 76.7 dB (ss_hot) | met |
| DC gain at ff, 1.08 V, 85 C (ota_ac; project row, F11) | >= 74 dB | 74.4 dB (ff_cold process and passives at 1.08 V, 85 C) | met |
| main-loop phase margin (loops) | >= 60 deg | 76.2 deg (ss_cold) | met |
| main CM loop margin, lower of hold and p1 (loops) | >= 45 deg | 67.6 deg (ss_hot, p1) | met |
| NMOS / PMOS booster loop margin (loops) | >= 45 deg | 51.9 deg (ss_cold) / 56.2 deg (ff_cold) | met |
| booster CM loop margin (loops) | >= 45 deg | 65.1 deg (ss_hot) | met |
| doublet_n / doublet_p, min(f_ub/f_cl, f_p2/f_ub) (loops) | >= 1.0 | 1.17 / 1.69 (ss_cold) | met |
| settling error at p2 + 20 ns (settle) | <= 0.5 mV | 0.069 mV (ss_hot) | met |
| settling error at p2 + 10 ns, stretch, tt (settle) | <= 0.5 mV | 0.23 mV (tt) | met (stretch, gates nothing) |
| interstage gain error, 3 sigma of 8 seeds (gain) | +-0.2 % | -0.083 % (ss_hot) | met |
| input-referred noise at 85 C, .noise estimate (noise) | <= 200 uV rms | 234 uV (ff, 85 C) | **missed** (pending, three attempts) |
| power, tt (func) | <= 3.5 mW | 2.10 mW | met |
| reconstruction error, 16 inputs, tt (func) | <= 1 LSB | 0.033 LSB | met |
| reconstruction error, 16 inputs, every corner (func) | <= 1 LSB | 0.111 LSB (ss_cold) | met |
| start-up, power-up and four forced states (startup) | <= 1 us | 0.295 us (worst start, three corners) | met |
| upper / lower threshold error, 3 sigma of 8 seeds (comp) | +-125 mV | -24.1 / +22.7 mV (ss_hot) | met |
| forced decisions near both thresholds (func; project row) | <= 1 LSB | 0.075 LSB (ss_cold) | met |
| D held legal and constant at each found threshold (comp; project rows, F7) | 1 | 1 at every corner and seed | met |
| sampler: SINAD of 16 held samples of a -1 dBFS sine at 7/16 fs (sampler; project row, F13) | >= 66 dB | 80.7 dB (ss_cold) | met |
| the drawn ota: DRC, LVS, its DC gain on the extracted netlist (signoff/ota.toml) | 0 errors, match, >= 74 dB | 0, match, 76.4 dB (ss_hot) | met |
| model agreement, SNDR, logic bench and reset, flow slack and routing | - | - | not built yet (pending) |

Per corner (same run; the ota extracted):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| DC gain at 0 / +0.5 / -0.5 V output (dB) | 84.4 / 83.0 / 82.9 | 80.6 / 76.7 / 76.7 | 87.8 / 85.6 / 85.6 | 87.3 / 86.6 / 86.6 |
| beta (loops, at 1 MHz) | 0.407 | 0.418 | 0.413 | 0.395 |
| f_cl / f_p2 (MHz) | 143 / 2084 | 122 / 1221 | 174 / 606 | 173 / 2746 |
| f_ub_n / f_ub_p (MHz) | 196 / 276 | 161 / 222 | 204 / 295 | 232 / 332 |
| main margin (deg) | 84.7 | 87.9 | 76.2 | 81.7 |
| CM margin hold / p1 (deg) | 100.2 / 74.1 | 102.2 / 67.6 | 105.9 / 78.4 | 99.7 / 80.6 |
| booster margins n / p (deg) | 57.3 / 59.1 | 58.1 / 63.4 | 51.9 / 59.0 | 55.8 / 56.2 |
| settle: time to 0.5 mV (ns), error at 10 / 20 ns (mV) | 8.8, 0.23 / 0.023 | 14.4, 4.32 / 0.069 | 14.1, 4.83 / 0.030 | 6.4, 0.043 / 0.014 |
| gain error, mean and 3 sigma of 8 seeds (%) | -0.003 +-0.078 | -0.009 +-0.074 | -0.003 +-0.077 | +0.001 +-0.080 |
| noise at 85 C: sampled / hold / total (uV) | 106 / 191 / 218 | 100 / 201 / 225 | 100 / 201 / 225 | 113 / 205 / 234 |
| 2kT/(Cs + Cf) beside it (uV) | 99.6 | 95.0 | 95.0 | 104.9 |
| reconstruction error, normal / forced (LSB) | 0.033 / 0.035 | 0.070 / 0.060 | 0.111 / 0.075 | 0.034 / 0.035 |
| power (mW; next-stage load on its own supply) | 2.10 | 1.80 | 1.74 | 2.44 |

Budget beside the simulated figures (plan, "Budgets"; N = 10, beta as simulated):

| quantity | equation or target | simulated (extracted ota) |
|---|---|---|
| DC gain | A >= 2^(N+1)/beta: 73.8 dB (beta 0.418) to 74.3 dB (0.395); target >= 76 dB at +-0.5 V | 76.7 dB worst (ss_hot, +-0.5 V); 83.0 dB tt |
| static gain error | 1/(A beta) | 0.035 % at 76.7 dB and beta 0.418; 0.017 % at tt |
| closed-loop bandwidth | f_cl = beta f_u >= 155 MHz, tau <= 1.0 ns | 122-174 MHz (tau 0.91-1.30 ns): below target at tt and ss_hot |
| settling at 20 ns | slew + 7.6 tau <= 11 ns typical, 14 ns slow | 8.8 ns tt, 14.4 ns ss_hot to 0.5 mV |
| booster placement | f_cl < f_ub < f_p2, ratios >= 2 (F3), >= 1.5 (F14) | ratios 1.17-1.94: inside the limit of 1, under both targets at ss_cold |
| noise at 85 C | 2kT/(Cs + Cf) sampled + hold; 200 uV | 100-113 + 191-205 = 218-234 uV: missed (doc/failures.md, "Noise") |
| power, tt | about 2.1 mW | 2.10 mW |
| comparator | threshold error 3 sigma <= 40 mV | 24.1 mV worst |

Beyond the locked corners (`make crossings`, outside CI; doc/crossings.rst, generated by
crossings/crossings.py from 136 runs on 2026-12-23, extracted ota, other cells schematic, no
mismatch): ota_ac, loops, settle, comp and sampler at every MOS process corner of the kit (tt, ss,
ff, sf, fs) at 1.08 and 1.32 V and -20 and 85 C, passives against transistors (ss with bcs
resistors and capacitors, ff with wcs) and the bench current IBIAS at 0.9 and 1.1 times; every run
met its rows. The worst figures there: DC gain 75.2 dB (ff, 1.08 V, 85 C); main margin 72.3 deg,
doublet_n 1.16 and doublet_p 1.66 (ss with bcs passives, 1.08 V, -20 C); booster margins 52.1 deg
(boost_n; ss, 1.08 V, -20 C) and 54.5 deg (boost_p; fs, 1.32 V, -20 C); CM margin 64.9 deg (ss
with bcs passives, 85 C); booster CM margin 62.2 deg (ff with wcs passives, 1.32 V, -20 C);
settling error at 20 ns 0.094 mV (ff with wcs passives, 1.08 V, 85 C); sampler SINAD 82.7 dB (ss,
1.08 V, -20 C); thresholds within 8.1 mV of nominal without mismatch and D held at every point.
Two benches were mended on the way to this table (failures note: the comp bench's hold run, and
amplifier 16, loops' p1 operating point).

Residue against input at tt: doc/residue.png, drawn by doc/plot_residue.py from the func
bench at tt of the CI run of 2026-12-23 (extracted ota, other cells schematic); `make sim` draws it again from a
fresh run at tt. The layout: doc/ota_layout.png (`make layout-png`), 69.6 um x 163.6 um,
11,380 um^2.

## Bench run times
Measured with `signoff sim signoff/stage.toml BENCH --corner tt` (schematic, one thread a run, on
the 8-core machine while other runs shared it):

| bench | what runs | time at tt |
|---|---|---|
| ota_ac | three two-period transients, linearised hold states, .ac | 75 s |
| loops | hold and p1 states, Tian probes at five loops | 51 s |
| settle | 8 periods, then the same with 250 ns periods | 113 s |
| gain | 7 periods a seed | 47 s a seed (8 seeds) |
| func | 22 periods | 141 s |
| noise | two ten-period transients, .noise in p1 and in hold (at 85 C) | 135-150 s |
| comp | 14 bisection runs (both thresholds in lockstep) and a hold run | about 37 s a seed (8 seeds) |
| startup | five starts of 1.2 us | 662 s |

The whole CI run (`.ci/run` in a clean clone with an empty HOME on 2026-12-23: venv, pytest in
209 s, the ota's layout, then the whole sign-off with 8 jobs on the extracted core, every bench at
four corners, 8 seeds where asked, both planted faults) took 40.8 min of wall time, over the
30-minute aim: startup (five 1.2 us starts a corner) and noise run last and longest. The times in
the table above are from the schematic design and are not rerun on the extracted core.

## Using it
- `make test`: the test command, which CI (`.ci/run`) calls. It runs pytest on the measurement
  scripts, the crossings script and the planted F2 case, builds the ota's GDS (`make layout`),
  then `signoff run signoff/ota.toml` (DRC, LVS, extraction, the core's gain row, the planted
  layout fault) and `signoff run signoff/stage.toml` (every bench at tt, ss_hot, ss_cold and
  ff_cold on the extracted core, mismatch where a row asks, the planted circuit fault), and
  prints `signoff/pending`.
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

`signoff` is the sign-off tool this project needs; it is installed on the machine, not kept here.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every item that failed stands in `signoff/pending` with its reason; the pending list is printed
at the end of every CI run.

Design failures met on the way are in doc/failures.md; the review findings, their tests and
results in doc/design_review.rst; the crossings in doc/crossings.rst (generated by
crossings/crossings.py).
