* ghalf: one gated-oscillator half, lsff and two delay stages (vreg domain)
* gi: g buffered into vreg at the flip-flop's AND input, the other half's detector reference
.subckt ghalf g vctrl b2 b1 b0 a gi vreg vss
Xff g d2 a d gi vreg vss lsff
* two stages, five inversions in the ring: with junctions, four stages left the fastest band
* under 4.7 GHz at ss with doubled wires even unloaded
Xs1 d n1 vctrl b2 b1 b0 vreg vss dstage
Xs2 n1 d2 vctrl b2 b1 b0 vreg vss dstage
* wire loads, 2 units between leaves
Cw1 d vss {0.3f*wire_k*kc}
Cw2 n1 vss {0.3f*wire_k*kc}
Cw3 d2 vss {0.3f*wire_k*kc}
.ends
