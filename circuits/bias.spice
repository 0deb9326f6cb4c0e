* bias: wide-swing cascode bias generator of the boosted MDAC amplifier.
* IBIAS (20 uA) flows into ibias. Unit devices: NMOS 8u/0.3u at 20 uA (2.5 uA/um, the main
* sinks' density), PMOS 8u/0.2u at 10 uA (1.25 uA/um, the main top sources' density).
* Each reference device runs at the same drain voltage as the devices it mirrors
* (vxn about 0.14 V, vxp about VDD - 0.14 V): a resistor between a cascode's gate and the
* reference's gate sets that drain voltage (Sooch-type wide-swing cascode).
* Booster bias: 20 uA nominal, (code + 4)/8 through three binary-weighted switched branches.
* Outputs: vbn, vxn (main NMOS sinks and their drain level), vbp, vxp (main PMOS sources and
* their drain level), vbnb, vbpb, vcnb, vcpb (boosters).
.subckt bias ibias trim2 trim1 trim0 vbn vxn vbp vxp vbnb vbpb vcnb vcpb vdd vss
* --- NMOS reference: IBIAS into ibias; vbn = gate, vxn = drain of the unit reference
xrn   ibias vbn vss rppd w=1u l=24u b=0              ; I*R = 0.13 V: lifts the cascode gate so vxn is about 0.11 V; the fold points sit about 0.03 V higher (booster CMFB)
xmnc0 vbn ibias vxn vss sg13_lv_nmos w=8u l=0.3u ng=1   ; cascode of the reference, the unit's size
xmn0  vxn vbn vss vss sg13_lv_nmos w=8u l=0.3u ng=1     ; reference unit, 20 uA at Vds = vxn like the sinks
* --- PMOS reference: 20 uA pulled by a cascoded NMOS unit; vbp = gate, vxp = drain
xmn1  n1 vbn vss vss sg13_lv_nmos w=8u l=0.3u ng=1      ; 20 uA copy of IBIAS
xmnc1 apr ibias n1 vss sg13_lv_nmos w=8u l=0.3u ng=1    ; cascode: n1 at vxn, exact copy
xrp   vbp apr vss rppd w=1u l=24u b=0                ; I*R = 0.13 V below the PMOS reference gate: VDD - vxp about 0.12 V
xmpc0 vbp apr vxp vdd sg13_lv_pmos w=16u l=0.2u ng=2    ; cascode of the PMOS reference
xmp0  vxp vbp vdd vdd sg13_lv_pmos w=16u l=0.2u ng=2    ; two PMOS units, 20 uA at Vds = VDD - vxp
* --- booster reference current: 8 slices of 2.5 uA from vbp, cascoded by apr
xmpt0 t0 vbp vdd vdd sg13_lv_pmos w=8u l=0.2u ng=1      ; base: 4 slices, always on (code 0 gives 4/8)
xmct0 vbnb apr t0 vdd sg13_lv_pmos w=8u l=0.2u ng=1     ; cascode keeps the slice at the reference Vds
xmpt2 t2 vbp vdd vdd sg13_lv_pmos w=8u l=0.2u ng=1      ; trim2: 4 slices
xmct2 u2 apr t2 vdd sg13_lv_pmos w=8u l=0.2u ng=1       ; cascode
xmst2 u2 trim2 vbnb vss sg13_lv_nmos w=2u l=0.13u ng=1  ; switch, on at trim2 = VDD (source near 0.45 V)
xmpt1 t1 vbp vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1      ; trim1: 2 slices
xmct1 u1 apr t1 vdd sg13_lv_pmos w=4u l=0.2u ng=1       ; cascode
xmst1 u1 trim1 vbnb vss sg13_lv_nmos w=2u l=0.13u ng=1  ; switch
xmpta ta vbp vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1    ; trim0: 1 slice
xmcta ua apr ta vdd sg13_lv_pmos w=2u l=0.2u ng=1     ; cascode
xmsta ua trim0 vbnb vss sg13_lv_nmos w=2u l=0.13u ng=1  ; switch
xmnb  vbnb vbnb vss vss sg13_lv_nmos w=16u l=2u ng=2    ; booster NMOS reference: 20 uA at 1.25 uA/um; L 2u: the boosters' NMOS need it for gm/gds
* --- booster PMOS reference: 20 uA
xmnb1 nb1 vbnb vss vss sg13_lv_nmos w=16u l=2u ng=2      ; copy of the booster reference
xmnb2 vbpb vcnb nb1 vss sg13_lv_nmos w=16u l=1u ng=2     ; cascode: the copy sees the reference's Vds, not 0.75 V
xmpb  vbpb vbpb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2      ; booster PMOS reference: 1 uA/um, gm/Id about 15
* --- booster cascode gates: vcnb about 0.54 V, vcpb about VDD - 0.72 V (tt)
xmpcn vcnb vbpb vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1    ; 10 uA into the vcnb diode
xmdcn vcnb vcnb vss vss sg13_lv_nmos w=2u l=2u ng=1         ; weak diode: vcnb about 0.54 V at 10 uA, so the booster sinks sit near 0.2 V and the booster cascodes keep 0.15 V or more down to the 0.38 V output that ff, 1.08 V, 85 C asks
* --- start-up: vbpb and vcnb feed each other (xmpcn on vbpb sets vcnb, xmnb2 on vcnb sets vbpb), so
* --- this loop also rests with no current after power-up (vcnb at 0 V, vbpb at VDD, both boosters
* --- off, the main cascodes starved). vcnb is the loop's state: while it is low, su pulls vbpb down.
xmsk  su vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1           ; weak pull-up of su from the main PMOS reference (set by IBIAS alone): 0.7-0.9 uA, L 1u keeps it small
xmsd  su vcnb vss vss sg13_lv_nmos w=1u l=2u ng=1          ; the vcnb diode's size: 10 uA of pull-down once vcnb is up, so su sits near 0 V in operation
xmsu  vbpb su vss vss sg13_lv_nmos w=1u l=1u ng=1          ; start-up pull-down on vbpb, tens of uA while su is high; off (Vgs near 0) in operation
xmncp vcpb vbnb vss vss sg13_lv_nmos w=8u l=2u ng=1       ; 10 uA out of the vcpb diode
xmdcp vcpb vcpb vdd vdd sg13_lv_pmos w=2u l=1u ng=1         ; weak diode: |Vgs| about 0.72 V at 10 uA, so the booster top sources sit near VDD - 0.25 V and the PMOS cascodes keep room at the 0.6 V output of ff, 85 C
* --- decoupling: the bias lines run under large gate areas whose drains move in every step;
* --- 1 pF MIM on each keeps the kick through Cgd under a millivolt and its recovery out of
* --- the hold phase (a slow common-mode drift without them)
xdbn  vbn vss cap_cmim w=25.8u l=25.8u                     ; 1 pF, main sink gates
xdbp  vdd vbp cap_cmim w=25.8u l=25.8u                     ; 1 pF, tail and top-source gates
xdbnb vbnb vss cap_cmim w=25.8u l=25.8u                    ; 1 pF, booster NMOS gates
xdbpb vdd vbpb cap_cmim w=25.8u l=25.8u                    ; 1 pF, booster PMOS gates
xdcnb vcnb vss cap_cmim w=25.8u l=25.8u                    ; 1 pF, booster NMOS cascode gates
xdcpb vdd vcpb cap_cmim w=25.8u l=25.8u                    ; 1 pF, booster PMOS cascode gates
.ends bias
