* ghalf: one gated-oscillator half = lsff + Ns = 4 dstages (vreg domain).
* Loop: a -> AND(gi, a) = d -> 4 inverting stages (non-inverting line) -> d2 -> a = NOT d2.
* 7 inversions around the loop: a toggles every T/2 = t_nand + t_and + t_line while g = 1,
* and stops with a = 1 while g = 0 (d = 0 drains the line, d2 = 0).
* Ports: g vctrl b2 b1 b0 a gi vreg vss. gi is added against the plan: the buffered g at the
* flip-flop's AND input, the reference edge for the other half's phase detector.
* Band code b2..b0: 0 = slowest band, 7 = fastest. Higher vctrl = faster.
* Devices: 14 (lsff) + 4 x 7 (dstage) = 42.
.subckt ghalf g vctrl b2 b1 b0 a gi vreg vss
Xff g d2 a d gi vreg vss lsff
* Ns = 4: the fewest stages that keep the line non-inverting and the fastest band above
* 4.7 GHz at ss with doubled wires; 6 stages would cost that margin.
Xs1 d n1 vctrl b2 b1 b0 vreg vss dstage
Xs2 n1 n2 vctrl b2 b1 b0 vreg vss dstage
Xs3 n2 n3 vctrl b2 b1 b0 vreg vss dstage
Xs4 n3 d2 vctrl b2 b1 b0 vreg vss dstage
* Wire loads, 2 units on each net between leaves.
Cw1 d vss {0.3f*wire_k*kc}
Cw2 n1 vss {0.3f*wire_k*kc}
Cw3 n2 vss {0.3f*wire_k*kc}
Cw4 n3 vss {0.3f*wire_k*kc}
Cw5 d2 vss {0.3f*wire_k*kc}
.ends
