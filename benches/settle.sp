* settle: residue settling of the whole stage (plan, "Benches", settle; design-review F6, F10).
* Eight periods, one input each: 0 and -0.5 V warm up (the second leaves -0.5 V on the next
* stage), then +0.5 and -0.5 V (full-scale residue steps of both signs, charge sharing with the
* next stage's caps) and +0.11, +0.14, -0.11, -0.14 V, either side of both thresholds, so that
* D = 0 (Cs to VCM, 0.11 V x 2 of net charge through the VCM switches), +1 and -1 all settle.
* The same sequence runs again with every period 250 ns long and p2 held 223 ns; its residue
* 200 ns after p2 rise is the final value. post/settle.py prints the error at p2 + 20 ns and
* p2 + 10 ns of each step, the step it saw and its time to 0.5 mV. Only stage-level nets are
* saved, so the deck runs on the drawn ota's extracted netlist (whose devices are renumbered).
.include ../circuits/stage.spice
.include stage_tb.inc
.include cal_off.inc

.include settle_in.inc

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(p2)
tran 0.1n 400n
let vres = v(voutp) - v(voutn)
let p2 = v(p2)
wrdata settle_run.txt vres p2
* the reference: every period 250 ns, p2 held 223 ns
alterparam tper=250n
reset
save v(voutp) v(voutn) v(p2)
tran 0.5n 2000n
let vres = v(voutp) - v(voutn)
let p2 = v(p2)
wrdata settle_ref.txt vres p2
.endc
.end
