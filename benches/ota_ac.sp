* ota_ac: DC gain of the boosted amplifier in the MDAC hold network, about the hold states at
* 0, +0.5 and -0.5 V differential output (vin = 0, +0.5, -0.5 V: D = 0, +1, -1).
* One transient of seven periods: five at vin = 0 (the switched-capacitor CMFB starts from
* empty refresh caps and settles, its error falling threefold a period), then +0.5 V and -0.5 V;
* the hold states are read at p2 + 22 ns of periods 5, 6 and 7 (247, 297 and 347 ns). The deck
* then linearises each state (plan, "Benches": linearising a switched-capacitor hold state):
* each summing node is tied to its own output and cmc to the output common mode through 1 Gohm
* in series with a source equal to the voltage the transient left across Cf and the CMFB, so
* every loop stays closed at DC and opens below 1 kHz; the clocks are held in p2. It prints the
* operating point's output common mode and differential output beside the transient's and stops
* with an error when either differs by more than 2 mV. Only stage-level nets are probed, so the
* same deck runs on the drawn ota's extracted netlist.
* A = (v(voutp) - v(voutn)) / (v(sn) - v(sp)) at 10 Hz (sn drives the ota's inp); figures
* dc_gain_0_db, dc_gain_p05_db, dc_gain_n05_db and dc_gain_db, the lowest of the three.
.include ../circuits/stage.spice
.include stage_tb.inc
.include cal_off.inc

* --- input through 50 ohm a side: 0 V to 249 ns, +0.5 V to 299 ns, then -0.5 V (each step 1 ns
* --- after a p2 fall); the linearised states keep the clocks in p2, where the input is off
Vinp vinp_s 0 PWL(0 0.55 249n 0.55 249.1n 0.80 299n 0.80 299.1n 0.30)
Rinp vinp_s vinp 50
Vinn vinn_s 0 PWL(0 0.55 249n 0.55 249.1n 0.30 299n 0.30 299.1n 0.80)
Rinn vinn_s vinn 50

* --- linearising ties: open (1e15 ohm) in the transient, 1 Gohm for the operating point and
* --- the small-signal run. The ac drive sits in the tie sources: the loops are closed at 10 Hz
* --- and the gain is read between the summing nodes and the outputs.
Vtp xstage.sp tpa dc 0 ac 0.5
Rtp tpa voutp 1e15
Vtn xstage.sn tna dc 0 ac -0.5
Rtn tna voutn 1e15
Rcp voutp ocm 1e15
Rcn voutn ocm 1e15
Vtc xstage.cmc ocm dc 0
* --- the next stage's bootstrapped input switches are on in the hold state: their boost
* --- capacitors are open at DC, so each linearised state holds each one's voltage (the
* --- transient's, through 1 ohm; open, 1e15 ohm, in the transient)
Vbl1 xload.xssp.ct bl1 dc 0
Rbl1 bl1 xload.xssp.cb 1e15
Vbl2 xload.xsfp.ct bl2 dc 0
Rbl2 bl2 xload.xsfp.cb 1e15
Vbl3 xload.xssn.ct bl3 dc 0
Rbl3 bl3 xload.xssn.cb 1e15
Vbl4 xload.xsfn.ct bl4 dc 0
Rbl4 bl4 xload.xsfn.cb 1e15
* --- the decision latch's two storage nodes, tied to the state's transient voltage through
* --- 1 kohm in each linearised state (open here): a latch that has decided is bistable at DC,
* --- and gmin stepping may otherwise look for the state with D = 0 (failures note, amplifier 20)
Vdq1 dq1 0 dc 0
Rdq1 dq1 xstage.xlog.xq1.qint 1e15
Vdq0 dq0 0 dc 0
Rdq0 dq0 xstage.xlog.xq0.qint 1e15

* the linearised states' operating points start at gmin stepping (noopiter), stepped by 1.5 as in
* loops; with the KLU solver, the gains within 0.012 dB of the default solver's at tt and ss_cold
.options method=gear klu noopiter gminfactor=1.5
* --- first guess of every operating point: the state being linearised (set per state by
* --- alterparam; the defaults serve the transient's first point), the four booster outputs among
* --- them, high-gain nodes that Newton otherwise has to find from nothing (at ff_cold the
* --- full-scale state's operating point once failed every stepping without them)
.param ns_op=0.55 ns_on=0.55 ns_sp=0.35 ns_sn=0.35 ns_cm=0.36
.param ns_gnp=0.55 ns_gnn=0.55 ns_gpp=0.40 ns_gpn=0.40
.nodeset v(voutp)={ns_op} v(voutn)={ns_on} v(xstage.sp)={ns_sp} v(xstage.sn)={ns_sn} v(xstage.cmc)={ns_cm}
+ v(xstage.gnp)={ns_gnp} v(xstage.gnn)={ns_gnn} v(xstage.gpp)={ns_gpp} v(xstage.gpn)={ns_gpn}
.save v(voutp) v(voutn) v(xstage.sp) v(xstage.sn) v(xstage.cmc) v(vdd) v(tpa) v(tna) v(ocm)
+ v(xstage.gnp) v(xstage.gnn) v(xstage.gpp) v(xstage.gpn) v(xstage.xlog.xq1.qint) v(xstage.xlog.xq0.qint)
+ v(xload.xssp.ct) v(xload.xssp.cb) v(xload.xsfp.ct) v(xload.xsfp.cb) v(xload.xssn.ct) v(xload.xssn.cb)
+ v(xload.xsfn.ct) v(xload.xsfn.cb)

.control
* 0.2 ns step: the gains within 0.01 dB of a 50 ps step at tt, 1.2 V and 1.08 V, 85 C; three
* warm-up periods in place of five moved the 1.08 V, 85 C gain by 0.7 dB (CMFB not yet settled)
tran 0.2n 347n
* --- the transient's three hold states, kept in variables across the changes of plot
meas tran hop0 find v(voutp) at=247n
meas tran hon0 find v(voutn) at=247n
meas tran hsp0 find v(xstage.sp) at=247n
meas tran hsn0 find v(xstage.sn) at=247n
meas tran hcm0 find v(xstage.cmc) at=247n
meas tran hgnp0 find v(xstage.gnp) at=247n
meas tran hgnn0 find v(xstage.gnn) at=247n
meas tran hgpp0 find v(xstage.gpp) at=247n
meas tran hgpn0 find v(xstage.gpn) at=247n
meas tran hq10 find v(xstage.xlog.xq1.qint) at=247n
meas tran hq00 find v(xstage.xlog.xq0.qint) at=247n
meas tran hop1 find v(voutp) at=297n
meas tran hon1 find v(voutn) at=297n
meas tran hsp1 find v(xstage.sp) at=297n
meas tran hsn1 find v(xstage.sn) at=297n
meas tran hcm1 find v(xstage.cmc) at=297n
meas tran hgnp1 find v(xstage.gnp) at=297n
meas tran hgnn1 find v(xstage.gnn) at=297n
meas tran hgpp1 find v(xstage.gpp) at=297n
meas tran hgpn1 find v(xstage.gpn) at=297n
meas tran hq11 find v(xstage.xlog.xq1.qint) at=297n
meas tran hq01 find v(xstage.xlog.xq0.qint) at=297n
meas tran hop2 find v(voutp) at=347n
meas tran hon2 find v(voutn) at=347n
meas tran hsp2 find v(xstage.sp) at=347n
meas tran hsn2 find v(xstage.sn) at=347n
meas tran hcm2 find v(xstage.cmc) at=347n
meas tran hgnp2 find v(xstage.gnp) at=347n
meas tran hgnn2 find v(xstage.gnn) at=347n
meas tran hgpp2 find v(xstage.gpp) at=347n
meas tran hgpn2 find v(xstage.gpn) at=347n
meas tran hq12 find v(xstage.xlog.xq1.qint) at=347n
meas tran hq02 find v(xstage.xlog.xq0.qint) at=347n
meas tran hvdd find v(vdd) at=347n
let dbl1 = v(xload.xssp.ct) - v(xload.xssp.cb)
let dbl2 = v(xload.xsfp.ct) - v(xload.xsfp.cb)
let dbl3 = v(xload.xssn.ct) - v(xload.xssn.cb)
let dbl4 = v(xload.xsfn.ct) - v(xload.xsfn.cb)
meas tran b1s0 find dbl1 at=247n
meas tran b2s0 find dbl2 at=247n
meas tran b3s0 find dbl3 at=247n
meas tran b4s0 find dbl4 at=247n
meas tran b1s1 find dbl1 at=297n
meas tran b2s1 find dbl2 at=297n
meas tran b3s1 find dbl3 at=297n
meas tran b4s1 find dbl4 at=297n
meas tran b1s2 find dbl1 at=347n
meas tran b2s2 find dbl2 at=347n
meas tran b3s2 find dbl3 at=347n
meas tran b4s2 find dbl4 at=347n
set b0 = ( $&b1s0 $&b2s0 $&b3s0 $&b4s0 )
set b1 = ( $&b1s1 $&b2s1 $&b3s1 $&b4s1 )
set b2 = ( $&b1s2 $&b2s2 $&b3s2 $&b4s2 )
set s0 = ( $&hop0 $&hon0 $&hsp0 $&hsn0 $&hcm0 )
set s1 = ( $&hop1 $&hon1 $&hsp1 $&hsn1 $&hcm1 )
set s2 = ( $&hop2 $&hon2 $&hsp2 $&hsn2 $&hcm2 )
set g0 = ( $&hgnp0 $&hgnn0 $&hgpp0 $&hgpn0 $&hq10 $&hq00 )
set g1 = ( $&hgnp1 $&hgnn1 $&hgpp1 $&hgpn1 $&hq11 $&hq01 )
set g2 = ( $&hgnp2 $&hgnn2 $&hgpp2 $&hgpn2 $&hq12 $&hq02 )
set vdds = $&hvdd
setplot const
let vins = vector(3)
let vins[0] = 0
let vins[1] = 0.5
let vins[2] = -0.5
let gains = vector(3)
let k = 0
while k < 3
  let vi = vins[k]
  if k = 0
    set hops = $s0[1]
    set hons = $s0[2]
    set hsps = $s0[3]
    set hsns = $s0[4]
    set hcms = $s0[5]
    set bl1s = $b0[1]
    set bl2s = $b0[2]
    set bl3s = $b0[3]
    set bl4s = $b0[4]
    set gs = ( $g0 )
  end
  if k = 1
    set hops = $s1[1]
    set hons = $s1[2]
    set hsps = $s1[3]
    set hsns = $s1[4]
    set hcms = $s1[5]
    set bl1s = $b1[1]
    set bl2s = $b1[2]
    set bl3s = $b1[3]
    set bl4s = $b1[4]
    set gs = ( $g1 )
  end
  if k = 2
    set hops = $s2[1]
    set hons = $s2[2]
    set hsps = $s2[3]
    set hsns = $s2[4]
    set hcms = $s2[5]
    set bl1s = $b2[1]
    set bl2s = $b2[2]
    set bl3s = $b2[3]
    set bl4s = $b2[4]
    set gs = ( $g2 )
  end
  * --- the state's voltages as the operating point's first guess (.nodeset above), then the
  * --- linearisation: clocks held in p2, ties at 1 Gohm, the on switches' boost capacitors held
  alterparam ns_op = $hops
  alterparam ns_on = $hons
  alterparam ns_sp = $hsps
  alterparam ns_sn = $hsns
  alterparam ns_cm = $hcms
  alterparam ns_gnp = $gs[1]
  alterparam ns_gnn = $gs[2]
  alterparam ns_gpp = $gs[3]
  alterparam ns_gpn = $gs[4]
  reset
  alter vdq1 dc = $gs[5]
  alter rdq1 = 1e3
  alter vdq0 dc = $gs[6]
  alter rdq0 = 1e3
  alter @vp1[pulse] = [ 0 0 0 1e-10 1e-10 1e-6 2e-6 ]
  alter @vp1e[pulse] = [ 0 0 0 1e-10 1e-10 1e-6 2e-6 ]
  alter @vp2[pulse] = [ $vdds $vdds 0 1e-10 1e-10 1e-6 2e-6 ]
  alter @vp2e[pulse] = [ $vdds $vdds 0 1e-10 1e-10 1e-6 2e-6 ]
  alter rtp = 1e9
  alter rtn = 1e9
  alter rcp = 2e9
  alter rcn = 2e9
  alter rbl1 = 1
  alter rbl2 = 1
  alter rbl3 = 1
  alter rbl4 = 1
  alter vbl1 dc = $bl1s
  alter vbl2 dc = $bl2s
  alter vbl3 dc = $bl3s
  alter vbl4 dc = $bl4s
  let hdiff = $hops - $hons
  let hcmo = ($hops + $hons)/2
  set hdiffs = $&hdiff
  set hcmos = $&hcmo
  let tp = $hsps - $hops
  let tn = $hsns - $hons
  let tc = $hcms - $hcmos
  alter vtp dc = $&tp
  alter vtn dc = $&tn
  alter vtc dc = $&tc
  * --- gate and junction currents into the summing nodes and cmc (tens of pA) drop tens of mV
  * --- across the 1 Gohm ties: each tie source is set to the hold-state voltage less its own
  * --- resistor's drop, found by two operating points (a wrong source still shows as an error)
  repeat 2
    op
    let dp = v(tpa) - v(voutp)
    let dn = v(tna) - v(voutn)
    let dc = v(ocm) - (v(voutp) + v(voutn))/2
    let tp = $hsps - $hops - dp
    let tn = $hsns - $hons - dn
    let tc = $hcms - $hcmos - dc
    alter vtp dc = $&tp
    alter vtn dc = $&tn
    alter vtc dc = $&tc
    let dpm = 1000*dp
    let dnm = 1000*dn
    let dcm = 1000*dc
    set dpms = $&dpm
    set dnms = $&dnm
    set dcms = $&dcm
  end
  op
  echo "tie drops (leakage x 1 Gohm): summing nodes $dpms mV, $dnms mV; cmc $dcms mV"
  let hdiff = $hdiffs
  let hcmo = $hcmos
  let odiff = v(voutp) - v(voutn)
  let ocmo = (v(voutp) + v(voutn))/2
  let edm = 1000*(odiff - hdiff)
  let ecm = 1000*(ocmo - hcmo)
  echo "state vin = $&vi V: hold diff $&hdiff V, cm $&hcmo V; operating point diff $&odiff V, cm $&ocmo V"
  if k = 0
    echo "hold_diff_0_v = $&hdiff"
    echo "hold_cm_0_v = $&hcmo"
    echo "op_diff_0_v = $&odiff"
    echo "op_cm_0_v = $&ocmo"
  end
  if k = 1
    echo "hold_diff_p05_v = $&hdiff"
    echo "hold_cm_p05_v = $&hcmo"
    echo "op_diff_p05_v = $&odiff"
    echo "op_cm_p05_v = $&ocmo"
  end
  if k = 2
    echo "hold_diff_n05_v = $&hdiff"
    echo "hold_cm_n05_v = $&hcmo"
    echo "op_diff_n05_v = $&odiff"
    echo "op_cm_n05_v = $&ocmo"
  end
  if abs(edm) > 2 | abs(ecm) > 2
    echo "ERROR: operating point is $&edm mV (diff) and $&ecm mV (cm) from the hold state"
    let stop_no_such_vector = operating_point_off_the_hold_state
  end
  ac dec 10 5 20
  let a = (v(voutp) - v(voutn)) / (v(xstage.sn) - v(xstage.sp))
  let adb = db(a)
  let aph = 180/pi*cph(a)
  meas ac g find adb at=10
  meas ac gph find aph at=10
  if abs(gph) > 30
    echo "ERROR: the gain at 10 Hz has phase $&gph deg: wrong sign or the loop is open"
    let stop_no_such_vector = gain_sign_wrong
  end
  let gains[k] = g
  if k = 0
    echo "dc_gain_0_db = $&g"
  end
  if k = 1
    echo "dc_gain_p05_db = $&g"
  end
  if k = 2
    echo "dc_gain_n05_db = $&g"
  end
  let k = k + 1
end
let gmin = vecmin(gains)
echo "dc_gain_db = $&gmin"
.endc
.end
