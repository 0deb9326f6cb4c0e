* logic: clock drivers, comparator strobe, decision latch and reference-switch decoder of the
* tundra-stage MDAC, from sg13g2 standard cells only.
*
* Ports
*   p1 p1e p2           bench clocks (sampling, early sampling, hold), as received
*   c1 c0               raw comparator outputs of the subadc (low while the strobe is low)
*   cal_en cal_d1 cal_d0  cal_en = 1 puts (cal_d1, cal_d0) into the latch in place of (c1, c0)
*   p1d p1b             p1 and its complement, driving the input and output-reset switches
*   p1ed                p1e, driving the NMOS summing-node reset switches
*   p2d p2b             p2 and its complement, driving the feedback switches and the CMFB
*   clkc                comparator strobe: the complement of p1, it rises at p1 fall
*   d1 d0               latched decision code (d1 = 1: D = +1; d0 = 1: D = -1; 00: D = 0)
*   rpd rpdb            p2 AND D = +1 (and complement): vinp-side Cs to vrefp, vinn-side to vrefn
*   rnd rndb            p2 AND D = -1 (and complement): vinp-side Cs to vrefn, vinn-side to vrefp
*   rzd rzdb            p2 AND D = 0 or 11 (and complement): both Cs to vcm
*   vdd vss
*
* Timing (T = 50 ns; p1 1-23 ns, p2 25-48 ns)
*   The strobe clkc rises at p1 fall; the comparators decide after it and hold until p1 rises.
*   The latch is transparent from p1 fall to p2 rise only: an "armed" latch is set in p1 and
*   cleared by p2, so the window closes at p2 rise and stays closed after p2 falls (a late
*   decision cannot move D during p2 or before the back end reads it at p2 fall).
*   The latch is cleared to 00 (D = 0) while p1 is high; d1 d0 are valid from the decision
*   after p1 fall until p1 rises again.
*   The code 11 never reaches a reference: rpd and rnd each need the other bit at 0, and 11
*   selects vcm on both sides, so vrefp and vrefn are never shorted.
.subckt logic p1 p1e p2 c1 c0 cal_en cal_d1 cal_d0 p1d p1b p1ed p2d p2b clkc d1 d0
+ rpd rpdb rnd rndb rzd rzdb vdd vss

* --- switch drivers: the feedback switches and the CMFB present about 0.4 pF on p2d/p2b: x16
* --- cells give edges near 100 ps. p1d/p1b see under 0.1 pF (the bootstrapped input switches'
* --- clock devices, about 10 fF each, the output reset and the CMFB): x16 too, edges only faster
Xbp1 p1d p1 vdd vss sg13g2_buf_16
Xip1 p1b p1 vdd vss sg13g2_inv_16
* p1e drives two 4 um NMOS gates only
Xbp1e p1ed p1e vdd vss sg13g2_buf_4
Xbp2 p2d p2 vdd vss sg13g2_buf_16
Xip2 p2b p2 vdd vss sg13g2_inv_16

* --- comparator strobe: its own x4 inverter so the switch loads do not slow it
Xstb clkc p1 vdd vss sg13g2_inv_4

* --- small local copies of the clocks for the latch and the decoder (not loaded by switches)
Xl1n p1n p1 vdd vss sg13g2_inv_2
Xl1s p1s p1n vdd vss sg13g2_inv_1
Xl2n p2n p2 vdd vss sg13g2_inv_2
Xl2s p2s p2n vdd vss sg13g2_inv_2

* --- latch window: arm is set while p1 is high and cleared while p2 is high
Xtie hi vdd vss sg13g2_tiehi
Xarm arm armb hi p1s p2n vdd vss sg13g2_dlhr_1
* gate = NOT p1 AND NOT p2 AND arm: open from p1 fall to p2 rise
Xwin gate p1s p2s armb vdd vss sg13g2_nor3_1

* --- calibration force: the forced code enters the same latch, so it obeys the same timing
Xm1 m1 c1 cal_d1 cal_en vdd vss sg13g2_mux2_1
Xm0 m0 c0 cal_d0 cal_en vdd vss sg13g2_mux2_1

* --- decision latches: transparent in the window, cleared (RESET_B low) while p1 is high
Xq1 q1 m1 gate p1n vdd vss sg13g2_dlhrq_1
Xq0 q0 m0 gate p1n vdd vss sg13g2_dlhrq_1

* --- outputs to the back end, buffered so their wire load does not slow the decoder
Xo1 d1 q1 vdd vss sg13g2_buf_2
Xo0 d0 q0 vdd vss sg13g2_buf_2

* --- reference-switch decoder, gated by p2 (the window is closed before p2s rises)
* rpdb = NOT(p2 AND q1 AND NOT q0)
Xdp rpi q0 q1 p2s vdd vss sg13g2_nand3b_1
* rndb = NOT(p2 AND q0 AND NOT q1)
Xdn rni q1 q0 p2s vdd vss sg13g2_nand3b_1
* rzdb = NOT(p2 AND (q1 XNOR q0)): 00 and the illegal 11 both select vcm
Xxz xz q1 q0 vdd vss sg13g2_xnor2_1
Xdz rzi xz p2s vdd vss sg13g2_nand2_1
* each selection drives two CMOS reference switches (about 0.3 pF of gate): x8 drivers
Xrp rpd rpi vdd vss sg13g2_inv_8
Xrpb rpdb rpi vdd vss sg13g2_buf_8
Xrn rnd rni vdd vss sg13g2_inv_8
Xrnb rndb rni vdd vss sg13g2_buf_8
Xrz rzd rzi vdd vss sg13g2_inv_8
Xrzb rzdb rzi vdd vss sg13g2_buf_8
.ends logic
