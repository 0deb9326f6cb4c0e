* cmfb: Castello switched-capacitor common-mode feedback of the main amplifier.
* cs holds vcm - vbn, so cmc = vbn when the output common mode is vcm; cr is charged between vcm
* and vbn in p2 (the sense side stays untouched while the residue settles) and put across cs in p1.
* Output CM up -> cmc up -> more sink current -> output CM down.
.subckt cmfb outp outn vcm cmc vbn p1 p1b p2 p2b vdd vss
xcsp  outp cmc cap_cmim w=7.31u l=7.31u                    ; 0.08 pF sense cap: 1.6 x, as the cmc sink gates it drives
xcsn  outn cmc cap_cmim w=7.31u l=7.31u                    ; 0.08 pF sense cap: 1.6 x, as the cmc sink gates it drives
xcrp  ap bp cap_cmim w=10.34u l=10.34u                       ; 0.16 pF refresh cap (2 x cs): a CM error falls to 1/3 each period
xcrn  an bn cap_cmim w=10.34u l=10.34u                       ; 0.16 pF refresh cap
* p2: refresh caps between vcm and vbn
xs1n  ap p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; CMOS switch, near minimum: 0.1 pF settles in a few ns
xs1p  ap p2b vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs2n  bp p2 vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2p  bp p2b vbn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs3n  an p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs3p  an p2b vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs4n  bn p2 vbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs4p  bn p2b vbn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* p1: refresh caps across the sense caps
xs5n  ap p1 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs5p  ap p1b outp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs6n  bp p1 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs6p  bp p1b cmc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs7n  an p1 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs7p  an p1b outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs8n  bn p1 cmc vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs8p  bn p1b cmc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends cmfb
