* noise: input-referred noise of the stage at the header's temperature, 85 C or -20 C (design-review F9, F16, F20)
* An estimate from .noise in two states that one transient reaches: ngspice has no periodic noise
* analysis and its devices are silent in transient. noise_uv = sqrt(sampled^2 + hold^2).
.include ../circuits/stage.spice
.include stage_tb.inc
.include cal_off.inc

* --- input at vin = 0, through 50 ohm a side (ac 1: the noise runs' input; off for the C_tot run)
Vinp vinp_s 0 dc 0.55 ac 1
Rinp vinp_s vinp 50
Vinn vinn_s 0 dc 0.55
Rinn vinn_s vinn 50

* --- linearising ties: open (1e15 ohm) in the transient, 1 Gohm (2 x 2 Gohm for the common mode)
* --- for the operating point and the noise runs, in series with the voltage the transient left:
* --- cmc to the output common mode, and in hold each summing node to its own output, so every
* --- loop is closed at DC and open above 1 kHz; the clocks are held at the state's levels
* --- (noisy=0: the ties are the bench's linearisation, not part of the stage, and make no noise)
Vtp xstage.sp tpa dc 0
Rtp tpa voutp 1e15 noisy=0
Vtn xstage.sn tna dc 0
Rtn tna voutn 1e15 noisy=0
Rcp voutp ocm 1e15 noisy=0
Rcn voutn ocm 1e15 noisy=0
Vtc xstage.cmc ocm dc 0
* --- bootstrapped switches that are on in a state (this stage's in p1, the next stage's in hold)
* --- have boost capacitors open at DC: the linearised state holds each one at the transient's
* --- voltage through 1 ohm (open, 1e15 ohm, in the transient; noisy=0: part of the linearisation)
Vbs1 xstage.xmdac.xssp.ct bs1 dc 0
Rbs1 bs1 xstage.xmdac.xssp.cb 1e15 noisy=0
Vbs2 xstage.xmdac.xsfp.ct bs2 dc 0
Rbs2 bs2 xstage.xmdac.xsfp.cb 1e15 noisy=0
Vbs3 xstage.xmdac.xssn.ct bs3 dc 0
Rbs3 bs3 xstage.xmdac.xssn.cb 1e15 noisy=0
Vbs4 xstage.xmdac.xsfn.ct bs4 dc 0
Rbs4 bs4 xstage.xmdac.xsfn.cb 1e15 noisy=0
Vbl1 xload.xssp.ct bl1 dc 0
Rbl1 bl1 xload.xssp.cb 1e15 noisy=0
Vbl2 xload.xsfp.ct bl2 dc 0
Rbl2 bl2 xload.xsfp.cb 1e15 noisy=0
Vbl3 xload.xssn.ct bl3 dc 0
Rbl3 bl3 xload.xssn.cb 1e15 noisy=0
Vbl4 xload.xsfn.ct bl4 dc 0
Rbl4 bl4 xload.xsfn.cb 1e15 noisy=0

* --- the noiseless charge probe of the sampled part: the sample is the charge p1e freezes on each
* --- summing node, q = C_tot v(sp) - Cs v(bsp) - Cf v(bfp), over Cs + Cf; with Cs = Cf the probe
* --- forms k v(sp) - (v(bsp) + v(bfp))/2, k = C_tot/(Cs + Cf), set once both are read
Eqp1 qp1 0 xstage.sp 0 1
Eqp2 qp2 qp1 xstage.xmdac.bsp 0 -0.5
Eqp3 qp qp2 xstage.xmdac.bfp 0 -0.5
Eqn1 qn1 0 xstage.sn 0 1
Eqn2 qn2 qn1 xstage.xmdac.bsn 0 -0.5
Eqn3 qn qn2 xstage.xmdac.bfn 0 -0.5
* --- ac current into the vinp side's summing node for C_tot (no dc, no noise)
Iqc 0 xstage.sp dc 0 ac 0

* noopiter: every operating point of a linearised state needs gmin stepping (the plain Newton
* run from the first guess fails after its 100 iterations), so it starts there (the same figures,
* 1.4 s less an operating point), stepped by 1.5 in place of 10 (the same figures; 116 s against 135 s at tt, 27 C).
* ngspice's KLU solver has no .noise, and one session keeps one solver: the default solver here.
.options method=gear noopiter gminfactor=1.5
* first guess of every operating point: the state being linearised (set per state by
* alterparam; the defaults serve the transients' first points), the four booster outputs among
* them: high-gain nodes that Newton otherwise has to find from nothing (at ss, -20 C with
* smaller capacitors the sampled state's op once failed every stepping without them)
.param ns_op=0.55 ns_on=0.55 ns_sp=0.35 ns_sn=0.35 ns_cm=0.36
.param ns_gnp=0.55 ns_gnn=0.55 ns_gpp=0.40 ns_gpn=0.40
.nodeset v(voutp)={ns_op} v(voutn)={ns_on} v(xstage.sp)={ns_sp} v(xstage.sn)={ns_sn} v(xstage.cmc)={ns_cm}
+ v(xstage.gnp)={ns_gnp} v(xstage.gnn)={ns_gnn} v(xstage.gpp)={ns_gpp} v(xstage.gpn)={ns_gpn}

.control
* ===== one transient of ten periods and a half (to 494 ns), which both states are read from:
* the sampled (p1) state 20 ns into the tenth p1 (t = 471 ns), the hold state at vin = 0 19 ns into
* the tenth p2 (t = 494 ns); ten periods let the switched-capacitor CMFB reach its steady common
* mode from the bench's start (at ss, -20 C the output common mode still moves by a quarter of
* its last step each period: seven periods read it 2 mV off and the hold noise 1 % high). The
* states are read, not settled through: a 0.5 ns step (from 50 ps) reads them within 0.6 mV and
* the noise within 0.03 uV (tt and ss_cold, 85 C: 218.30 and 224.86 uV), at half the CPU time.
* The analyses after it open plots of their own, so every number the later parts need is kept as
* a string.
save v(voutp) v(voutn) v(xstage.cmc) v(xstage.gnp) v(xstage.gnn) v(xstage.gpp) v(xstage.gpn) v(vdd) v(xstage.xmdac.xssp.ct) v(xstage.xmdac.xssp.cb) v(xstage.xmdac.xsfp.ct) v(xstage.xmdac.xsfp.cb) v(xstage.xmdac.xssn.ct) v(xstage.xmdac.xssn.cb) v(xstage.xmdac.xsfn.ct) v(xstage.xmdac.xsfn.cb) v(xstage.sp) v(xstage.sn) v(xload.xssp.ct) v(xload.xssp.cb) v(xload.xsfp.ct) v(xload.xsfp.cb) v(xload.xssn.ct) v(xload.xssn.cb) v(xload.xsfn.ct) v(xload.xsfn.cb)
tran 0.5n 494n
meas tran s_op find v(voutp) at=471n
meas tran s_on find v(voutn) at=471n
meas tran s_cm find v(xstage.cmc) at=471n
meas tran s_gnp find v(xstage.gnp) at=471n
meas tran s_gnn find v(xstage.gnn) at=471n
meas tran s_gpp find v(xstage.gpp) at=471n
meas tran s_gpn find v(xstage.gpn) at=471n
meas tran s_vdd find v(vdd) at=471n
let dbs1 = v(xstage.xmdac.xssp.ct) - v(xstage.xmdac.xssp.cb)
meas tran mbs1 find dbs1 at=471n
set tbs1 = $&mbs1
let dbs2 = v(xstage.xmdac.xsfp.ct) - v(xstage.xmdac.xsfp.cb)
meas tran mbs2 find dbs2 at=471n
set tbs2 = $&mbs2
let dbs3 = v(xstage.xmdac.xssn.ct) - v(xstage.xmdac.xssn.cb)
meas tran mbs3 find dbs3 at=471n
set tbs3 = $&mbs3
let dbs4 = v(xstage.xmdac.xsfn.ct) - v(xstage.xmdac.xsfn.cb)
meas tran mbs4 find dbs4 at=471n
set tbs4 = $&mbs4
let s_cmo = (s_op + s_on)/2
let tc = s_cm - s_cmo
set s_cmos = $&s_cmo
set s_vdds = $&s_vdd
set s_tcs = $&tc
meas tran h_op find v(voutp) at=494n
meas tran h_on find v(voutn) at=494n
meas tran h_sp find v(xstage.sp) at=494n
meas tran h_sn find v(xstage.sn) at=494n
meas tran h_cm find v(xstage.cmc) at=494n
meas tran h_gnp find v(xstage.gnp) at=494n
meas tran h_gnn find v(xstage.gnn) at=494n
meas tran h_gpp find v(xstage.gpp) at=494n
meas tran h_gpn find v(xstage.gpn) at=494n
meas tran h_vdd find v(vdd) at=494n
let dbl1 = v(xload.xssp.ct) - v(xload.xssp.cb)
meas tran mbl1 find dbl1 at=494n
set tbl1 = $&mbl1
let dbl2 = v(xload.xsfp.ct) - v(xload.xsfp.cb)
meas tran mbl2 find dbl2 at=494n
set tbl2 = $&mbl2
let dbl3 = v(xload.xssn.ct) - v(xload.xssn.cb)
meas tran mbl3 find dbl3 at=494n
set tbl3 = $&mbl3
let dbl4 = v(xload.xsfn.ct) - v(xload.xsfn.cb)
meas tran mbl4 find dbl4 at=494n
set tbl4 = $&mbl4
let h_diff = h_op - h_on
let h_cmo = (h_op + h_on)/2
let tp = h_sp - h_op
let tn = h_sn - h_on
let tc = h_cm - h_cmo
set h_diffs = $&h_diff
set h_cmos = $&h_cmo
set h_tp0 = $&tp
set h_tn0 = $&tn
set h_tc0 = $&tc
set h_vdds = $&h_vdd
set h_op_s = $&h_op
set h_on_s = $&h_on
set h_sp_s = $&h_sp
set h_sn_s = $&h_sn
set h_cm_s = $&h_cm
set h_gnp_s = $&h_gnp
set h_gnn_s = $&h_gnn
set h_gpp_s = $&h_gpp
set h_gpn_s = $&h_gpn
* ===== sampled part: the p1 sampling network 20 ns into the tenth p1 (t = 471 ns)
* the state's voltages as the operating point's first guess (.nodeset), then a fresh circuit
alterparam ns_op = $&s_op
alterparam ns_on = $&s_on
alterparam ns_cm = $&s_cm
alterparam ns_gnp = $&s_gnp
alterparam ns_gnn = $&s_gnn
alterparam ns_gpp = $&s_gpp
alterparam ns_gpn = $&s_gpn
reset
alter vbs1 dc = $tbs1
alter rbs1 = 1
alter vbs2 dc = $tbs2
alter rbs2 = 1
alter vbs3 dc = $tbs3
alter rbs3 = 1
alter vbs4 dc = $tbs4
alter rbs4 = 1
alter vtc dc = $s_tcs
alter rcp = 2e9
alter rcn = 2e9
alter @vp1[pulse] = [ $s_vdds $s_vdds 0 1e-10 1e-10 1e-6 2e-6 ]
alter @vp1e[pulse] = [ $s_vdds $s_vdds 0 1e-10 1e-10 1e-6 2e-6 ]
alter @vp2[pulse] = [ 0 0 0 1e-10 1e-10 1e-6 2e-6 ]
alter @vp2e[pulse] = [ 0 0 0 1e-10 1e-10 1e-6 2e-6 ]
* the small-signal runs keep every vector (noise needs its own)
save all
* leakage into cmc (tens of pA) drops tens of mV across 1 Gohm: set the tie source to the state's
* voltage less its own resistor's drop, found by two operating points
set s_ties = $s_tcs
repeat 2
  op
  let dc = v(ocm) - (v(voutp) + v(voutn))/2
  let tc = $s_ties - dc
  alter vtc dc = $&tc
end
op
let s_cmo = $s_cmos
let o_cmo = (v(voutp) + v(voutn))/2
let ecm = 1000*(o_cmo - s_cmo)
echo "sampling state: transient output cm $&s_cmo V, operating point cm $&o_cmo V"
if abs(ecm) > 2
  echo "ERROR: the p1 operating point is $&ecm mV from the transient's common mode"
  let stop_no_such_vector = operating_point_off_the_sampling_state
end
* C_tot: 1 A at 1 MHz into sp, the input's ac off; Z_sp = v(sp) is kept as two numbers
alter vinp acmag = 0
alter iqc acmag = 1
ac lin 1 1e6 1e6
let ctot = imag(1/v(xstage.sp)) / (2*pi*1e6)
set ctot_str = $&ctot
let zsp_re = real(v(xstage.sp))
let zsp_im = imag(v(xstage.sp))
set zsp_res = $&zsp_re
set zsp_ims = $&zsp_im
* Cs + Cf: the input's ac on, the current off. Charge balance at sp: the short-circuit current
* that the bottom plates push through Cs and Cf, j omega (Cs v(bsp) + Cf v(bfp)), equals
* v(sp)/Z_sp; with Cs = Cf, Cs + Cf = v(sp)/(Z_sp j omega (v(bsp) + v(bfp))/2)
alter iqc acmag = 0
alter vinp acmag = 1
ac lin 1 1e6 1e6
* (the next ac run opens a plot of its own: the first run's numbers come over as strings)
let ctot = $ctot_str
let zsp = $zsp_res + j($zsp_ims)
let vb = (v(xstage.xmdac.bsp) + v(xstage.xmdac.bfp))/2
let csf_c = v(xstage.sp) / (zsp * j(2*pi*1e6) * vb)
let csf = real(csf_c)
let csf_q = abs(imag(csf_c)/real(csf_c))
if csf_q > 0.01
  echo "ERROR: Cs + Cf from the network is not a capacitance (imaginary share $&csf_q)"
  let stop_no_such_vector = cs_cf_not_read
end
let kq = ctot/csf
let ctot_pf = 1e12*ctot
let csf_pf = 1e12*csf
* kT/C at 85 C at either end: a reference beside the measured sampled part
let ktc_uv = 1e6*sqrt(2*1.380649e-23*(273.15+85)/csf)
set ctot_s = $&ctot_pf
set csf_s = $&csf_pf
set ktc_s = $&ktc_uv
alter eqp1 gain = $&kq
alter eqn1 gain = $&kq
echo "sampling state: C_tot $&ctot_pf pF at the summing node, Cs + Cf $&csf_pf pF, k = $&kq"
noise v(qp, qn) vinp dec 20 1k 100G
* the noise run leaves its integrated plot current: onoise_total is the whole band
let samp_uv = 1e6*onoise_total
set samp_s = $&samp_uv
* ===== hold part: the output noise in hold at vin = 0 (D = 0, t = 494 ns), over the stage gain 2
* the state's voltages as the operating point's first guess (.nodeset), then a fresh circuit
alterparam ns_op = $h_op_s
alterparam ns_on = $h_on_s
alterparam ns_sp = $h_sp_s
alterparam ns_sn = $h_sn_s
alterparam ns_cm = $h_cm_s
alterparam ns_gnp = $h_gnp_s
alterparam ns_gnn = $h_gnn_s
alterparam ns_gpp = $h_gpp_s
alterparam ns_gpn = $h_gpn_s
reset
alter vbl1 dc = $tbl1
alter rbl1 = 1
alter vbl2 dc = $tbl2
alter rbl2 = 1
alter vbl3 dc = $tbl3
alter rbl3 = 1
alter vbl4 dc = $tbl4
alter rbl4 = 1
alter vtp dc = $h_tp0
alter vtn dc = $h_tn0
alter vtc dc = $h_tc0
alter rtp = 1e9
alter rtn = 1e9
alter rcp = 2e9
alter rcn = 2e9
alter @vp1[pulse] = [ 0 0 0 1e-10 1e-10 1e-6 2e-6 ]
alter @vp1e[pulse] = [ 0 0 0 1e-10 1e-10 1e-6 2e-6 ]
alter @vp2[pulse] = [ $h_vdds $h_vdds 0 1e-10 1e-10 1e-6 2e-6 ]
alter @vp2e[pulse] = [ $h_vdds $h_vdds 0 1e-10 1e-10 1e-6 2e-6 ]
save all
* the same for the summing-node ties and the cmc tie
set h_tps = $h_tp0
set h_tns = $h_tn0
set h_tcs = $h_tc0
repeat 2
  op
  let tp = $h_tps - (v(tpa) - v(voutp))
  let tn = $h_tns - (v(tna) - v(voutn))
  let tc = $h_tcs - (v(ocm) - (v(voutp) + v(voutn))/2)
  alter vtp dc = $&tp
  alter vtn dc = $&tn
  alter vtc dc = $&tc
end
op
let h_diff = $h_diffs
let h_cmo = $h_cmos
let o_diff = v(voutp) - v(voutn)
let o_cmo = (v(voutp) + v(voutn))/2
let edm = 1000*(o_diff - h_diff)
let ecm = 1000*(o_cmo - h_cmo)
echo "hold state: transient diff $&h_diff V, cm $&h_cmo V; operating point diff $&o_diff V, cm $&o_cmo V"
if abs(edm) > 2 | abs(ecm) > 2
  echo "ERROR: the hold operating point is $&edm mV (diff), $&ecm mV (cm) from the transient's"
  let stop_no_such_vector = operating_point_off_the_hold_state
end
noise v(voutp, voutn) vinp dec 20 1k 100G
let hold_uv = 1e6*onoise_total/2
print onoise_total
let samp_uv = $samp_s
let tot_uv = sqrt(samp_uv^2 + hold_uv^2)
echo "noise_c_total_pf = $ctot_s"
echo "noise_c_sf_pf = $csf_s"
echo "noise_ktc_uv = $ktc_s"
echo "noise_sampled_uv = $&samp_uv"
echo "noise_hold_uv = $&hold_uv"
echo "noise_uv = $&tot_uv"
.endc
.end
