* settle_f6: the settle bench (benches/settle.sp) on the schematic with each NMOS cascode
* branch's current saved (design review F6: full slew steers the tail to one side; neither
* cascode may cut off). Run outside CI, since its device probes name schematic devices, which the
* extracted ota renumbers: `make f6` (configuration crossings/f6.toml, --schematic, four corners).
* post/settle.py prints icas_np_min_ua and icas_nn_min_ua, the least current of each branch
* over the judged holds, beside the settling figures.
.include ../circuits/stage.spice
.include stage_tb.inc
.include cal_off.inc

.include settle_in.inc

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(p2) @n.xstage.xota.xmain.xmnp.nsg13_lv_nmos[ids]
+ @n.xstage.xota.xmain.xmnn.nsg13_lv_nmos[ids]
tran 0.1n 400n
let vres = v(voutp) - v(voutn)
let p2 = v(p2)
let icas_np = @n.xstage.xota.xmain.xmnp.nsg13_lv_nmos[ids]
let icas_nn = @n.xstage.xota.xmain.xmnn.nsg13_lv_nmos[ids]
wrdata settle_run.txt vres p2 icas_np icas_nn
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
