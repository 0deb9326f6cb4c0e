* boost_n: gain booster of the NMOS cascodes. Small fully differential folded cascode with a
* PMOS input pair (it senses the fold points at about 0.14 V) and its own continuous-time CMFB:
* two PMOS pairs compare the fold points' common mode with vxn (the bias reference's drain
* level) and steer extra sink current, so the fold points sit at vxn.
* Inverting from xnp to gnp: xnp up -> gnp down -> xnp back down.
* Currents at trim 4: tail 40 uA, sinks 35 uA (20 fixed + 15 from the CMFB), branches 15 uA,
* CMFB 2 x 20 uA: 110 uA. The output branch carries half the pair's current: its PMOS sources
* (xm9, xm10) and the sinks are this booster's main noise after the pair, and its noise reaches
* the stage's output through the fold points' capacitance (noise bench, hold part).
* Output levels: its output (the main NMOS cascode gates, 0.38 V at ff, 1.08 V, 85 C to 0.60 V at
* ss, -20 C) sits between the NMOS stack (fa at about 0.2 V from vcnb) and the PMOS stack (pa at
* about VDD - 0.25 V from vcpb), with at least 0.15 V across each cascode at every corner.
.subckt boost_n xnp xnn gnp gnn vxn vbnb vbpb vcnb vcpb vdd vss
* --- input pair
xmt   t vbpb vdd vdd sg13_lv_pmos w=40u l=0.3u ng=4        ; tail 40 uA: twice the PMOS reference
xm1   fa xnp t t sg13_lv_pmos w=30u l=0.3u ng=3            ; 20 uA, gm/Id about 18; L 0.3 keeps its ro off the fold point
xm2   fb xnn t t sg13_lv_pmos w=30u l=0.3u ng=3            ; matched half
* --- NMOS sinks (fold points fa, fb at about 0.2 V)
xm3   fa vbnb vss vss sg13_lv_nmos w=16u l=2u ng=2         ; 20 uA fixed (the NMOS booster reference's size): with the CMFB share the sink meets the 35 uA the branch draws; L 2u for ro at 0.2 V
xm4   fb vbnb vss vss sg13_lv_nmos w=16u l=2u ng=2         ; as xm3
xm3c  fa cmb vss vss sg13_lv_nmos w=6u l=0.5u ng=1         ; 15 uA from the CMFB, 0.75 x the diode (range 0..30 uA); L 0.5u keeps the CM mirror pole near 300 MHz, small share keeps the fold point's ro
xm4c  fb cmb vss vss sg13_lv_nmos w=6u l=0.5u ng=1         ; as xm3c
* --- cascodes and PMOS loads; output gnp on the xnp side (inverting)
xm5   gnp vcnb fa vss sg13_lv_nmos w=10u l=0.8u ng=1         ; 15 uA, NMOS cascode; L 0.8u: gm*ro for the booster gain, short enough that fa's pole stays above the booster loop's crossover at ss, -20 C
xm6   gnn vcnb fb vss sg13_lv_nmos w=10u l=0.8u ng=1         ; as xm5
xm7   gnp vcpb pa vdd sg13_lv_pmos w=30u l=0.6u ng=3       ; 15 uA, PMOS cascode; L 0.6u for gm*ro (booster gain at 85 C)
xm8   gnn vcpb pb vdd sg13_lv_pmos w=30u l=0.6u ng=3       ; as xm7
xm9   pa vbpb vdd vdd sg13_lv_pmos w=15u l=0.3u ng=3       ; 15 uA source: 0.75 x the PMOS reference; half the first cut's current, so half its noise current
xm10  pb vbpb vdd vdd sg13_lv_pmos w=15u l=0.3u ng=3       ; as xm9
* --- CMFB: fold-point common mode against vxn
xmt1  s1 vbpb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2       ; 20 uA tail
xmt2  s2 vbpb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2       ; 20 uA tail
xmd1  cma xnp s1 s1 sg13_lv_pmos w=20u l=0.3u ng=2         ; senses xnp; 10 uA in weak inversion for gm
xmr1  cmb vxn s1 s1 sg13_lv_pmos w=20u l=0.3u ng=2         ; reference side into the diode
xmd2  cma xnn s2 s2 sg13_lv_pmos w=20u l=0.3u ng=2         ; senses xnn
xmr2  cmb vxn s2 s2 sg13_lv_pmos w=20u l=0.3u ng=2         ; reference side
xmcd  cmb cmb vss vss sg13_lv_nmos w=8u l=0.5u ng=1          ; diode, 20 uA at balance; mirrored 0.75:1 into xm3c, xm4c
xmca  cma cma vss vss sg13_lv_nmos w=8u l=0.5u ng=1          ; matching diode: both sides of the pairs see equal Vds
.ends boost_n
