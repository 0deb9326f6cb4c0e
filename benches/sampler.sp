* sampler: the input sampler on transistors. The whole stage samples a coherent -1 dBFS sine near
* fs/2 (7 cycles in 16 periods: 8.75 MHz at 20 MS/s; 0.445 V peak differential about VCM, 50 ohm
* a side) in 16 periods after one warm-up period (16 samples of a 7/16 sine take 16 distinct
* phases, and harmonics 2 to 7 fold to bins of their own). The held value of period k is the
* charge that the summing-node reset freezes, referred to the input as a voltage: at the
* instant p1e (the driver's output p1ed) falls through VDD/2,
*   held = ((v(bsp) + v(bfp))/2 - v(sp)) - ((v(bsn) + v(bfn))/2 - v(sn))
* the mean voltage across Cs and Cf (equal capacitors) on the vinp side less that on the vinn side.
* post/sampler.py fits the known frequency to the 16 held values and prints the SINAD, harmonics,
* gain and delay against the source's own samples.
* Beside the stage, seven copies of the bootstrapped switch (own supply and clock drivers, no
* link to the stage) sit at DC inputs 0.30-0.80 V with 100 uA drawn through 1 kohm from the output;
* they get one p1 pulse, in the warm-up period (the operating point at t = 0 finds their boost
* capacitors charged, as after an off phase), and their R_on, read 20 ns into it, gives the
* switch's time constant against input level. After it they stay off and cost the run little.
.include ../circuits/stage.spice
.include stage_tb.inc
.include cal_off.inc

* --- input: coherent sine, 7 cycles in 16 periods, through 50 ohm a side
.param fin={7/(16*tper)} ain=0.2225 phin=30
Vinp vinp_s 0 SIN(0.55 {ain} {fin} 0 0 {phin})
Rinp vinp_s vinp 50
Vinn vinn_s 0 SIN(0.55 {-ain} {fin} 0 0 {phin})
Rinn vinn_s vinn 50

* --- R_on test copies: kit clock drivers on their own supply and clock source, one p1 pulse
Vddt vddt 0 {vdd}
Vp1t p1t_s 0 PWL(0 0 0.95n 0 1.05n {vdd} 22.95n {vdd} 23.05n 0)
Rp1t p1t_s p1t 50
Xtbd p1td p1t vddt vss sg13g2_buf_4
Xtbb p1tb p1t vddt vss sg13g2_inv_4
.subckt ronprobe in out clk clkb vdd vss lev=0.55
* input at lev; 1 kohm from the output to lev - 0.1 V draws about 100 uA through the switch in p1
Vlev in 0 {lev}
XSW in out clk clkb vdd vss bootstrap
Rld out lo 1k
Vlo lo 0 {lev-0.1}
.ends ronprobe
XT030 tin030 tout030 p1td p1tb vddt vss ronprobe lev=0.30
XT040 tin040 tout040 p1td p1tb vddt vss ronprobe lev=0.40
XT050 tin050 tout050 p1td p1tb vddt vss ronprobe lev=0.50
XT055 tin055 tout055 p1td p1tb vddt vss ronprobe lev=0.55
XT060 tin060 tout060 p1td p1tb vddt vss ronprobe lev=0.60
XT070 tin070 tout070 p1td p1tb vddt vss ronprobe lev=0.70
XT080 tin080 tout080 p1td p1tb vddt vss ronprobe lev=0.80

* the KLU solver: the same figures as the default one (tt, ss_cold), less CPU
.options method=gear reltol=1e-3 klu
.control
* reltol 1e-3 and a 0.5 ns step (from 1e-4 and 0.2 ns): SINAD and HD3 within 0.1 dB at ss_cold
* (80.7 dB), R_on within 0.6 %, 2.2 times less CPU; at tt the SINAD (108-116 dB) is the
* simulator's own resolution
save v(vdd) v(vinp_s) v(vinn_s) v(xstage.p1ed) v(xstage.sp) v(xstage.sn)
+ v(xstage.xmdac.bsp) v(xstage.xmdac.bfp) v(xstage.xmdac.bsn) v(xstage.xmdac.bfn)
+ v(tin030) v(tout030) v(tin040) v(tout040) v(tin050) v(tout050) v(tin055) v(tout055)
+ v(tin060) v(tout060) v(tin070) v(tout070) v(tin080) v(tout080)
tran 0.5n 850n
set wr_singlescale
set wr_vecnames
wrdata sampler_sig.txt v(vdd) v(vinp_s) v(vinn_s) v(xstage.p1ed) v(xstage.sp) v(xstage.sn)
+ v(xstage.xmdac.bsp) v(xstage.xmdac.bfp) v(xstage.xmdac.bsn) v(xstage.xmdac.bfn)
wrdata sampler_ron.txt v(tin030) v(tout030) v(tin040) v(tout040) v(tin050) v(tout050) v(tin055)
+ v(tout055) v(tin060) v(tout060) v(tin070) v(tout070) v(tin080) v(tout080)
.endc
.end
