* gain: interstage gain of the whole stage before calibration (plan, "Benches", gain)
.include ../circuits/stage.spice
.include stage_tb.inc
.include cal_off.inc

* a warm-up period at 0 V (without it the first input's residue comes out 57 uV off and
* gain_err_pct 0.005 % low, seed 1 at tt), then two inputs in each decision segment, about VCM
.param vi1=0 vi2=0.06 vi3=-0.28 vi4=0.47 vi5=-0.06 vi6=0.28 vi7=-0.47
Vinp vinp_s 0 PWL(0 {0.55+vi1/2}
+ {1*tper-1n} {0.55+vi1/2} {1*tper-0.9n} {0.55+vi2/2}
+ {2*tper-1n} {0.55+vi2/2} {2*tper-0.9n} {0.55+vi3/2}
+ {3*tper-1n} {0.55+vi3/2} {3*tper-0.9n} {0.55+vi4/2}
+ {4*tper-1n} {0.55+vi4/2} {4*tper-0.9n} {0.55+vi5/2}
+ {5*tper-1n} {0.55+vi5/2} {5*tper-0.9n} {0.55+vi6/2}
+ {6*tper-1n} {0.55+vi6/2} {6*tper-0.9n} {0.55+vi7/2})
Rinp vinp_s vinp 50
Vinn vinn_s 0 PWL(0 {0.55-vi1/2}
+ {1*tper-1n} {0.55-vi1/2} {1*tper-0.9n} {0.55-vi2/2}
+ {2*tper-1n} {0.55-vi2/2} {2*tper-0.9n} {0.55-vi3/2}
+ {3*tper-1n} {0.55-vi3/2} {3*tper-0.9n} {0.55-vi4/2}
+ {4*tper-1n} {0.55-vi4/2} {4*tper-0.9n} {0.55-vi5/2}
+ {5*tper-1n} {0.55-vi5/2} {5*tper-0.9n} {0.55-vi6/2}
+ {6*tper-1n} {0.55-vi6/2} {6*tper-0.9n} {0.55-vi7/2})
Rinn vinn_s vinn 50

* reltol 1e-3 and a 1 ns step (tstep): against 1e-4 and 0.1 ns, gain_err_pct within 0.0017 % and
* residues within 9 uV at every seed at tt and ss_cold, in a third of the time; a 5 ns step
* moved residues by up to 29 uV. The KLU solver: the same figures as the default one (tt, ss_cold)
.options method=gear reltol=1e-3 klu
.control
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(vinp) v(vinn) v(p1) v(p2) v(d1) v(d0)
tran 1n 349n
let vres = v(voutp) - v(voutn)
let vin = v(vinp) - v(vinn)
let p1 = v(p1)
let p2 = v(p2)
let d1 = v(d1)
let d0 = v(d0)
* post/gain.py: vin at p1 fall, vres and D at p2 fall; one slope, an intercept a segment
wrdata gain_run.txt vres vin p1 p2 d1 d0
.endc
.end
