* bootstrap: constant-Vgs (bootstrapped) NMOS sampling switch, the input switch of the MDAC and
* of the next stage. A boost capacitor Cb is charged to VDD in the off phase and placed between
* the switch's source side (the input) and its gate in the on phase, so the gate follows the input
* at about 0.8 VDD above it and R_on moves only with the body effect and Cb's charge sharing.
*
* Ports
*   in out     switch terminals (in: the driven side, which Cb's bottom plate follows)
*   clk clkb   on when clk is high (p1d/p1b, or p2d/p2b in the next stage, from the kit drivers)
*   vdd vss
*
* Nodes: g the switch gate; ct, cb Cb's top and bottom plates; x the gate of the top-plate switch
* Mon; clkn a local complement of clk; gc, ft inside the pull-downs.
*
* Phases
*   off (clk low): Mct charges ct to VDD and Mcb holds cb at 0 V, so Cb holds VDD; g is held at
*     0 V through Mgc, Mgo and Mft; x is at VDD (Mxu), so Mon is off.
*   on (clk high): Mxd pulls x to cb, Mon joins ct to g, g rises and Min joins cb to the input:
*     g = vin + VDD Cb/(Cb + C_g) ~ vin + 0.8 VDD; Mct and Mxg, gated by g, are then off.
*   turn-off: clkb (one inverter) rises before clk (a buffer) falls, so the pull-downs also wait
*     for the local clkn on their common foot Mft, which rises only after clk has fallen; as g
*     falls Mxg joins x to ct and closes Mon, so Cb is not drained into the pull-down.
*
* Voltages (transient over 0.30-0.80 V inputs, tt/ss/ff, 1.08-1.32 V, -20 and 85 C): no device
* sees much more than VDD between two terminals: at most 1.30 V at a 1.08 V supply (Mgc's drain to
* source with g boosted over a 0.80 V input) and 1.48 V at 1.32 V (Mon at its turn-on edge). The
* gates of Msw and Min reach vin + 0.8 VDD against the substrate only while their channels are on
* (oxide at about 0.8 VDD). The n-wells of the four PMOS sit on ct, the highest node, so no
* junction of theirs forward-biases while ct is boosted.
* At turn-on cb dips to about -0.3 V for some tens of ps (Cb's charge sharing with g before Min
* conducts); the junctions on cb then carry little, and the sample is taken 22 ns later.
*
* Figures (copies at DC inputs 0.30 / 0.55 / 0.80 V in the sampler bench, schematic): R_on 47 /
* 53 / 60 ohm at tt; 65 / 78 / 96 ohm at ss, 1.08 V, -20 C (tau 52-77 ps on Cs = 0.8 pF);
* 36 / 40 / 45 ohm at ff, 1.32 V, -20 C. Four switches and their clock drivers draw about 12 uA.
.subckt bootstrap in out clk clkb vdd vss

* --- the switch: 20u (5 um fingers) gives 65-96 ohm at ss, 1.08 V, -20 C, tau under 80 ps on
* --- Cs = 0.8 pF; its gate is the boost capacitor's main load
XMsw in g out vss sg13_lv_nmos w=20u l=0.13u ng=4

* --- boost capacitor: 16u x 16u MIM, about 0.39 pF, five times the gate-side load (about 75 fF:
* --- Msw and Min gates, the PMOS drains, the wells on ct, routing), so Vgs is about 0.83 VDD
* --- (14u x 14u left 0.75-0.80 VDD: failure note). Bottom plate (MINUS) on cb, a driven node,
* --- so its substrate parasitic costs no boost.
XCb ct cb cap_cmim w=16u l=16u

* --- top plate to VDD in the off phase (gate g at 0 V); off in the on phase (gate g = ct).
* --- 4u refills Cb within a few ns of the 27 ns off phase.
XMct ct g vdd ct sg13_lv_pmos w=4u l=0.13u ng=1

* --- bottom plate to the input in the on phase, gated by g like the switch (Vgs about 0.8 VDD);
* --- 4u carries Cb's share of the gate charge at turn-on
XMin in g cb vss sg13_lv_nmos w=4u l=0.13u ng=1

* --- top plate to the gate in the on phase: Vsg = ct - x = ct - cb, about 0.8 VDD, never above
* --- VDD; 8u (2 fingers) charges g in about 0.1 ns
XMon g x ct ct sg13_lv_pmos w=8u l=0.13u ng=2

* --- x: Mxd pulls it to cb at turn-on (2u NMOS, stronger than Mxg's 1u PMOS while g is still low);
* --- Mxg joins it to ct as g falls at turn-off, closing Mon before Cb drains into the pull-down;
* --- Mxu holds it at VDD in the off phase, so it never floats low with Mon on (failure note:
* --- a path from vdd through Mct and Mon into the pull-down). Mxu's well is on ct, since x
* --- reaches ct at turn-off.
XMxd x clk cb vss sg13_lv_nmos w=2u l=0.13u ng=1
XMxg x g ct ct sg13_lv_pmos w=1u l=0.13u ng=1
XMxu x clk vdd ct sg13_lv_pmos w=1u l=0.13u ng=1

* --- gate pull-down: Mgc (gate at VDD) keeps Mgo's drain below VDD - Vt while g is boosted;
* --- 4u each bring g to 0 V in about 0.2 ns
XMgc g vdd gc vss sg13_lv_nmos w=4u l=0.13u ng=1
XMgo gc clkb ft vss sg13_lv_nmos w=4u l=0.13u ng=1
* --- bottom plate to 0 V in the off phase: 1u, slower than g's pull-down, so Min is off before
* --- cb falls far and the input sees little of it at turn-off
XMcb cb clkb ft vss sg13_lv_nmos w=1u l=0.13u ng=1
* --- common foot, gated by the local clkn: the pull-downs engage only after clk has fallen (Mxd
* --- off), and clkb in series releases them before clk rises
XMft ft clkn vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMkp clkn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMkn clkn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- estimated wire loads: g to the switch's fingers; ct to three devices, with the n-well of
* --- the four PMOS (not in the device model); cb to three devices
XWg g vss cparasitic c=3f
XWct ct vss cparasitic c=8f
XWcb cb vss cparasitic c=2f
.ends bootstrap
