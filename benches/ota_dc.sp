* ota_dc: DC gain of the ota alone, the row of the drawn core's configuration (signoff/ota.toml),
* where the ota is its extracted layout. The ota sits at the deck's top level (its inner nets are
* never probed), with the stage's bias cell on the stage's sources (sources.inc) and its hold
* network: Cf (0.4 pF) from each summing node to its output, Cs (0.4 pF) from each summing node
* to vcm (D = 0), the CMFB clocks held in p2 (p2 and p1b at VDD, p1 and p2b at 0).
* A hold state has no DC path at the summing nodes or at cmc, so each state is set and closed as
* in ota_ac (plan, "Benches", F2): each summing node is tied to its own output and cmc to the
* output common mode through 10 Mohm in series with a source,
*   v(sp) = v(voutp) + vtp, v(sn) = v(voutn) + vtn, v(cmc) = ocm + vtc,
* vtp = -0.2 - vd/2 and vtn = -0.2 + vd/2 put the outputs vd apart and the summing nodes at
* 0.35 V (VCMI); vtc = v(vbn) - v(vcm) is what the Castello CMFB's sense caps hold in a settled
* hold (cmc = vbn when the output common mode is vcm). At 10 Hz the ties are closed loops, so the
* gain is read between the ota's own pins: A = (v(voutp) - v(voutn)) / (v(sn) - v(sp)) (sn drives
* inp). States vd = 0, +0.5 and -0.5 V; figures dc_gain_0_db, dc_gain_p05_db, dc_gain_n05_db and
* dc_gain_db, the lowest. The deck stops with an error when a state's output differential is more
* than 5 mV or its common mode more than 30 mV from the target, or when the gain's phase at 10 Hz
* is not near 0 (a sign error or an open loop). The next stage's load is left out: it changes
* nothing at 10 Hz.
.include ../circuits/ota.spice
.include ../circuits/bias.spice
.include sources.inc

XOTA sn sp voutp voutn cmc cmc vcm vss vdd vdd vss gnp gnn gnp gnn gpp gpn gpp gpn
+ vbn vxn vbp vxp vbnb vbpb vcnb vcpb vdd vss ota
XBIAS ibias trim2 trim1 trim0 vbn vxn vbp vxp vbnb vbpb vcnb vcpb vdd vss bias

* --- hold network (bench elements of the kit's MIM, one device each: 16.2u x 16.2u = 0.4 pF)
XCfp sp voutp cap_cmim w=16.2u l=16.2u
XCfn sn voutn cap_cmim w=16.2u l=16.2u
XCsp sp vcm cap_cmim w=16.2u l=16.2u
XCsn sn vcm cap_cmim w=16.2u l=16.2u

* --- state ties; the ac drive sits in the summing-node tie sources
Vtp sp tpa dc -0.2 ac 0.5
Rtp tpa voutp 10Meg
Vtn sn tna dc -0.2 ac -0.5
Rtn tna voutn 10Meg
Rcp voutp ocm 20Meg
Rcn voutn ocm 20Meg
Vtc cmc ocm dc -0.19

.save v(voutp) v(voutn) v(sp) v(sn) v(cmc) v(vbn) v(vcm)

.control
op
let tc = v(vbn) - v(vcm)
alter vtc dc = $&tc
foreach k 0 1 2
  if $k = 0
    set vd = 0
  end
  if $k = 1
    set vd = 0.5
  end
  if $k = 2
    set vd = -0.5
  end
  let tp = -0.2 - $vd/2
  let tn = -0.2 + $vd/2
  alter vtp dc = $&tp
  alter vtn dc = $&tn
  op
  let tc = v(vbn) - v(vcm)
  alter vtc dc = $&tc
  op
  let odiff = v(voutp) - v(voutn)
  let ocm = (v(voutp) + v(voutn))/2
  let scm = (v(sp) + v(sn))/2
  let edm = 1000*(odiff - $vd)
  let ecm = 1000*(ocm - v(vcm))
  echo "state vd = $vd V: output diff $&odiff V, cm $&ocm V; summing nodes $&scm V; cmc $&v(cmc) V, vbn $&v(vbn) V"
  if abs(edm) > 5 | abs(ecm) > 30
    echo "ERROR: the state is $&edm mV (diff) and $&ecm mV (cm) from its target"
    let stop_no_such_vector = state_off_target
  end
  set ods = "$&odiff"
  set ocs = "$&ocm"
  ac dec 10 5 20
  let a = (v(voutp) - v(voutn)) / (v(sn) - v(sp))
  let adb = db(a)
  let aph = 180/pi*cph(a)
  meas ac g find adb at=10
  meas ac gph find aph at=10
  if abs(gph) > 30
    echo "ERROR: the gain at 10 Hz has phase $&gph deg: wrong sign or the loop is open"
    let stop_no_such_vector = gain_sign_wrong
  end
  if $k = 0
    set g0 = "$&g"
    echo "op_diff_0_v = $ods"
    echo "op_cm_0_v = $ocs"
    echo "dc_gain_0_db = $&g"
  end
  if $k = 1
    set g1 = "$&g"
    echo "op_diff_p05_v = $ods"
    echo "op_cm_p05_v = $ocs"
    echo "dc_gain_p05_db = $&g"
  end
  if $k = 2
    set g2 = "$&g"
    echo "op_diff_n05_v = $ods"
    echo "op_cm_n05_v = $ocs"
    echo "dc_gain_n05_db = $&g"
  end
end
let gv = vector(3)
let gv[0] = $g0
let gv[1] = $g1
let gv[2] = $g2
let gmin = vecmin(gv)
echo "dc_gain_db = $&gmin"
.endc
.end
