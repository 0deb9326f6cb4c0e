* stage_load: the next pipeline stage as the load of this one, without its amplifier. The pipeline
* repeats this stage, amplifier and network (one drawn amplifier), so the next stage samples the
* residue on p2 with the same switches and the same Cs = Cf = 0.8 pF (p2e opens first), strobes its
* subadc at p2 fall, and in its hold (p1) puts the bottom plates at vcm, a stand-in for its
* reference and output levels, so each p2 begins with the charge-sharing step a real stage presents.
* vdd: a bench may give the load its own supply so it stays out of this stage's power.
.subckt stage_load vinp vinn vrefp vrefn vcm vcmi p2 p2e p1 vdd vss

* --- clock drivers (kit cells), sized as in the logic block for the same switch loads
Xbp2 p2d p2 vdd vss sg13g2_buf_16
Xip2 p2b p2 vdd vss sg13g2_inv_16
Xbp2e p2ed p2e vdd vss sg13g2_buf_4
* hold-phase switches: 32u/64u each, four of them
Xbp1 p1d p1 vdd vss sg13g2_buf_8
Xip1 p1b p1 vdd vss sg13g2_inv_8
* comparator strobe: rises at p2 fall
Xstb clkl p2 vdd vss sg13g2_inv_4

* --- input switches (p2), the same as this stage's: one bootstrapped NMOS switch per capacitor
XSsp vinp bsp p2d p2b vdd vss bootstrap
XSfp vinp bfp p2d p2b vdd vss bootstrap
XSsn vinn bsn p2d p2b vdd vss bootstrap
XSfn vinn bfn p2d p2b vdd vss bootstrap

* --- Cs and Cf: 0.8 pF each as eight repeated 8.11u x 8.11u MIM units (bottom plate, MINUS, to
* --- the switched node; top plate, PLUS, to the summing node)
XCsp1 sp bsp cap_cmim w=8.11u l=8.11u
XCsp2 sp bsp cap_cmim w=8.11u l=8.11u
XCsp3 sp bsp cap_cmim w=8.11u l=8.11u
XCsp4 sp bsp cap_cmim w=8.11u l=8.11u
XCsp5 sp bsp cap_cmim w=8.11u l=8.11u
XCsp6 sp bsp cap_cmim w=8.11u l=8.11u
XCsp7 sp bsp cap_cmim w=8.11u l=8.11u
XCsp8 sp bsp cap_cmim w=8.11u l=8.11u
XCfp1 sp bfp cap_cmim w=8.11u l=8.11u
XCfp2 sp bfp cap_cmim w=8.11u l=8.11u
XCfp3 sp bfp cap_cmim w=8.11u l=8.11u
XCfp4 sp bfp cap_cmim w=8.11u l=8.11u
XCfp5 sp bfp cap_cmim w=8.11u l=8.11u
XCfp6 sp bfp cap_cmim w=8.11u l=8.11u
XCfp7 sp bfp cap_cmim w=8.11u l=8.11u
XCfp8 sp bfp cap_cmim w=8.11u l=8.11u
XCsn1 sn bsn cap_cmim w=8.11u l=8.11u
XCsn2 sn bsn cap_cmim w=8.11u l=8.11u
XCsn3 sn bsn cap_cmim w=8.11u l=8.11u
XCsn4 sn bsn cap_cmim w=8.11u l=8.11u
XCsn5 sn bsn cap_cmim w=8.11u l=8.11u
XCsn6 sn bsn cap_cmim w=8.11u l=8.11u
XCsn7 sn bsn cap_cmim w=8.11u l=8.11u
XCsn8 sn bsn cap_cmim w=8.11u l=8.11u
XCfn1 sn bfn cap_cmim w=8.11u l=8.11u
XCfn2 sn bfn cap_cmim w=8.11u l=8.11u
XCfn3 sn bfn cap_cmim w=8.11u l=8.11u
XCfn4 sn bfn cap_cmim w=8.11u l=8.11u
XCfn5 sn bfn cap_cmim w=8.11u l=8.11u
XCfn6 sn bfn cap_cmim w=8.11u l=8.11u
XCfn7 sn bfn cap_cmim w=8.11u l=8.11u
XCfn8 sn bfn cap_cmim w=8.11u l=8.11u

* --- summing-node reset to vcmi (p2e): NMOS only, 0.35 V leaves 0.7 V of gate drive at 1.08 V.
* --- It sits in series with the 1.6 pF the amplifier drives: 12u (about 330 ohm at ss, -20 C)
* --- keeps that load a capacitor up to about 300 MHz. At 4u (1 kohm) the load turned resistive
* --- above 90 MHz, flattened the main loop gain and left a 2.8 ns tail in the residue's settling
* --- (failures note). Injected charge about 9 fC, common mode
XRsp sp p2ed vcmi vss sg13_lv_nmos w=12u l=0.13u ng=6
XRsn sn p2ed vcmi vss sg13_lv_nmos w=12u l=0.13u ng=6

* --- hold phase (p1): bottom plates to vcm, CMOS 32u/64u (a few hundred ohm, 22 ns to settle)
XHspn bsp p1d vcm vss sg13_lv_nmos w=32u l=0.13u ng=4
XHspp bsp p1b vcm vdd sg13_lv_pmos w=64u l=0.13u ng=8
XHfpn bfp p1d vcm vss sg13_lv_nmos w=32u l=0.13u ng=4
XHfpp bfp p1b vcm vdd sg13_lv_pmos w=64u l=0.13u ng=8
XHsnn bsn p1d vcm vss sg13_lv_nmos w=32u l=0.13u ng=4
XHsnp bsn p1b vcm vdd sg13_lv_pmos w=64u l=0.13u ng=8
XHfnn bfn p1d vcm vss sg13_lv_nmos w=32u l=0.13u ng=4
XHfnp bfn p1b vcm vdd sg13_lv_pmos w=64u l=0.13u ng=8

* --- the next stage's subadc on its input, strobed at p2 fall; its code goes to its own logic,
* --- represented by one latch input load each
Xsub vinp vinn vrefp vrefn clkl dl1 dl0 vdd vss subadc
Xld1 ql1 dl1 clkl vdd vdd vss sg13g2_dlhrq_1
Xld0 ql0 dl0 clkl vdd vdd vss sg13g2_dlhrq_1

* --- estimated wire loads: input routing to eight switches, summing nodes, bottom plates
XWip vinp vss cparasitic c=10f
XWin vinn vss cparasitic c=10f
XWsp sp vss cparasitic c=5f
XWsn sn vss cparasitic c=5f
XWbsp bsp vss cparasitic c=3f
XWbfp bfp vss cparasitic c=3f
XWbsn bsn vss cparasitic c=3f
XWbfn bfn vss cparasitic c=3f
.ends stage_load
