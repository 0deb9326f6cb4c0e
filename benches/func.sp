* func: the whole stage on transistors, residue and decision at 16 inputs over full scale
* (four within 10 mV of a threshold) and at four forced decisions near both thresholds.
* One input a period (T = 50 ns) after two warm-up periods; each input steps at 49 ns of the
* period before (1 ns after p2 fall, 100 ps edge, 50 ohm a side) and is settled long before
* p1e opens at 22.5 ns. Periods 18-21 force D through cal_en: vin = +0.12 with D = +1,
* +0.13 with D = 0, -0.12 with D = -1, -0.13 with D = 0. The deck writes the nodes that
* post/func.py reads: vin and cal code (p1), residue, code d1 d0 and the reference pins
* (p2 fall), and the power
* drawn from the supply (with IBIAS), the references, vcm, vcmi and the clocks.
.include ../circuits/stage.spice
.include stage_tb.inc

* --- input, differential about VCM 0.55 V; periods 0-1 warm-up at 0, then
* -0.47 +0.41 -0.31 +0.26 -0.133 +0.117 -0.05 +0.47 -0.39 +0.133 -0.117 +0.01 -0.22 +0.33
* +0.06 +0.19, then the forced +0.12 +0.13 -0.12 -0.13 (V, differential)
Vinp vinp_s 0 PWL(0 0.5500
+ 99.0n 0.5500 99.1n 0.3150
+ 149.0n 0.3150 149.1n 0.7550
+ 199.0n 0.7550 199.1n 0.3950
+ 249.0n 0.3950 249.1n 0.6800
+ 299.0n 0.6800 299.1n 0.4835
+ 349.0n 0.4835 349.1n 0.6085
+ 399.0n 0.6085 399.1n 0.5250
+ 449.0n 0.5250 449.1n 0.7850
+ 499.0n 0.7850 499.1n 0.3550
+ 549.0n 0.3550 549.1n 0.6165
+ 599.0n 0.6165 599.1n 0.4915
+ 649.0n 0.4915 649.1n 0.5550
+ 699.0n 0.5550 699.1n 0.4400
+ 749.0n 0.4400 749.1n 0.7150
+ 799.0n 0.7150 799.1n 0.5800
+ 849.0n 0.5800 849.1n 0.6450
+ 899.0n 0.6450 899.1n 0.6100
+ 949.0n 0.6100 949.1n 0.6150
+ 999.0n 0.6150 999.1n 0.4900
+ 1049.0n 0.4900 1049.1n 0.4850)
Rinp vinp_s vinp 50
Vinn vinn_s 0 PWL(0 0.5500
+ 99.0n 0.5500 99.1n 0.7850
+ 149.0n 0.7850 149.1n 0.3450
+ 199.0n 0.3450 199.1n 0.7050
+ 249.0n 0.7050 249.1n 0.4200
+ 299.0n 0.4200 299.1n 0.6165
+ 349.0n 0.6165 349.1n 0.4915
+ 399.0n 0.4915 399.1n 0.5750
+ 449.0n 0.5750 449.1n 0.3150
+ 499.0n 0.3150 499.1n 0.7450
+ 549.0n 0.7450 549.1n 0.4835
+ 599.0n 0.4835 599.1n 0.6085
+ 649.0n 0.6085 649.1n 0.5450
+ 699.0n 0.5450 699.1n 0.6600
+ 749.0n 0.6600 749.1n 0.3850
+ 799.0n 0.3850 799.1n 0.5200
+ 849.0n 0.5200 849.1n 0.4550
+ 899.0n 0.4550 899.1n 0.4900
+ 949.0n 0.4900 949.1n 0.4850
+ 999.0n 0.4850 999.1n 0.6100
+ 1049.0n 0.6100 1049.1n 0.6150)
Rinn vinn_s vinn 50

* --- calibration force, logic levels through 1 kohm: cal_en from period 18 on;
* (cal_d1, cal_d0) = 10, 00, 01, 00 in periods 18, 19, 20, 21
Vcal_en cal_en_s 0 PWL(0 0 899.0n 0 899.1n {vdd})
Rcal_en cal_en_s cal_en 1k
Vcal_d1 cal_d1_s 0 PWL(0 0 899.0n 0 899.1n {vdd} 949.0n {vdd} 949.1n 0)
Rcal_d1 cal_d1_s cal_d1 1k
Vcal_d0 cal_d0_s 0 PWL(0 0 999.0n 0 999.1n {vdd} 1049.0n {vdd} 1049.1n 0)
Rcal_d0 cal_d0_s cal_d0 1k

* the KLU solver: the same figures as the default one (tt, ss_cold), less CPU
.options method=gear reltol=1e-3 klu
.control
* reltol 1e-3 and a 0.5 ns step (from 1e-4 and 0.2 ns): reconstruction errors within 0.005 LSB
* and power within 0.001 mW at tt and ss_cold, 2.3 times less CPU
save v(vdd) v(vrefp) v(vrefn) v(vinp) v(vinn) v(voutp) v(voutn) v(d1) v(d0) v(cal_en) v(cal_d1) v(cal_d0)
+ i(vdd) v(vrefp_s) i(vrefp) v(vrefn_s) i(vrefn) v(vcm_s) i(vvcm) v(vcmi_s) i(vvcmi)
+ v(p1_s) i(vp1) v(p1e_s) i(vp1e) v(p2_s) i(vp2)
tran 0.5n 1100n
set wr_singlescale
set wr_vecnames
wrdata func_sig.txt v(vdd) v(vrefp) v(vrefn) v(vinp) v(vinn) v(voutp) v(voutn) v(d1) v(d0) v(cal_en) v(cal_d1) v(cal_d0)
* power delivered by each source, -v i (i(V) flows into the source's + node)
let p_vdd = -v(vdd)*i(vdd)
let p_vrefp = -v(vrefp_s)*i(vrefp)
let p_vrefn = -v(vrefn_s)*i(vrefn)
let p_vcm = -v(vcm_s)*i(vvcm)
let p_vcmi = -v(vcmi_s)*i(vvcmi)
let p_p1 = -v(p1_s)*i(vp1)
let p_p1e = -v(p1e_s)*i(vp1e)
let p_p2 = -v(p2_s)*i(vp2)
wrdata func_pwr.txt p_vdd p_vrefp p_vrefn p_vcm p_vcmi p_p1 p_p1e p_p2
.endc
.end
