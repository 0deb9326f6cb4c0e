* stage: tundra-stage, the front 1.5-bit MDAC stage (IHP SG13G2, sg13_lv), the top that every
* whole-stage deck includes. It includes the kit's standard cells and every block file once:
* ota.spice includes its own four blocks (fc_main, boost_n, boost_p, cmfb), since the sign-off
* takes that file as the ota cell's whole schematic; bias.spice is a cell of its own.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ota.spice
.include bias.spice
.include bootstrap.spice
.include mdac.spice
.include comp.spice
.include subadc.spice
.include logic.spice
.include stage_load.spice

* Ports
*   vinp vinn        differential input (VCM 0.55 V, +-0.25 V a side)
*   voutp voutn      residue, vres = v(voutp) - v(voutn) = 2 vin - D VREF, valid at p2 fall
*   vrefp vrefn vcm  references 0.80 V, 0.30 V and the common mode 0.55 V
*   vcmi             summing-node reset level, 0.35 V (PMOS input pair of the amplifier)
*   ibias            20 uA into the pin; trim2 trim1 trim0 booster-bias trim (logic levels)
*   p1 p1e p2        sampling, early sampling (opens first) and hold clocks
*   cal_en cal_d1 cal_d0  cal_en = 1 forces the decision code to (cal_d1, cal_d0)
*   d1 d0            decision code: 10 D = +1, 00 D = 0, 01 D = -1 (11 is never produced)
.subckt stage vinp vinn voutp voutn vrefp vrefn vcm vcmi ibias trim2 trim1 trim0 p1 p1e p2
+ cal_en cal_d1 cal_d0 d1 d0 vdd vss

* --- amplifier: the vinp side's summing node sp goes to inn and its Cf to voutp (and mirror-wise);
* --- each booster output joins the cascode gates it drives here (gnp, gnn, gpp, gpn), and the
* --- CMFB output the cmc sink gates (cmc)
XOTA sn sp voutp voutn cmc cmc vcm p1d p1b p2d p2b gnp gnn gnp gnn gpp gpn gpp gpn
+ vbn vxn vbp vxp vbnb vbpb vcnb vcpb vdd vss ota

* --- bias lines for the amplifier and its boosters
XBIAS ibias trim2 trim1 trim0 vbn vxn vbp vxp vbnb vbpb vcnb vcpb vdd vss bias

* --- switched-capacitor network
XMDAC vinp vinn sp sn voutp voutn vrefp vrefn vcm vcmi p1d p1b p1ed p2d p2b
+ rpd rpdb rnd rndb rzd rzdb vdd vss mdac

* --- sub-ADC on the stage input, strobed at p1 fall by the logic (clkc)
XSUB vinp vinn vrefp vrefn clkc c1 c0 vdd vss subadc

* --- logic: clock drivers, strobe, decision latch, reference-switch decoder (kit cells)
XLOG p1 p1e p2 c1 c0 cal_en cal_d1 cal_d0 p1d p1b p1ed p2d p2b clkc d1 d0
+ rpd rpdb rnd rndb rzd rzdb vdd vss logic
.ends stage
