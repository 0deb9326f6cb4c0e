* boost_p: gain booster of the PMOS cascodes: an NMOS-input folded cascode (it senses the PMOS
* cascode sources at about VDD - 0.14 V) with its own CMFB, two NMOS pairs that hold the sources'
* common mode at vxp by steering part of the top source current. Inverting: xpp up -> gpp down.
* Twice the first design's fingers at every device (320 uA at trim 4), since the main PMOS
* cascodes it drives doubled: f_ub_p and its own poles stay where they were.
.subckt boost_p xpp xpn gpp gpn vxp vbnb vbpb vcnb vcpb vdd vss
* --- input pair
xmt   t vbnb vss vss sg13_lv_nmos w=96u l=2u ng=12          ; tail 120 uA: 6 x the NMOS reference (12 of its 8u/2u fingers); f_ub_p above f_cl at ss, -20 C
xm1   fa xpp t vss sg13_lv_nmos w=48u l=0.5u ng=6          ; 60 uA at 1.25 uA/um, gm/Id about 18; L 0.5 keeps its ro off the fold point
xm2   fb xpn t vss sg13_lv_nmos w=48u l=0.5u ng=6          ; matched half
* --- PMOS top sources (fold points fa, fb at about VDD - 0.2 V)
xm3   fa vbpb vdd vdd sg13_lv_pmos w=60u l=0.3u ng=6       ; 60 uA fixed
xm4   fb vbpb vdd vdd sg13_lv_pmos w=60u l=0.3u ng=6       ; as xm3
xm3c  fa cmb vdd vdd sg13_lv_pmos w=60u l=0.3u ng=6        ; 60 uA from the CMFB, 1.5 x the diode (range 0..120 uA)
xm4c  fb cmb vdd vdd sg13_lv_pmos w=60u l=0.3u ng=6        ; as xm3c
* --- cascodes and NMOS loads; output gpp on the xpp side (inverting)
xm5   gpp vcpb fa vdd sg13_lv_pmos w=60u l=0.3u ng=6       ; 60 uA, PMOS cascode
xm6   gpn vcpb fb vdd sg13_lv_pmos w=60u l=0.3u ng=6       ; as xm5
xm7   gpp vcnb na vss sg13_lv_nmos w=40u l=1u ng=4         ; 60 uA, NMOS cascode, L 1u for gm*ro
xm8   gpn vcnb nb vss sg13_lv_nmos w=40u l=1u ng=4         ; as xm7
xm9   na vbnb vss vss sg13_lv_nmos w=48u l=2u ng=6         ; 60 uA sink: 3 x the NMOS reference; L 2u for ro
xm10  nb vbnb vss vss sg13_lv_nmos w=48u l=2u ng=6         ; as xm9
* --- CMFB: source common mode against vxp
xmt1  s1 vbnb vss vss sg13_lv_nmos w=32u l=2u ng=4         ; 40 uA tail
xmt2  s2 vbnb vss vss sg13_lv_nmos w=32u l=2u ng=4         ; 40 uA tail
xmd1  cma xpp s1 vss sg13_lv_nmos w=16u l=0.3u ng=2         ; senses xpp; 20 uA in weak inversion for gm
xmr1  cmb vxp s1 vss sg13_lv_nmos w=16u l=0.3u ng=2         ; reference side into the diode
xmd2  cma xpn s2 vss sg13_lv_nmos w=16u l=0.3u ng=2         ; senses xpn
xmr2  cmb vxp s2 vss sg13_lv_nmos w=16u l=0.3u ng=2         ; reference side
xmcd  cmb cmb vdd vdd sg13_lv_pmos w=40u l=0.3u ng=4       ; diode, 40 uA at balance; mirrored 1:1 into xm3c, xm4c
xmca  cma cma vdd vdd sg13_lv_pmos w=40u l=0.3u ng=4       ; matching diode: both sides of the pairs see equal Vds
.ends boost_p
