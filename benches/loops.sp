* loops: stability of every feedback loop of the boosted amplifier, by Tian's probe
.include ../circuits/stage.spice

.include sources.inc
.include cal_off.inc
.options rshunt=1e11

* --- input through 50 ohm a side, D from the comparators: 0 V to 249 ns, +0.5 V to 299 ns, then
* --- -0.5 V (each step 1 ns after a p2 fall), as in ota_ac
Vinp vinp_s 0 PWL(0 0.55 249n 0.55 249.1n 0.80 299n 0.80 299.1n 0.30)
Rinp vinp_s vinp 50
Vinn vinn_s 0 PWL(0 0.55 249n 0.55 249.1n 0.30 299n 0.30 299.1n 0.80)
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
* --- the decision latches are closed in hold, and a closed latch is bistable at DC: gmin stepping
* --- found D = 0 in the full-scale states. Each hold state holds the latches' storage nodes at
* --- the transient's voltage through 1 kohm (open, 1e15 ohm, in the transient and in p1)
Vdq1 dq1 0 dc 0
Rdq1 dq1 xlog.xq1.qint 1e15
Vdq0 dq0 0 dc 0
Rdq0 dq0 xlog.xq0.qint 1e15

* the linearised states' operating points (each ac run's too) fail the direct Newton try and are
* found by dynamic gmin stepping from zero: gmin stepped by 1.5, not 10, takes 566 iterations in
* place of 1099 at tt; noopiter starts there. The KLU solver: figures within 1e-5 of the default
* solver's (tt, ss_cold)
* ngspice solves the operating point again in every ac run, even after an op of the same circuit
* (a direct try from that op fails too); keepopinfo keeps the first ac run's, so a state takes no
* op of its own beyond the tie passes
.options method=gear gminfactor=1.5 klu noopiter keepopinfo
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
+ v(rpd) v(rnd) v(rzd) v(xlog.xq1.qint) v(xlog.xq0.qint) v(oap) v(oan) v(bgnp) v(bgnn) v(bgpp) v(bgpn) i(vmp) i(vmn) i(vbnp) i(vbnn) i(vbpp) i(vbpn) i(vcx) v(cmg)

.control
* states: 0 hold at vin = 0 (D = 0), 1 p1 (outputs reset, Cf on the input side, next stage off;
* common-mode and booster loops only), 2 hold at vin = +0.5 V (D = +1, residue +0.5 V), 3 hold at
* vin = -0.5 V (D = -1); the hold states linearised as in ota_ac. Loops: 0 main, 1 boost_n,
* 2 boost_p; modes: 0 dm, 1 cm
* one warm-up transient of seven periods holds all four states: 19 ns into the fifth p1 (220 ns)
* and 19 ns after the fifth, sixth and seventh p2 rises (244, 294, 344 ns). A 0.5 ns step limit
* reads their voltages within 0.2 mV of a 50 ps one, the boost capacitors' within 1 mV.
tran 50p 344n 0 0.5n
set tplot = "$curplot"
* worst over the states, each row figure
set wmain = 1e9
set wcm = 1e9
set wbn = 1e9
set wbp = 1e9
set wbc = 1e9
set wdbn = 1e9
set wdbp = 1e9
foreach st 0 1 2 3
  setplot $tplot
  set hold = 1
  if $st = 0
    set thv = 244e-9
    set sfx = "0"
  end
  if $st = 1
    set hold = 0
    set thv = 220e-9
    set sfx = "p1"
  end
  if $st = 2
    set thv = 294e-9
    set sfx = "p05"
  end
  if $st = 3
    set thv = 344e-9
    set sfx = "n05"
  end
  * the state's figures start at values that fail every row they enter, and stay there if a run
  * or a measurement fails
  set pm00 = -999
  set pm01 = -999
  set pm10 = -999
  set pm11 = -999
  set pm20 = -999
  set pm21 = -999
  set fc00 = -1
  set fc10 = -1
  set fc20 = -1
  set fp2s = -1
  set betas = -1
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
  meas tran hrp find v(rpd) at=$thv
  meas tran hrn find v(rnd) at=$thv
  meas tran hrz find v(rzd) at=$thv
  meas tran hq1 find v(xlog.xq1.qint) at=$thv
  meas tran hq0 find v(xlog.xq0.qint) at=$thv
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
  set hrps = "$&hrp"
  set hrns = "$&hrn"
  set hrzs = "$&hrz"
  set hq1s = "$&hq1"
  set hq0s = "$&hq0"
  let tp = hsp - hop
  let tn = hsn - hon
  let tc = hcm - hcmo
  * the full-scale states start from the tie drops that the state at 0 ended with and take one
  * pass of the two below: their figures within 0.04 deg and 0.05 % of two passes from no drop
  * (tt, ss_cold)
  set warm = 0
  if $st > 1
    let tp = tp - $dps
    let tn = tn - $dns
    let tc = tc - $dcs
    set warm = 1
  end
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
  if $hold = 1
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
    alter vdq1 dc = $hq1s
    alter rdq1 = 1e3
    alter vdq0 dc = $hq0s
    alter rdq0 = 1e3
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
    alter vdq1 dc = 0
    alter rdq1 = 1e15
    alter vdq0 dc = 0
    alter rdq0 = 1e15
  end
  if $hold = 1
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
  * --- tie sources less their own resistor's drop (gate and junction currents, tens of pA: tens
  * --- of mV); the ac runs start from the corrected ties
  repeat 2
    if $warm = 1
      set warm = 0
    else
      op
      let dc = v(ocm) - (v(voutp) + v(voutn))/2
      let tc = $hcms - $hcmos - dc
      alter vtc dc = $&tc
      let dcm = 1000*dc
      if $hold = 1
        let dp = v(tpa) - v(voutp)
        let dn = v(tna) - v(voutn)
        let tp = $hsps - $hops - dp
        let tn = $hsns - $hons - dn
        alter vtp dc = $&tp
        alter vtn dc = $&tn
        let dpm = 1000*dp
        let dnm = 1000*dn
        if $st = 0
          set dps = "$&dp"
          set dns = "$&dn"
          set dcs = "$&dc"
        end
        echo "state $sfx: tie drops (leakage x 1 Gohm) summing nodes $&dpm mV, $&dnm mV; cmc $&dcm mV"
      else
        echo "state $sfx: tie drop (leakage x 1 Gohm) cmc $&dcm mV"
      end
    end
  end
  * --- probe runs; the state's operating point is checked on the first one's
  set opchk = 0
  foreach l 0 1 2
    foreach m 0 1
      set skip = 0
      if $hold = 0 & $l = 0 & $m = 0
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
        else
          alter $vsp acmag = 0.5
          alter $vsn acmag = $hs
        end
        ac dec 20 100k 20g
        set vplot = "$curplot"
        if $opchk = 0
          set opchk = 1
          * the plot before: this ac run's operating point
          setplot previous
          let odiff = v(voutp) - v(voutn)
          let ocmo = (v(voutp) + v(voutn))/2
          let edm = 1000*(odiff - $hdiffs)
          let ecm = 1000*(ocmo - $hcmos)
          echo "state $sfx: transient diff $hdiffs V, cm $hcmos V; operating point diff $&odiff V, cm $&ocmo V"
          if $hold = 1
            echo "hold_diff_{$sfx}_v = $hdiffs"
            echo "op_diff_{$sfx}_v = $&odiff"
          end
          echo "hold_cm_{$sfx}_v = $hcmos"
          echo "op_cm_{$sfx}_v = $&ocmo"
          if abs(edm) > 2 | abs(ecm) > 2
            echo "ERROR: operating point is $&edm mV (diff) and $&ecm mV (cm) from the state"
            let stop_no_such_vector = operating_point_off_the_state
          end
          * D as the comparators left it: the same reference switches selected
          let hv = $vdds/2
          let orp = v(rpd)
          let orn = v(rnd)
          let orz = v(rzd)
          echo "state $sfx: reference selection rpd rnd rzd $hrps $hrns $hrzs V, operating point $&orp $&orn $&orz V"
          if abs(orp - $hrps) > hv | abs(orn - $hrns) > hv | abs(orz - $hrzs) > hv
            echo "ERROR: the operating point selects other references than the state"
            let stop_no_such_vector = operating_point_off_the_state
          end
          setplot $vplot
        end
        if $single = 1
          let vx1 = v($xp)
          let ix1 = i($vsp)
          alter $vsp acmag = 0
          alter $isp acmag = 1
        else
          let vx1 = v($xp) + $sg*v($xn)
          let ix1 = i($vsp) + $sg*i($vsn)
          * beta: the feedback factor, summing-node difference over output difference
          if $hold = 1 & $l = 0 & $m = 0
            let beta_at = -1
            let fbk = mag((v(sn) - v(sp))/(v(voutp) - v(voutn)))
            meas ac beta_at find fbk at=1e6
            set betas = "$&beta_at"
          end
          alter $vsp acmag = 0
          alter $vsn acmag = 0
          alter $isp acmag = 0.5
          alter $isn acmag = $hs
        end
        ac dec 20 100k 20g
        alter $isp acmag = 0
        if $single = 1
          let vx2 = v($xp)
          let ix2 = i($vsp)
        else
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
        * a measurement that finds no crossing keeps these, which fail every row they enter
        let fc = -1
        let phc = -1179
        let fp2 = -1
        meas ac tlow find tdb at=1e5
        meas ac fc when tdb=0 fall=1
        meas ac phc find tph when tdb=0 fall=1
        let pm = 180 + phc
        let fcm = fc/1e6
        echo "loop $l mode $m state $sfx: loop gain at 100 kHz $&tlow dB, crossover $&fcm MHz, margin $&pm deg"
        set pm{$l}{$m} = "$&pm"
        set fc{$l}{$m} = "$&fc"
        * the main loop's second pole: its phase at -135 deg
        if $hold = 1 & $l = 0 & $m = 0
          meas ac fp2 when tph=-135 fall=1
          set fp2s = "$&fp2"
        end
        * the hold states' differential loop gains, for the datasheet's plot (doc/plot_loops.py
        * reads the state at 0; the full-scale states' files carry their suffix)
        if $hold = 1 & $m = 0
          set wr_singlescale
          set wr_vecnames
          if $st = 0
            set fsx = ""
          else
            set fsx = "_{$sfx}"
          end
          if $l = 0
            wrdata loop_main{$fsx}.txt tdb tph
          end
          if $l = 1
            wrdata loop_boost_n{$fsx}.txt tdb tph
          end
          if $l = 2
            wrdata loop_boost_p{$fsx}.txt tdb tph
          end
        end
      end
    end
  end
  * -------------------------------------------------------------- the state's figures
  if $hold = 1
    echo "pm_main_{$sfx}_deg = $pm00"
    echo "pm_cm_{$sfx}_deg = $pm01"
  end
  echo "pm_boost_n_{$sfx}_deg = $pm10"
  echo "pm_boost_p_{$sfx}_deg = $pm20"
  echo "pm_boost_n_cm_{$sfx}_deg = $pm11"
  echo "pm_boost_p_cm_{$sfx}_deg = $pm21"
  if $hold = 0
    echo "pm_cm_p1_deg = $pm01"
  end
  * each margin the lowest of the states so far
  let a = $wcm
  let b = $pm01
  if b < a
    set wcm = "$pm01"
  end
  let a = $wbn
  let b = $pm10
  if b < a
    set wbn = "$pm10"
  end
  let a = $wbp
  let b = $pm20
  if b < a
    set wbp = "$pm20"
  end
  let a = $wbc
  let b = $pm11
  if b < a
    set wbc = "$pm11"
  end
  let a = $wbc
  let b = $pm21
  if b < a
    set wbc = "$pm21"
  end
  if $hold = 1
    let a = $wmain
    let b = $pm00
    if b < a
      set wmain = "$pm00"
    end
    * each booster's unity-gain frequency above this state's closed-loop bandwidth and below its
    * second pole
    let fcl = $fc00
    let fp2 = $fp2s
    let fubn = $fc10
    let fubp = $fc20
    let fclm = fcl/1e6
    let fp2m = fp2/1e6
    let fubnm = fubn/1e6
    let fubpm = fubp/1e6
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
    echo "beta_{$sfx} = $betas"
    echo "f_cl_{$sfx}_mhz = $&fclm"
    echo "f_p2_{$sfx}_mhz = $&fp2m"
    echo "f_ub_n_{$sfx}_mhz = $&fubnm"
    echo "f_ub_p_{$sfx}_mhz = $&fubpm"
    echo "doublet_n_{$sfx} = $&dbn"
    echo "doublet_p_{$sfx} = $&dbp"
    let a = $wdbn
    if dbn < a
      set wdbn = "$&dbn"
    end
    let a = $wdbp
    if dbp < a
      set wdbp = "$&dbp"
    end
    * the datasheet's figures: the state at 0
    if $st = 0
      set beta0 = "$betas"
      set fcl0 = "$&fclm"
      set fp20 = "$&fp2m"
      set fubn0 = "$&fubnm"
      set fubp0 = "$&fubpm"
    end
  end
end
* ---------------------------------------------------------------- figures
echo "beta = $beta0"
echo "f_cl_mhz = $fcl0"
echo "f_p2_mhz = $fp20"
echo "f_ub_n_mhz = $fubn0"
echo "f_ub_p_mhz = $fubp0"
* each row the worst of the three hold states, the margins of the common-mode and booster loops
* of the p1 state too
echo "pm_main_deg = $wmain"
echo "pm_cm_deg = $wcm"
echo "pm_boost_n_deg = $wbn"
echo "pm_boost_p_deg = $wbp"
echo "pm_boost_cm_deg = $wbc"
echo "doublet_n = $wdbn"
echo "doublet_p = $wdbp"
.endc
.end
