* startup: start-up of the whole stage from power-up and from four forced states (design-review F4)
.include ../circuits/stage.spice
.include stage_tb.inc
.include cal_off.inc

* +0.3 V: D = +1, ideal residue 0.1 V
Vinp vinp_s 0 {0.55+0.15}
Rinp vinp_s vinp 50
Vinn vinn_s 0 {0.55-0.15}
Rinn vinn_s vinn 50

* the forced nodes: NMOS-cascode gates (boost_n out) and PMOS-cascode gates (boost_p out), here;
* cmc through ic_cm of stage_tb.inc (0: at 0 V, 1: at VDD); .ic holds them in the first
* operating point only
.param ic_gn=0 ic_gp=0
.ic v(xstage.gnp)={ic_gn*vdd} v(xstage.gnn)={ic_gn*vdd}
+ v(xstage.gpp)={ic_gp*vdd} v(xstage.gpn)={ic_gp*vdd}

* reltol 1e-3 and a 0.5 ns step: at 1e-4 and 0.2 ns (the reference) five 1.2 us starts ran past
* signoff's 30-minute limit, with the same start times. Looser is not: a 1 ns step put the ss_cold
* cutoff start's 195 ns sample at +1.59 mV (+2.54 here, +3.05 at the reference), in the band a
* period early, and reltol 2e-3 sent the ss_cold power-up another way (-74.6 mV at 245 ns, +13.4).
* The KLU solver: the same start times (tt, ss_cold).
.options method=gear reltol=1e-3 klu
.control
set wr_singlescale
set wr_vecnames
* each start ends at its window, short of the 1 us limit: post/startup.py reads a start's time only
* if it stays in the band from there to the window's end, four samples at least, else 99; so a
* start settled later than the window less 155 ns fails here though it might meet 1 us, and one
* not settled and staying settled by the window's end never passes
* powerup: VDD, IBIAS, the references, VCM and VCMI ramp from 0 in 100 ns; every node starts at 0
alterparam pwrup=1
reset
save v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(p2) v(d1) v(d0)
* 0.55 us: settled by 0.295 us (ss_hot, ss_cold; high and cutoff as late at ff_cold), read up
* to 0.395 us
tran 0.5n 550n
let vres = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let p2 = v(p2)
let d1 = v(d1)
let d0 = v(d0)
wrdata startup_powerup.txt vres vin vrefp vrefn p2 d1 d0
* low: supplies on; both boosters' outputs and cmc at 0 V
alterparam pwrup=0
alterparam ic_gn=0
alterparam ic_gp=0
alterparam ic_cm=0
reset
save v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(p2) v(d1) v(d0)
* 0.35 us: settled at the first sample, 0.045 us, at every corner; read up to 0.195 us
tran 0.5n 350n
let vres = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let p2 = v(p2)
let d1 = v(d1)
let d0 = v(d0)
wrdata startup_low.txt vres vin vrefp vrefn p2 d1 d0
* high: both boosters' outputs and cmc at VDD
alterparam ic_gn=1
alterparam ic_gp=1
alterparam ic_cm=1
reset
save v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(p2) v(d1) v(d0)
* 0.55 us, as powerup
tran 0.5n 550n
let vres = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let p2 = v(p2)
let d1 = v(d1)
let d0 = v(d0)
wrdata startup_high.txt vres vin vrefp vrefn p2 d1 d0
* cutoff: NMOS-cascode gates at 0, PMOS-cascode gates at VDD, cmc at VDD (every cascode off)
alterparam ic_gn=0
alterparam ic_gp=1
alterparam ic_cm=1
reset
save v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(p2) v(d1) v(d0)
* 0.55 us, as powerup
tran 0.5n 550n
let vres = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
let vrefp = v(vrefp)
let vrefn = v(vrefn)
let p2 = v(p2)
let d1 = v(d1)
let d0 = v(d0)
wrdata startup_cutoff.txt vres vin vrefp vrefn p2 d1 d0
* reverse: NMOS-cascode gates at VDD, PMOS-cascode gates at 0, cmc at 0
alterparam ic_gn=1
alterparam ic_gp=0
alterparam ic_cm=0
reset
save v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(p2) v(d1) v(d0)
* 0.35 us: settled by 0.095 us at every corner; read up to 0.195 us
tran 0.5n 350n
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
