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
All figures below are from the schematic (no layout is drawn yet), from the whole sign-off run
`signoff run signoff/stage.toml` that `make test` makes, in the CI run of this tree on a clean
clone on 2026-12-22 (four
corners: tt 1.2 V 27 C; ss_hot 1.08 V 85 C; ss_cold 1.08 V -20 C; ff_cold 1.32 V -20 C; noise at
85 C at each; mismatch 8 fixed seeds where the row asks). The verdict of that run is SIGNOFF OPEN:
every failing item is in `signoff/pending`. Not signed off.

| row | limit | worst (corner) | status |
|---|---|---|---|
| DC gain, lowest of hold states 0, +-0.5 V (ota_ac) | >= 74 dB | 74.9 dB (ss_hot) | met |
| main-loop phase margin (loops) | >= 60 deg | 77.6 deg (ss_cold) | met |
| main CM loop margin, lower of hold and p1 (loops) | >= 45 deg | 70.5 deg (ss_hot, p1) | met |
| NMOS / PMOS booster loop margin (loops) | >= 45 deg | 50.7 deg (ss_cold) / 60.4 deg (ff_cold) | met |
| booster CM loop margin (loops) | >= 45 deg | 66.0 deg (ff_cold, p1) | met |
| doublet_n / doublet_p, min(f_ub/f_cl, f_p2/f_ub) (loops) | >= 1.0 | 1.07 / 1.20 (ss_cold) | met |
| settling error at p2 + 20 ns (settle) | <= 0.5 mV | 0.019 mV (ss_hot) | met |
| settling error at p2 + 10 ns, stretch, tt (settle) | <= 0.5 mV | 0.37 mV (tt) | met (stretch, gates nothing) |
| interstage gain error, 3 sigma of 8 seeds (gain) | +-0.2 % | +0.124 % (ff_cold) | met |
| input-referred noise at 85 C, .noise estimate (noise) | <= 200 uV rms | 273 uV (ss, 85 C) | **missed** (pending) |
| power, tt (func) | <= 3.5 mW | 2.13 mW | met |
| reconstruction error, 16 inputs, tt (func) | <= 1 LSB | 0.034 LSB | met |
| reconstruction error, 16 inputs, every corner (func) | <= 1 LSB | 0.081 LSB (ss_hot) | met |
| start-up, power-up and four forced states (startup) | <= 1 us | 0.295 us (ss, ff) | met |
| upper / lower threshold error, 3 sigma of 8 seeds (comp) | +-125 mV | -24.1 / +22.7 mV (ss_hot) | met |
| forced decisions near both thresholds (func; project row) | <= 1 LSB | 0.059 LSB (ss_cold) | met |
| D held legal and constant at each found threshold (comp; project rows, F7) | 1 | 1 at every corner and seed | met |
| model agreement, SNDR, logic bench and reset, flow slack and routing | - | - | not built yet (pending) |

Per corner (schematic, same run):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| DC gain at 0 / +0.5 / -0.5 V output (dB) | 82.6 / 81.4 / 81.4 | 78.2 / 74.9 / 74.9 | 86.2 / 81.9 / 81.9 | 85.3 / 84.5 / 84.5 |
| f_cl / f_p2 (MHz) | 138 / 2172 | 123 / 1302 | 235 / 696 | 162 / 2732 |
| f_ub_n / f_ub_p (MHz) | 227 / 260 | 189 / 202 | 252 / 283 | 265 / 312 |
| main margin (deg) | 84.9 | 90.4 | 77.6 | 81.9 |
| CM margin hold / p1 (deg) | 86.1 / 75.1 | 89.0 / 70.5 | 92.1 / 76.0 | 84.5 / 80.4 |
| settle: step seen (V), time to 0.5 mV (ns) | 1.06, 9.7 | 0.87, 13.2 | 1.00, 12.9 | 1.25, 8.1 |
| settle error at 10 / 20 ns (mV) | 0.37 / 0.003 | 3.09 / 0.019 | 2.95 / 0.014 | 0.057 / 0.003 |
| least NMOS cascode current in the steps (uA) | 130 | 161 | 167 | 51 |
| noise at 85 C: sampled / hold / total (uV) | 154 / 210 / 260 | 157 / 223 / 273 | 157 / 223 / 273 | 157 / 217 / 268 |
| 2kT/C beside it, C as simulated (uV, pF) | 87, 1.30 | 86, 1.35 | 86, 1.35 | 90, 1.23 |
| start-up, worst start (us) | 0.245 | 0.295 | 0.295 | 0.295 |
| comparator decision at the threshold, seed 1 (ns) | 0.42 | 0.64 | 0.61 | 0.30 |
| reconstruction error, normal / forced (LSB) | 0.034 / 0.036 | 0.081 / 0.055 | 0.067 / 0.059 | 0.025 / 0.011 |
| power (mW; next-stage load on its own supply) | 2.13 | 1.82 | 1.76 | 2.46 |

Budget beside the simulated figures (plan, "Budgets"; beta = 0.45, N = 10):

| quantity | equation or target | simulated (schematic) |
|---|---|---|
| DC gain | A >= 2^(N+1)/beta = 73.2 dB; target >= 76 dB at +-0.5 V | 74.9 dB worst (ss_hot, +-0.5 V); 81.4 dB tt |
| static gain error | 1/(A beta) | 0.04 % at 74.9 dB; 0.02 % at tt (gain bench reads -0.02 % at tt, no mismatch) |
| closed-loop bandwidth | f_cl = beta f_u >= 155 MHz, tau <= 1.0 ns | 123-235 MHz (tau 0.68-1.29 ns): below target at tt and ss_hot |
| settling at 20 ns | slew + 7.6 tau <= 11 ns typical, 14 ns slow | 9.7 ns tt, 13.2 ns ss_hot to 0.5 mV |
| booster placement | f_cl < f_ub < f_p2, ratios >= 2 | ratios 1.07-1.92: inside the limit of 1, below the target of 2 |
| noise at 85 C | 117 sampled + 128 hold = 173 uV | 154-157 + 210-223 = 260-273 uV: missed |
| power, tt | about 2.1 mW | 2.13 mW |
| comparator | threshold error 3 sigma <= 40 mV | 24.1 mV worst |

Residue against input at tt: doc/residue.png, drawn by doc/plot_residue.py from the func
bench of the same run (schematic); `make sim` draws it again from a fresh run at tt.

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

The whole CI run (`.ci/run` in a clean clone with an empty HOME: venv and pytest, 80 s of tests,
then the whole sign-off with 8 jobs, every bench at four corners, 8 seeds where asked) took
21 min 55 s of wall time and 129 CPU-minutes; the spec check alone 1229 s.

## Using it
- `make test`: the test command, which CI (`.ci/run`) calls. It runs pytest on the measurement
  scripts and the planted F2 case, then `signoff run signoff/stage.toml` whole (every bench at
  tt, ss_hot, ss_cold and ff_cold, with mismatch where a row asks), and prints `signoff/pending`.
- `make bench B=settle`: one bench at typical while designing (`signoff sim signoff/stage.toml
  BENCH --corner tt`).
- `make plot-deps sim`: the func bench at typical and doc/residue.png (residue against input,
  and the residue waveform).

`signoff` is the sign-off tool this project needs; it is installed on the machine, not kept here.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every item that failed stands in `signoff/pending` with its reason; the pending list is printed
at the end of every CI run.

Design failures met on the way are in doc/failures.md; the review findings and their tests in
doc/review.md.
