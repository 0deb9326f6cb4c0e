* boost_n: gain booster of the NMOS cascodes: a PMOS-input folded cascode (it senses the fold
* points at about 0.14 V) with its own CMFB, two PMOS pairs that hold the fold points' common mode
* at vxn by steering extra sink current. Inverting: xnp up -> gnp down -> xnp back down.
* Twice the first design's fingers at every device (220 uA at trim 4), since the main cascodes it
* drives doubled: f_ub_n and its own poles stay where they were.
* Output range: 0.38 V (ff, 1.08 V, 85 C) to 0.60 V (ss, -20 C), between fa (about 0.2 V, from
* vcnb) and pa (about VDD - 0.25 V, from vcpb), at least 0.15 V on each cascode.
.subckt boost_n xnp xnn gnp gnn vxn vbnb vbpb vcnb vcpb vdd vss
* --- input pair
xmt   t vbpb vdd vdd sg13_lv_pmos w=80u l=0.3u ng=8        ; tail 80 uA: 4 x the PMOS reference (10u/0.3u fingers, its own)
xm1   fa xnp t t sg13_lv_pmos w=60u l=0.3u ng=6            ; 40 uA, gm/Id about 18; L 0.3 keeps its ro off the fold point
xm2   fb xnn t t sg13_lv_pmos w=60u l=0.3u ng=6            ; matched half
* --- NMOS sinks (fold points fa, fb at about 0.2 V)
xm3   fa vbnb vss vss sg13_lv_nmos w=32u l=2u ng=4         ; 40 uA fixed (4 of the booster reference's 8u/2u fingers): with the CMFB share the sink meets the 70 uA the branch draws; L 2u for ro at 0.2 V
xm4   fb vbnb vss vss sg13_lv_nmos w=32u l=2u ng=4         ; as xm3
xm3c  fa cmb vss vss sg13_lv_nmos w=12u l=0.5u ng=2         ; 30 uA from the CMFB, 0.75 x the diode (range 0..60 uA); L 0.5u keeps the CM mirror pole near 300 MHz, small share keeps the fold point's ro
xm4c  fb cmb vss vss sg13_lv_nmos w=12u l=0.5u ng=2         ; as xm3c
* --- cascodes and PMOS loads; output gnp on the xnp side (inverting)
xm5   gnp vcnb fa vss sg13_lv_nmos w=20u l=0.8u ng=2         ; 30 uA, NMOS cascode; L 0.8u: gm*ro for the booster gain, short enough that fa's pole stays above the booster loop's crossover at ss, -20 C
xm6   gnn vcnb fb vss sg13_lv_nmos w=20u l=0.8u ng=2         ; as xm5
xm7   gnp vcpb pa vdd sg13_lv_pmos w=60u l=0.6u ng=6       ; 30 uA, PMOS cascode; L 0.6u for gm*ro (booster gain at 85 C)
xm8   gnn vcpb pb vdd sg13_lv_pmos w=60u l=0.6u ng=6       ; as xm7
xm9   pa vbpb vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6       ; 30 uA source: half the pair's current, so half the noise current of a full branch (the output branch is this booster's main noise after the pair)
xm10  pb vbpb vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6       ; as xm9
* --- CMFB: fold-point common mode against vxn
xmt1  s1 vbpb vdd vdd sg13_lv_pmos w=40u l=0.3u ng=4       ; 40 uA tail
xmt2  s2 vbpb vdd vdd sg13_lv_pmos w=40u l=0.3u ng=4       ; 40 uA tail
xmd1  cma xnp s1 s1 sg13_lv_pmos w=40u l=0.3u ng=4         ; senses xnp; 20 uA in weak inversion for gm
xmr1  cmb vxn s1 s1 sg13_lv_pmos w=40u l=0.3u ng=4         ; reference side into the diode
xmd2  cma xnn s2 s2 sg13_lv_pmos w=40u l=0.3u ng=4         ; senses xnn
xmr2  cmb vxn s2 s2 sg13_lv_pmos w=40u l=0.3u ng=4         ; reference side
xmcd  cmb cmb vss vss sg13_lv_nmos w=16u l=0.5u ng=2          ; diode, 40 uA at balance; mirrored 0.75:1 into xm3c, xm4c
xmca  cma cma vss vss sg13_lv_nmos w=16u l=0.5u ng=2          ; matching diode: both sides of the pairs see equal Vds
.ends boost_n
