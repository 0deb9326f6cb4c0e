* fc_main: PMOS-input folded cascode, the main amplifier of the MDAC (NMOS cascode gates from
* boost_n, PMOS cascode gates from boost_p; cmc is the CMFB's handle).
* Polarity: inp drives the side folded into outn, so v(outp)-v(outn) = +A (v(inp)-v(inn)).
* Every mirror repeats the bias generator's unit fingers (NMOS 8u/0.3u, PMOS 8u/0.2u): a wider
* finger is not the same device (a 12.8u NMOS finger carries 22 % more per um).
.subckt fc_main inp inn outp outn xnp xnn gnp gnn xpp xpn gpp gpn cmc vbn vbp vdd vss
* --- tail and input pair
xmt   tail vbp vdd vdd sg13_lv_pmos w=560u l=0.2u ng=70    ; 70 PMOS units: 0.8 mA at 1.08 V (Vds 0.24 V), 0.9 mA at tt; 1.25 uA/um keeps Vds_sat < 0.15 V
xmip  xnn inp tail tail sg13_lv_pmos w=220u l=0.13u ng=44  ; 0.4 mA, gm/Id about 17: gm 6.7 mS, 1.6 x for the 0.8 pF network (noise 1/sqrt(C)); body to source (own well)
xmin  xnp inn tail tail sg13_lv_pmos w=220u l=0.13u ng=44  ; matched half of the pair
* --- NMOS sinks at the fold points (Vds about 0.14 V)
xmsp  xnp vbn vss vss sg13_lv_nmos w=280u l=0.3u ng=35     ; 35 units: 0.7 mA at 2.5 uA/um (moderate inversion, saturated at 0.14 V)
xmcp  xnp cmc vss vss sg13_lv_nmos w=104u l=0.3u ng=13     ; 13 units on cmc: 0.26 mA, the CMFB's handle (27 % of the sink, as before)
xmsn  xnn vbn vss vss sg13_lv_nmos w=280u l=0.3u ng=35     ; as xmsp
xmcn  xnn cmc vss vss sg13_lv_nmos w=104u l=0.3u ng=13     ; as xmcp
* --- NMOS cascodes, gates boosted
xmnp  outp gnp xnp vss sg13_lv_nmos w=280u l=0.3u ng=28    ; 0.56 mA at 2 uA/um: Vds_sat under 0.1 V for the 0.29 V low output at full scale; twice boost_n's load as before, so f_ub_n holds with boost_n doubled
xmnn  outn gnn xnn vss sg13_lv_nmos w=280u l=0.3u ng=28    ; as xmnp
* --- PMOS cascodes, gates boosted
xmpp  outp gpp xpp vdd sg13_lv_pmos w=560u l=0.2u ng=70    ; 0.56 mA at 1 uA/um: Vds_sat about 0.1 V at 85 C; twice boost_p's load, boost_p doubled
xmpn  outn gpn xpn vdd sg13_lv_pmos w=560u l=0.2u ng=70    ; as xmpp
* --- PMOS top sources (Vds about 0.14 V)
xmsp2 xpp vbp vdd vdd sg13_lv_pmos w=448u l=0.2u ng=56     ; 56 PMOS units: 0.56 mA = I_c (>= 0.7 I_tail: neither cascode cuts off in full slew)
xmsn2 xpn vbp vdd vdd sg13_lv_pmos w=448u l=0.2u ng=56     ; as xmsp2
.ends fc_main
