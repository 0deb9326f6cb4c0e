* stage_tb: the common bench of every whole-stage deck. It feeds the stage from supplies,
* references, bias and clocks with real source impedances and edges, and loads it with the
* next stage (the sources are in sources.inc). A deck adds its input (vinp/vinn through 50 ohm)
* and its calibration sources (cal_en, cal_d1, cal_d0; cal_off.inc holds them at 0), and runs at
* the corner's {vdd}.

* every node keeps a DC path at t = 0, when all switches are open: 100 Gohm to ground draws
* 3.5 pA from a summing node at 0.35 V (on 0.8 pF it moves about 0.1 uV in one hold phase);
* with 1 Tohm some mismatch samples at ff_cold found no first operating point
.options rshunt=1e11

* start from the hold-state common mode: the switched-capacitor CMFB's control node and the
* summing nodes reach only capacitors at t = 0 (the CMFB then needs about ten periods)
* (pwrup = 1 starts every node at 0; ic_cm = 0 or 1 puts cmc at 0 V or VDD for the startup bench)
.ic v(xstage.cmc)={(1-pwrup)*(ic_cm < 0 ? vbn_ic : ic_cm*vdd)} v(xstage.sp)={0.35*(1-pwrup)}
+ v(xstage.sn)={0.35*(1-pwrup)} v(voutp)={0.55*(1-pwrup)} v(voutn)={0.55*(1-pwrup)}

.include sources.inc

* --- the stage and the next stage (samples voutp/voutn on p2, holds on p1)
XSTAGE vinp vinn voutp voutn vrefp vrefn vcm vcmi ibias trim2 trim1 trim0 p1 p1e p2
+ cal_en cal_d1 cal_d0 d1 d0 vdd vss stage
XLOAD voutp voutn vrefp vrefn vcm vcmi p2 p2e p1 vddl vss stage_load

* --- the back end's inputs: a standard-cell input and a short wire on each code bit
XBE1 d1n d1 vdd vss sg13g2_inv_1
XBE0 d0n d0 vdd vss sg13g2_inv_1
