* ron: the input switch's on-resistance at seven DC input levels, the probes of
* benches/sampler.sp in a deck of their own (model/params.py includes this file after the
* corner's header). Seven copies of circuits/bootstrap.spice, each at a DC input 0.30-0.80 V
* with 1 kohm from its output to 0.1 V below the input (about 100 uA), get one p1 pulse
* (1-23 ns) through kit clock drivers; benches/post/sampler.py's ron_table reads R_on at 20 ns.
.include ../circuits/bootstrap.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vddt vddt 0 {vdd}
Vss vss 0 0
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

* the KLU solver: the same R_on as the default one
.options method=gear reltol=1e-4 klu
.control
save v(tin030) v(tout030) v(tin040) v(tout040) v(tin050) v(tout050) v(tin055) v(tout055)
+ v(tin060) v(tout060) v(tin070) v(tout070) v(tin080) v(tout080)
tran 0.05n 24n
set wr_singlescale
set wr_vecnames
wrdata sampler_ron.txt v(tin030) v(tout030) v(tin040) v(tout040) v(tin050) v(tout050) v(tin055)
+ v(tout055) v(tin060) v(tout060) v(tin070) v(tout070) v(tin080) v(tout080)
.endc
