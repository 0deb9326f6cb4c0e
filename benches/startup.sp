* startup: start-up of the whole stage (plan, "Benches", startup; design-review F4).
* vin = +0.3 V (D = +1, ideal residue 0.1 V) held for 1.2 us, five starts:
*   powerup  VDD, IBIAS, the references, VCM and VCMI ramp from 0 in 100 ns
*   low      supplies on; both boosters' outputs and cmc start at 0 V
*   high     supplies on; both boosters' outputs and cmc start at VDD
*   cutoff   NMOS-cascode gates at 0, PMOS-cascode gates at VDD, cmc at VDD (every cascode off)
*   reverse  NMOS-cascode gates at VDD, PMOS-cascode gates at 0, cmc at 0
* .ic holds those nodes only in the transient's first operating point, then lets go.
* post/startup.py reads the residue 20 ns after each p2 rise and prints each start's time to
* stay within 2 mV of 2 vin - D VREF, and the worst as settle_us (99 if never).
.include ../circuits/stage.spice
.include stage_tb.inc
.include cal_off.inc

Vinp vinp_s 0 {0.55+0.15}
Rinp vinp_s vinp 50
Vinn vinn_s 0 {0.55-0.15}
Rinn vinn_s vinn 50

* the forced nodes: NMOS-cascode gates (boost_n out) and PMOS-cascode gates (boost_p out), here;
* cmc through ic_cm of stage_tb.inc (0: at 0 V, 1: at VDD)
.param ic_gn=0 ic_gp=0
.ic v(xstage.gnp)={ic_gn*vdd} v(xstage.gnn)={ic_gn*vdd}
+ v(xstage.gpp)={ic_gp*vdd} v(xstage.gpn)={ic_gp*vdd}

* reltol 1e-3 and a 0.5 ns step: five 1.2 us starts on the extracted ota at 1e-4 and 0.2 ns ran
* past signoff's 30-minute limit in CI; at tt both settings give the same start times and the
* same residue error at every sample (-0.010 mV against the 2 mV band), the new ones in 814 s,
* the old ones in 1290 s for four of the five starts.
.options method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
* powerup: everything ramps from 0, the forced nodes start at 0 like every other node
alterparam pwrup=1
reset
save v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(p2) v(d1) v(d0)
tran 0.5n 1200n
let vres = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let p2 = v(p2)
let d1 = v(d1)
let d0 = v(d0)
wrdata startup_powerup.txt vres vin vrefp vrefn p2 d1 d0
alterparam pwrup=0
alterparam ic_gn=0
alterparam ic_gp=0
alterparam ic_cm=0
reset
save v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(p2) v(d1) v(d0)
tran 0.5n 1200n
let vres = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let p2 = v(p2)
let d1 = v(d1)
let d0 = v(d0)
wrdata startup_low.txt vres vin vrefp vrefn p2 d1 d0
alterparam ic_gn=1
alterparam ic_gp=1
alterparam ic_cm=1
reset
save v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(p2) v(d1) v(d0)
tran 0.5n 1200n
let vres = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let p2 = v(p2)
let d1 = v(d1)
let d0 = v(d0)
wrdata startup_high.txt vres vin vrefp vrefn p2 d1 d0
alterparam ic_gn=0
alterparam ic_gp=1
alterparam ic_cm=1
reset
save v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(p2) v(d1) v(d0)
tran 0.5n 1200n
let vres = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let p2 = v(p2)
let d1 = v(d1)
let d0 = v(d0)
wrdata startup_cutoff.txt vres vin vrefp vrefn p2 d1 d0
alterparam ic_gn=1
alterparam ic_gp=0
alterparam ic_cm=0
reset
save v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(p2) v(d1) v(d0)
tran 0.5n 1200n
let vres = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let p2 = v(p2)
let d1 = v(d1)
let d0 = v(d0)
wrdata startup_reverse.txt vres vin vrefp vrefn p2 d1 d0
.endc
.end
