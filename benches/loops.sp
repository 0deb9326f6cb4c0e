* loops: stability of every feedback loop of the boosted amplifier, by Tian's probe
.include ../circuits/stage.spice

.include sources.inc
.include cal_off.inc
.options rshunt=1e11

* --- input vin = 0 through 50 ohm a side (D = 0 from the comparators)
Vinp vinp_s 0 0.55
Rinp vinp_s vinp 50
Vinn vinn_s 0 0.55
Rinn vinn_s vinn 50

* --- the stage's own cells, wired as in stage.spice, with a Tian probe pair at each break:
* --- between the ota's outputs and the residue nets, and between each booster's outputs (bnp,
* --- bnn, bpp, bpn) and the cascode gates they drive (gnp, gnn, gpp, gpn), which the stage joins
XOTA sn sp oap oan cmc cmg vcm p1d p1b p2d p2b bgnp bgnn gnp gnn bgpp bgpn gpp gpn
+ vbn vxn vbp vxp vbnb vbpb vcnb vcpb vdd vss ota
XBIAS ibias trim2 trim1 trim0 vbn vxn vbp vxp vbnb vbpb vcnb vcpb vdd vss bias
XMDAC vinp vinn sp sn voutp voutn vrefp vrefn vcm vcmi p1d p1b p1ed p2d p2b
+ rpd rpdb rnd rndb rzd rzdb vdd vss mdac
XSUB vinp vinn vrefp vrefn clkc c1 c0 vdd vss subadc
XLOG p1 p1e p2 c1 c0 cal_en cal_d1 cal_d0 p1d p1b p1ed p2d p2b clkc d1 d0
+ rpd rpdb rnd rndb rzd rzdb vdd vss logic
* next stage: samples on p2 (its p2e), holds on p1
XLOAD voutp voutn vrefp vrefn vcm vcmi p2 p2e p1 vddl vss stage_load
* probes, a series source and a shunt current source at each break: main outputs, boost_n
* outputs, boost_p outputs
Vmp oap voutp dc 0 ac 0
Vmn oan voutn dc 0 ac 0
Imp 0 oap dc 0 ac 0
Imn 0 oan dc 0 ac 0
Vbnp bgnp gnp dc 0 ac 0
Vbnn bgnn gnn dc 0 ac 0
Ibnp 0 bgnp dc 0 ac 0
Ibnn 0 bgnn dc 0 ac 0
Vcx cmc cmg dc 0 ac 0
Icx 0 cmc dc 0 ac 0
Vbpp bgpp gpp dc 0 ac 0
Vbpn bgpn gpn dc 0 ac 0
Ibpp 0 bgpp dc 0 ac 0
Ibpn 0 bgpn dc 0 ac 0

* --- linearising ties (open in the transient): summing nodes to their outputs, cmc to the
* --- output common mode, 1 Gohm each with the hold-state voltages
Vtp sp tpa dc 0
Rtp tpa voutp 1e15
Vtn sn tna dc 0
Rtn tna voutn 1e15
Rcp voutp ocm 1e15
Rcn voutn ocm 1e15
Vtc cmc ocm dc 0
* --- bootstrapped switches that are on in a state (the next stage's in hold, this stage's in p1)
* --- have boost capacitors open at DC: the linearised state holds each one at the transient's
* --- voltage through 1 ohm (open, 1e15 ohm, in the transient)
Vbl1 xload.xssp.ct bl1 dc 0
Rbl1 bl1 xload.xssp.cb 1e15
Vbl2 xload.xsfp.ct bl2 dc 0
Rbl2 bl2 xload.xsfp.cb 1e15
Vbl3 xload.xssn.ct bl3 dc 0
Rbl3 bl3 xload.xssn.cb 1e15
Vbl4 xload.xsfn.ct bl4 dc 0
Rbl4 bl4 xload.xsfn.cb 1e15
Vbs1 xmdac.xssp.ct bs1 dc 0
Rbs1 bs1 xmdac.xssp.cb 1e15
Vbs2 xmdac.xsfp.ct bs2 dc 0
Rbs2 bs2 xmdac.xsfp.cb 1e15
Vbs3 xmdac.xssn.ct bs3 dc 0
Rbs3 bs3 xmdac.xssn.cb 1e15
Vbs4 xmdac.xsfn.ct bs4 dc 0
Rbs4 bs4 xmdac.xsfn.cb 1e15

* the linearised states' operating points (each ac run's too) fail the direct Newton try and are
* found by dynamic gmin stepping from zero: gmin stepped by 1.5, not 10, takes 566 iterations in
* place of 1099 at tt; noopiter starts there. The KLU solver: figures within 1e-5 of the default
* solver's (tt, ss_cold)
.options method=gear gminfactor=1.5 klu noopiter
* first guess of every operating point: the state being linearised (set per state by
* alterparam; the defaults serve the transient's first point)
* The boosters' outputs (the cascode gates) are in it too: without them the p1 state's operating
* point found no solution at ss, 1.08 V, 85 C and at ff with wcs passives, 1.32 V, -20 C.
.param ns_op=0.55 ns_on=0.55 ns_sp=0.35 ns_sn=0.35 ns_cm=0.36
.param ns_gnp=0.7 ns_gnn=0.7 ns_gpp=0.5 ns_gpn=0.5
.nodeset v(voutp)={ns_op} v(voutn)={ns_on} v(sp)={ns_sp} v(sn)={ns_sn} v(cmc)={ns_cm}
+ v(gnp)={ns_gnp} v(gnn)={ns_gnn} v(gpp)={ns_gpp} v(gpn)={ns_gpn}
* the CMFB's control node starts near vbn; its refresh caps start empty (an .ic on those isolated
* nodes stopped the first operating point) and the five periods before the states let it settle
.ic v(cmc)={vbn_ic} v(sp)=0.35 v(sn)=0.35 v(voutp)=0.55 v(voutn)=0.55
.save v(voutp) v(voutn) v(sp) v(sn) v(cmc) v(vdd) v(tpa) v(tna) v(ocm)
+ v(xload.xssp.ct) v(xload.xssp.cb) v(xload.xsfp.ct) v(xload.xsfp.cb) v(xload.xssn.ct) v(xload.xssn.cb) v(xload.xsfn.ct) v(xload.xsfn.cb) v(xmdac.xssp.ct) v(xmdac.xssp.cb) v(xmdac.xsfp.ct) v(xmdac.xsfp.cb) v(xmdac.xssn.ct) v(xmdac.xssn.cb) v(xmdac.xsfn.ct) v(xmdac.xsfn.cb)
+ v(oap) v(oan) v(bgnp) v(bgnn) v(bgpp) v(bgpn) i(vmp) i(vmn) i(vbnp) i(vbnn) i(vbpp) i(vbpn) i(vcx) v(cmg)

.control
* states: 0 hold (p2, D = 0, vin = 0; linearised as in ota_ac), 1 p1 (outputs reset, Cf on the
* input side, next stage off; common-mode and booster loops only); loops: 0 main, 1 boost_n,
* 2 boost_p; modes: 0 dm, 1 cm
* one warm-up transient of five periods holds both states: 19 ns into the fifth p1 (220 ns) and
* 19 ns after the fifth p2 rise (244 ns). A 0.5 ns step limit reads their voltages within 0.2 mV
* of a 50 ps one, the boost capacitors' within 1 mV.
tran 50p 244n 0 0.5n
set tplot = "$curplot"
foreach st 0 1
  setplot $tplot
  if $st = 0
    set thv = 244e-9
  else
    set thv = 220e-9
  end
  meas tran hop find v(voutp) at=$thv
  meas tran hon find v(voutn) at=$thv
  meas tran hsp find v(sp) at=$thv
  meas tran hsn find v(sn) at=$thv
  meas tran hcm find v(cmc) at=$thv
  meas tran hvdd find v(vdd) at=$thv
  meas tran hgnp find v(bgnp) at=$thv
  meas tran hgnn find v(bgnn) at=$thv
  meas tran hgpp find v(bgpp) at=$thv
  meas tran hgpn find v(bgpn) at=$thv
  let dbl1 = v(xload.xssp.ct) - v(xload.xssp.cb)
  meas tran mbl1 find dbl1 at=$thv
  set tbl1 = $&mbl1
  let dbl2 = v(xload.xsfp.ct) - v(xload.xsfp.cb)
  meas tran mbl2 find dbl2 at=$thv
  set tbl2 = $&mbl2
  let dbl3 = v(xload.xssn.ct) - v(xload.xssn.cb)
  meas tran mbl3 find dbl3 at=$thv
  set tbl3 = $&mbl3
  let dbl4 = v(xload.xsfn.ct) - v(xload.xsfn.cb)
  meas tran mbl4 find dbl4 at=$thv
  set tbl4 = $&mbl4
  let dbs1 = v(xmdac.xssp.ct) - v(xmdac.xssp.cb)
  meas tran mbs1 find dbs1 at=$thv
  set tbs1 = $&mbs1
  let dbs2 = v(xmdac.xsfp.ct) - v(xmdac.xsfp.cb)
  meas tran mbs2 find dbs2 at=$thv
  set tbs2 = $&mbs2
  let dbs3 = v(xmdac.xssn.ct) - v(xmdac.xssn.cb)
  meas tran mbs3 find dbs3 at=$thv
  set tbs3 = $&mbs3
  let dbs4 = v(xmdac.xsfn.ct) - v(xmdac.xsfn.cb)
  meas tran mbs4 find dbs4 at=$thv
  set tbs4 = $&mbs4
  let hcmo = (hop + hon)/2
  let hdiff = hop - hon
  set hops = "$&hop"
  set hons = "$&hon"
  set hsps = "$&hsp"
  set hsns = "$&hsn"
  set hcms = "$&hcm"
  set hgnps = "$&hgnp"
  set hgnns = "$&hgnn"
  set hgpps = "$&hgpp"
  set hgpns = "$&hgpn"
  set hcmos = "$&hcmo"
  set hdiffs = "$&hdiff"
  set vdds = "$&hvdd"
  let tp = hsp - hop
  let tn = hsn - hon
  let tc = hcm - hcmo
  set tps = "$&tp"
  set tns = "$&tn"
  set tcs = "$&tc"
  * --- the state's voltages as the operating point's first guess (.nodeset), then a fresh circuit
  alterparam ns_op = $hops
  alterparam ns_on = $hons
  alterparam ns_sp = $hsps
  alterparam ns_sn = $hsns
  alterparam ns_cm = $hcms
  alterparam ns_gnp = $hgnps
  alterparam ns_gnn = $hgnns
  alterparam ns_gpp = $hgpps
  alterparam ns_gpn = $hgpns
  reset
  * --- hold the clocks in this state and tie the capacitive nodes
  * the boost-capacitor ties of the switches that are on in this state
  if $st = 0
    alter vbl1 dc = $tbl1
    alter rbl1 = 1
    alter vbl2 dc = $tbl2
    alter rbl2 = 1
    alter vbl3 dc = $tbl3
    alter rbl3 = 1
    alter vbl4 dc = $tbl4
    alter rbl4 = 1
    alter vbs1 dc = 0
    alter rbs1 = 1e15
    alter vbs2 dc = 0
    alter rbs2 = 1e15
    alter vbs3 dc = 0
    alter rbs3 = 1e15
    alter vbs4 dc = 0
    alter rbs4 = 1e15
  else
    alter vbs1 dc = $tbs1
    alter rbs1 = 1
    alter vbs2 dc = $tbs2
    alter rbs2 = 1
    alter vbs3 dc = $tbs3
    alter rbs3 = 1
    alter vbs4 dc = $tbs4
    alter rbs4 = 1
    alter vbl1 dc = 0
    alter rbl1 = 1e15
    alter vbl2 dc = 0
    alter rbl2 = 1e15
    alter vbl3 dc = 0
    alter rbl3 = 1e15
    alter vbl4 dc = 0
    alter rbl4 = 1e15
  end
  if $st = 0
    alter @vp1[pulse] = [ 0 0 0 1e-10 1e-10 1e-6 2e-6 ]
    alter @vp1e[pulse] = [ 0 0 0 1e-10 1e-10 1e-6 2e-6 ]
    alter @vp2[pulse] = [ $vdds $vdds 0 1e-10 1e-10 1e-6 2e-6 ]
    alter @vp2e[pulse] = [ $vdds $vdds 0 1e-10 1e-10 1e-6 2e-6 ]
    alter vtp dc = $tps
    alter vtn dc = $tns
    alter rtp = 1e9
    alter rtn = 1e9
  else
    alter @vp1[pulse] = [ $vdds $vdds 0 1e-10 1e-10 1e-6 2e-6 ]
    alter @vp1e[pulse] = [ $vdds $vdds 0 1e-10 1e-10 1e-6 2e-6 ]
    alter @vp2[pulse] = [ 0 0 0 1e-10 1e-10 1e-6 2e-6 ]
    alter @vp2e[pulse] = [ 0 0 0 1e-10 1e-10 1e-6 2e-6 ]
  end
  alter vtc dc = $tcs
  alter rcp = 2e9
  alter rcn = 2e9
  * --- tie sources less their own resistor's drop (gate and junction currents), two passes
  repeat 2
    op
    let dc = v(ocm) - (v(voutp) + v(voutn))/2
    let tc = $hcms - $hcmos - dc
    alter vtc dc = $&tc
    if $st = 0
      let dp = v(tpa) - v(voutp)
      let dn = v(tna) - v(voutn)
      let tp = $hsps - $hops - dp
      let tn = $hsns - $hons - dn
      alter vtp dc = $&tp
      alter vtn dc = $&tn
    end
  end
  op
  let odiff = v(voutp) - v(voutn)
  let ocmo = (v(voutp) + v(voutn))/2
  let edm = 1000*(odiff - $hdiffs)
  let ecm = 1000*(ocmo - $hcmos)
  echo "state $st: transient diff $hdiffs V, cm $hcmos V; operating point diff $&odiff V, cm $&ocmo V"
  if abs(edm) > 2 | abs(ecm) > 2
    echo "ERROR: operating point is $&edm mV (diff) and $&ecm mV (cm) from the state"
    let stop_no_such_vector = operating_point_off_the_state
  end
  if $st = 0
    echo "op_diff_hold_v = $&odiff"
    echo "op_cm_hold_v = $&ocmo"
  else
    echo "op_cm_p1_v = $&ocmo"
  end
  * --- probe runs
  foreach l 0 1 2
    foreach m 0 1
      set skip = 0
      if $st = 1 & $l = 0 & $m = 0
        set skip = 1
      end
      if $skip = 0
        * the p and n probes of a pair driven against each other (dm) or together (cm)
        if $m = 0
          set sg = -1
          set hs = -0.5
        else
          set sg = 1
          set hs = 0.5
        end
        * the main amplifier's common-mode loop (CMFB) breaks at cmc, one probe, not a pair
        set single = 0
        if $l = 0 & $m = 1
          set single = 1
          set vsp = vcx
          set isp = icx
          set xp = cmc
        end
        if $l = 0 & $m = 0
          set vsp = vmp
          set vsn = vmn
          set isp = imp
          set isn = imn
          set xp = oap
          set xn = oan
        end
        if $l = 1
          set vsp = vbnp
          set vsn = vbnn
          set isp = ibnp
          set isn = ibnn
          set xp = bgnp
          set xn = bgnn
        end
        if $l = 2
          set vsp = vbpp
          set vsn = vbpn
          set isp = ibpp
          set isn = ibpn
          set xp = bgpp
          set xn = bgpn
        end
        * voltage injection, then current injection
        if $single = 1
          alter $vsp acmag = 1
          ac dec 20 100k 20g
          let vx1 = v($xp)
          let ix1 = i($vsp)
          set vplot = "$curplot"
          alter $vsp acmag = 0
          alter $isp acmag = 1
          ac dec 20 100k 20g
          alter $isp acmag = 0
          let vx2 = v($xp)
          let ix2 = i($vsp)
        else
          alter $vsp acmag = 0.5
          alter $vsn acmag = $hs
          ac dec 20 100k 20g
          let vx1 = v($xp) + $sg*v($xn)
          let ix1 = i($vsp) + $sg*i($vsn)
          set vplot = "$curplot"
          * beta: the feedback factor, summing-node difference over output difference
          if $st = 0 & $l = 0 & $m = 0
            let fbk = mag((v(sn) - v(sp))/(v(voutp) - v(voutn)))
            meas ac beta_at find fbk at=1e6
            set betas = "$&beta_at"
          end
          alter $vsp acmag = 0
          alter $vsn acmag = 0
          alter $isp acmag = 0.5
          alter $isn acmag = $hs
          ac dec 20 100k 20g
          alter $isp acmag = 0
          alter $isn acmag = 0
          let vx2 = v($xp) + $sg*v($xn)
          let ix2 = i($vsp) + $sg*i($vsn)
        end
        let vx1 = {$vplot}.vx1
        let ix1 = {$vplot}.ix1
        * loop gain, T > 0 at low frequency for negative feedback
        let t = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
        let tdb = db(t)
        let tph = 180/pi*cph(t)
        meas ac tlow find tdb at=1e5
        meas ac fc when tdb=0 fall=1
        meas ac phc find tph when tdb=0 fall=1
        let pm = 180 + phc
        let fcm = fc/1e6
        echo "loop $l mode $m state $st: loop gain at 100 kHz $&tlow dB, crossover $&fcm MHz, margin $&pm deg"
        set pm{$st}{$l}{$m} = "$&pm"
        set fc{$st}{$l}{$m} = "$&fc"
        * the main loop's second pole: its phase at -135 deg
        if $st = 0 & $l = 0 & $m = 0
          meas ac fp2 when tph=-135 fall=1
          set fp2s = "$&fp2"
        end
        * the hold state's differential loop gains, for the datasheet's plot (doc/plot_loops.py)
        if $st = 0 & $m = 0
          set wr_singlescale
          set wr_vecnames
          if $l = 0
            wrdata loop_main.txt tdb tph
          end
          if $l = 1
            wrdata loop_boost_n.txt tdb tph
          end
          if $l = 2
            wrdata loop_boost_p.txt tdb tph
          end
        end
      end
    end
  end
end
* ---------------------------------------------------------------- figures
let fcl = $fc000
let fp2 = $fp2s
let fubn = $fc010
let fubp = $fc020
let fclm = fcl/1e6
let fp2m = fp2/1e6
let fubnm = fubn/1e6
let fubpm = fubp/1e6
echo "pm_main_deg = $pm000"
echo "beta = $betas"
echo "f_cl_mhz = $&fclm"
echo "f_p2_mhz = $&fp2m"
echo "f_ub_n_mhz = $&fubnm"
echo "f_ub_p_mhz = $&fubpm"
echo "pm_cm_hold_deg = $pm001"
echo "pm_cm_p1_deg = $pm101"
echo "pm_boost_n_hold_deg = $pm010"
echo "pm_boost_n_p1_deg = $pm110"
echo "pm_boost_p_hold_deg = $pm020"
echo "pm_boost_p_p1_deg = $pm120"
echo "pm_boost_n_cm_hold_deg = $pm011"
echo "pm_boost_n_cm_p1_deg = $pm111"
echo "pm_boost_p_cm_hold_deg = $pm021"
echo "pm_boost_p_cm_p1_deg = $pm121"
* each margin the lower of the hold and p1 states
let a = $pm001
let b = $pm101
let pmcm = a
if b < a
  let pmcm = b
end
let a = $pm010
let b = $pm110
let pmbn = a
if b < a
  let pmbn = b
end
let a = $pm020
let b = $pm120
let pmbp = a
if b < a
  let pmbp = b
end
let pmbc = $pm011
let a = $pm111
if a < pmbc
  let pmbc = a
end
let a = $pm021
if a < pmbc
  let pmbc = a
end
let a = $pm121
if a < pmbc
  let pmbc = a
end
echo "pm_cm_deg = $&pmcm"
echo "pm_boost_n_deg = $&pmbn"
echo "pm_boost_p_deg = $&pmbp"
echo "pm_boost_cm_deg = $&pmbc"
* each booster's unity-gain frequency above the closed-loop bandwidth and below the second pole
let a = fubn/fcl
let b = fp2/fubn
let dbn = a
if b < a
  let dbn = b
end
let a = fubp/fcl
let b = fp2/fubp
let dbp = a
if b < a
  let dbp = b
end
echo "doublet_n = $&dbn"
echo "doublet_p = $&dbp"
.endc
.end
