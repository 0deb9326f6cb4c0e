* ota: gain-boosted folded-cascode MDAC amplifier, the drawn core. Wires fc_main, boost_n,
* boost_p and cmfb; the bias generator is a leaf cell of its own (bias.spice) whose lines enter
* here as pins. The sign-off takes this file as the whole cell, so it includes its four block
* files; a netlist that includes them again only gets redefinition warnings.
* v(outp)-v(outn) = +A (v(inp)-v(inn)); output common mode = vcm; cmc is brought out for benches.
*
* Ports
*   inp inn outp outn     amplifier input (summing nodes) and output
*   cmc cmg vcm           CMFB control node (the CMFB's output), the cmc sink gates it drives
*                         (two pins, joined one level up, so a loop probe can sit between them),
*                         and the output common-mode target
*   p1 p1b p2 p2b         CMFB clocks and complements
*   bnp bnn gnp gnn       boost_n's outputs and the NMOS cascode gates they drive: two pins each,
*                         joined one level up (the stage), so a loop probe can sit between them
*   bpp bpn gpp gpn       boost_p's outputs and the PMOS cascode gates, likewise
*   vbn vxn vbp vxp       main sink and top-source gates and their reference drain levels (bias)
*   vbnb vbpb vcnb vcpb   booster current and cascode gates (bias)
.include fc_main.spice
.include boost_n.spice
.include boost_p.spice
.include cmfb.spice

.subckt ota inp inn outp outn cmc cmg vcm p1 p1b p2 p2b bnp bnn gnp gnn bpp bpn gpp gpn
+ vbn vxn vbp vxp vbnb vbpb vcnb vcpb vdd vss
xmain inp inn outp outn xnp xnn gnp gnn xpp xpn gpp gpn cmg vbn vbp vdd vss fc_main
xbn   xnp xnn bnp bnn vxn vbnb vbpb vcnb vcpb vdd vss boost_n
xbp   xpp xpn bpp bpn vxp vbnb vbpb vcnb vcpb vdd vss boost_p
xcm   outp outn vcm cmc vbn p1 p1b p2 p2b vdd vss cmfb
.ends ota
