* settle: residue settling of the whole stage (plan, "Benches", settle; design-review F6, F10)
.include ../circuits/stage.spice
.include stage_tb.inc
.include cal_off.inc

* eight periods, one input each: two of warm-up, then full-scale steps of both signs and inputs
* either side of both thresholds, so that D = 0, +1 and -1 all settle
.include settle_in.inc

* reltol 1e-3, not 1e-4: the errors at p2 + 10 ns and + 20 ns move by under 0.025 and 0.001 mV
* (tt, ss_cold), the finals by under 1 uV; the KLU solver moves them by under 0.01 uV
.options method=gear klu
.control
set wr_singlescale
set wr_vecnames
* stage-level nets only: the drawn ota's extracted netlist renumbers its devices
save v(voutp) v(voutn) v(p2)
tran 0.2n 400n
let vres = v(voutp) - v(voutn)
let p2 = v(p2)
wrdata settle_run.txt vres p2
* the reference: every period 250 ns, p2 held 223 ns; its residue 200 ns after p2 rise is the
* final value. Its 0.5 ns step limit stays: 1 ns moved the finals by up to 11 uV at ss_cold, 5 ns
* by 30 uV (with 5 ns the output common mode ran up to 4 mV off in the first period)
alterparam tper=250n
reset
save v(voutp) v(voutn) v(p2)
tran 0.5n 2000n
let vres = v(voutp) - v(voutn)
let p2 = v(p2)
wrdata settle_ref.txt vres p2
.endc
.end
