* sources: the bench's supplies, references, bias current, trim and clocks, with real source
* impedances and edges, shared by the whole-stage bench (stage_tb.inc) and by loops. It runs at
* the corner's {vdd}.

* tper: the clock period (50 ns; the settle bench's reference stretches it to hold p2 longer);
* pwrup = 1 ramps the supplies, references, VCM, VCMI and IBIAS from 0 in 100 ns (startup bench)
* ibias_k scales IBIAS (1: 20 uA); a corner's params set it, since signoff repeats them after the deck;
* vbn_ic: the start value of the CMFB's control node (its steady value is vbn, about 0.36 V at tt;
* a deck that reads vbn from an operating point first sets it with alterparam)
.param tper=50n pwrup=0 ic_cm=-1 ibias_k=1 vbn_ic=0.36

* --- supplies: the stage on Vdd; the next stage on its own Vddl so it stays out of the power
Vdd vdd 0 PWL(0 {vdd*(1-pwrup)} 100n {vdd})
Vss vss 0 0
Vddl vddl 0 PWL(0 {vdd*(1-pwrup)} 100n {vdd})

* --- references: source, 5 ohm output resistance, 200 pF decoupling (MIM, 365u x 365u)
Vrefp vrefp_s 0 PWL(0 {0.80*(1-pwrup)} 100n 0.80)
Rrefp vrefp_s vrefp 5
XCrefp vrefp vss cap_cmim w=365u l=365u
Vrefn vrefn_s 0 PWL(0 {0.30*(1-pwrup)} 100n 0.30)
Rrefn vrefn_s vrefn 5
XCrefn vrefn vss cap_cmim w=365u l=365u
* common mode: the D = 0 reference level and the CMFB target, decoupled like the references
Vvcm vcm_s 0 PWL(0 {0.55*(1-pwrup)} 100n 0.55)
Rvcm vcm_s vcm 5
XCvcm vcm vss cap_cmim w=365u l=365u
* summing-node reset level for the PMOS input pair
Vvcmi vcmi_s 0 PWL(0 {0.35*(1-pwrup)} 100n 0.35)
Rvcmi vcmi_s vcmi 10
XCvcmi vcmi vss cap_cmim w=115u l=115u

* --- bias: 20 uA into the ibias pin from a current source at VDD with 100 Mohm beside it
Iibias vdd ibias PWL(0 {20u*ibias_k*(1-pwrup)} 100n {20u*ibias_k})
Ribias vdd ibias 100Meg

* --- trim<2:0> = 4 (100 %): logic levels through 1 kohm
Rtrim2 vdd trim2 1k
Rtrim1 trim1 vss 1k
Rtrim0 trim0 vss 1k

* --- clocks, T = 50 ns, 100 ps edges centred on the nominal instants, each through 50 ohm:
* p1 1.0-23.0 ns, p1e 1.0-22.5 ns, p2 25.0-48.0 ns; p2e 25.0-47.5 ns for the next stage
Vp1 p1_s 0 PULSE(0 {vdd} 0.95n 100p 100p 21.9n {tper})
Rp1 p1_s p1 50
Vp1e p1e_s 0 PULSE(0 {vdd} 0.95n 100p 100p 21.4n {tper})
Rp1e p1e_s p1e 50
Vp2 p2_s 0 PULSE(0 {vdd} 24.95n 100p 100p {tper-27.1n} {tper})
Rp2 p2_s p2 50
Vp2e p2e_s 0 PULSE(0 {vdd} 24.95n 100p 100p {tper-27.6n} {tper})
Rp2e p2e_s p2e 50

