* mdac: the MDAC's switched-capacitor network, shared by the stage top and the loops bench, with
* the estimated wire loads of its routing. p1: Cs and Cf sample vinp onto the summing node held at
* vcmi (p1e opens first: bottom-plate sampling); p2: Cf to the output, Cs to the reference D picks,
* so voutp - voutn = (1 + Cs/Cf) vin - (Cs/Cf) D VREF.
.subckt mdac vinp vinn sp sn voutp voutn vrefp vrefn vcm vcmi p1d p1b p1ed p2d p2b
+ rpd rpdb rnd rndb rzd rzdb vdd vss

* --- input switches (p1): one bootstrapped NMOS switch per capacitor (circuits/bootstrap.spice),
* --- gate held about 0.8 VDD above the input over the whole range, so R_on moves only with the
* --- body effect: 65-96 ohm over 0.30-0.80 V at ss, 1.08 V, -20 C (tau 52-77 ps on 0.8 pF), where
* --- the CMOS pair moved between about 0.1 and 1.35 kohm. Each gate is driven from its own boost
* --- capacitor, so p1d/p1b see only the small clock devices of each block (about 10 fF each).
XSsp vinp bsp p1d p1b vdd vss bootstrap
XSfp vinp bfp p1d p1b vdd vss bootstrap
XSsn vinn bsn p1d p1b vdd vss bootstrap
XSfn vinn bfn p1d p1b vdd vss bootstrap

* --- Cs and Cf: 0.8 pF each as eight repeated 8.11u x 8.11u MIM units of 0.1 pF, no m=. 0.8 pF
* --- rather than the plan's 0.4 pF: the noise row (sampled kT/C, and the hold part, which falls
* --- as the amplifier and this load grow together), with the amplifier scaled 1.6 x to keep the
* --- closed-loop speed (noise bench, failures note).
* --- Bottom plate (MINUS) to the switched node, top plate (PLUS) to the summing node, which
* --- sees no substrate parasitic from the bottom plate.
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

* --- summing-node reset to vcmi (p1e, opens 0.5 ns before p1): NMOS only, since 0.35 V leaves
* --- 0.7 V of gate drive at 1.08 V. 12u: about 330 ohm at ss, -20 C, 0.6 ns on the 1.8 pF of the
* --- summing node (the sampler's SINAD at ss_cold 69.7 dB at 4u, 96.9 dB at 12u); the same switch
* --- in the next stage sits in series with the load this stage's amplifier drives
* --- (circuits/stage_load.spice). Wider costs sampled noise: the switch's own capacitance adds
* --- to the summing node's (1.64 pF at 4u, 1.81 at 12u, 1.94 at 16u at ff, 85 C). Channel charge
* --- at p1e fall about 9 fC, common to both sides, so the difference cancels
XRsp sp p1ed vcmi vss sg13_lv_nmos w=12u l=0.13u ng=6
XRsn sn p1ed vcmi vss sg13_lv_nmos w=12u l=0.13u ng=6

* --- feedback switches (p2): Cf's bottom plate to the output, CMOS 32u/64u: 1.6 x the 0.5 pF design's
* --- 400 ohm worst at 1.08 V, 27 C, so 0.16 ns with Cf as before, well inside the closed-loop tau of 1 ns)
XFpn bfp p2d voutp vss sg13_lv_nmos w=32u l=0.13u ng=4
XFpp bfp p2b voutp vdd sg13_lv_pmos w=64u l=0.13u ng=8
XFnn bfn p2d voutn vss sg13_lv_nmos w=32u l=0.13u ng=4
XFnp bfn p2b voutn vdd sg13_lv_pmos w=64u l=0.13u ng=8

* --- reference switches (p2, by D). vrefp 0.80 V and vrefn 0.30 V sit where one device of the
* --- CMOS pair conducts well; vcm 0.55 V sits at the hump, so its switch is 1.5 x wider. All
* --- 1.6 x the 0.5 pF design's (its 115, 88 and 244 ohm at 1.08 V, 27 C over 1.6), so tau and noise on
* --- 0.8 pF stay. Each pair's far device adds little but keeps the injected charge balanced.
* D = +1 (rpd): vinp-side Cs to vrefp, vinn-side Cs to vrefn
XPppn bsp rpd vrefp vss sg13_lv_nmos w=32u l=0.13u ng=4
XPppp bsp rpdb vrefp vdd sg13_lv_pmos w=64u l=0.13u ng=8
XPnnn bsn rpd vrefn vss sg13_lv_nmos w=32u l=0.13u ng=4
XPnnp bsn rpdb vrefn vdd sg13_lv_pmos w=64u l=0.13u ng=8
* D = -1 (rnd): vinp-side Cs to vrefn, vinn-side Cs to vrefp
XNpnn bsp rnd vrefn vss sg13_lv_nmos w=32u l=0.13u ng=4
XNpnp bsp rndb vrefn vdd sg13_lv_pmos w=64u l=0.13u ng=8
XNnpn bsn rnd vrefp vss sg13_lv_nmos w=32u l=0.13u ng=4
XNnpp bsn rndb vrefp vdd sg13_lv_pmos w=64u l=0.13u ng=8
* D = 0 (rzd): both Cs to vcm
XZpn bsp rzd vcm vss sg13_lv_nmos w=48u l=0.13u ng=6
XZpp bsp rzdb vcm vdd sg13_lv_pmos w=96u l=0.13u ng=12
XZnn bsn rzd vcm vss sg13_lv_nmos w=48u l=0.13u ng=6
XZnp bsn rzdb vcm vdd sg13_lv_pmos w=96u l=0.13u ng=12

* --- output reset (p1): shorts voutp to voutn so each hold starts from zero difference;
* --- 10u/20u: under 6 kohm even at ss, 1.08 V, -20 C, on the 0.1 pF left on the outputs in p1
* --- (0.6 ns against 22 ns); small, so it adds little drain capacitance to the outputs in p2
XOrn voutp p1d voutn vss sg13_lv_nmos w=10u l=0.13u ng=2
XOrp voutp p1b voutn vdd sg13_lv_pmos w=20u l=0.13u ng=4

* --- estimated wire loads (routing of the main nets)
* input run to four switches and the subadc
XWip vinp vss cparasitic c=15f
XWin vinn vss cparasitic c=15f
* summing nodes: capacitor array to the amplifier's input pair
XWsp sp vss cparasitic c=5f
XWsn sn vss cparasitic c=5f
* bottom plates to their three or four switches
XWbsp bsp vss cparasitic c=5f
XWbsn bsn vss cparasitic c=5f
XWbfp bfp vss cparasitic c=3f
XWbfn bfn vss cparasitic c=3f
* residue run to the feedback switches, the output reset, the CMFB and the next stage
XWop voutp vss cparasitic c=15f
XWon voutn vss cparasitic c=15f
* reference and vcm runs to the switches of both sides
XWrp vrefp vss cparasitic c=10f
XWrn vrefn vss cparasitic c=10f
XWcm vcm vss cparasitic c=10f
.ends mdac
