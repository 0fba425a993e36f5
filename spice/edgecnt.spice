* edgecnt: arming counter of one half
* johnson states 1000 1100 1110 1111 0111 0011 0001 0000; arm = state 7 (q3 & !q2), taken by the
* detector's flop on the 8th rise. clr = g-rise pulse OR a latch set by rst: after preset or free
* run the counter stays clear until its own g rises, so a half never counts a partial run.
.subckt edgecnt ck g rst arm clr vdd vss
X0 ck clr qb3 q0 qb0 vdd vss tspc
X1 ck clr q0 q1 qb1 vdd vss tspc
X2 ck clr q1 q2 qb2 vdd vss tspc
X3 ck clr q2 q3 qb3 vdd vss tspc
* arm = AND(q3, qb2); qb2 rises last, so its nmos sits at the output
* series nmos and inverter pmos 3 fins: arm's rise is the arming latency (T/4 at ss)
N1 armb qb2 vdd vdd pmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N2 armb q3 vdd vdd pmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N3 armb qb2 na vss nmos_lvt nfin=3 l=20n asej=0 adej=714e-18 psej=0 pdej=246e-9
N4 na q3 vss vss nmos_lvt nfin=3 l=20n asej=714e-18 adej=714e-18 psej=246e-9 pdej=246e-9
N5 arm armb vdd vdd pmos_lvt nfin=3 l=20n asej=714e-18 adej=714e-18 psej=246e-9 pdej=246e-9
N6 arm armb vss vss nmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
* g rise pulse: 21 ps tt, 33 ps ss; a stack of two 20 nm gates sets the width
N7a g1 g n7m vdd pmos_lvt nfin=1 l=20n asej=0 adej=238e-18 psej=0 pdej=82e-9
N7b n7m g vdd vdd pmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N8a g1 g n8m vss nmos_lvt nfin=1 l=20n asej=0 adej=238e-18 psej=0 pdej=82e-9
N8b n8m g vss vss nmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N9 g2 g1 vdd vdd pmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N10 g2 g1 vss vss nmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N11 gdb g2 vdd vdd pmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N12 gdb g2 vss vss nmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
* pb = NAND(g, gdb), 2-fin stack for a sharp start
N13 pb g vdd vdd pmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N14 pb gdb vdd vdd pmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N15 pb g np vss nmos_lvt nfin=2 l=20n asej=0 adej=476e-18 psej=0 pdej=164e-9
N16 np gdb vss vss nmos_lvt nfin=2 l=20n asej=476e-18 adej=476e-18 psej=164e-9 pdej=164e-9
* p drives the latch only
N17 p pb vdd vdd pmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N18 p pb vss vss nmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
* hold latch: rst sets h, p clears it
N19 nh1 rst vdd vdd pmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N20 hb h nh1 vdd pmos_lvt nfin=1 l=20n asej=0 adej=238e-18 psej=0 pdej=82e-9
N21 hb rst vss vss nmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N22 hb h vss vss nmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N23 nh2 p vdd vdd pmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N24 h hb nh2 vdd pmos_lvt nfin=1 l=20n asej=0 adej=238e-18 psej=0 pdej=82e-9
N25 h p vss vss nmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
N26 h hb vss vss nmos_lvt nfin=1 l=20n asej=238e-18 adej=238e-18 psej=82e-9 pdej=82e-9
* clr = p OR h, 2 fins: five flop resets and wire
N27 clr pb vdd vdd pmos_lvt nfin=2 l=20n asej=476e-18 adej=476e-18 psej=164e-9 pdej=164e-9
N28 clr hb vdd vdd pmos_lvt nfin=2 l=20n asej=476e-18 adej=476e-18 psej=164e-9 pdej=164e-9
N29 clr pb nc vss nmos_lvt nfin=2 l=20n asej=0 adej=476e-18 psej=0 pdej=164e-9
N30 nc hb vss vss nmos_lvt nfin=2 l=20n asej=476e-18 adej=476e-18 psej=164e-9 pdej=164e-9
*
* wire loads: 2 units on nets between the flops and the gates, 1 unit inside the gates
Cw1 q0 vss {0.3f*wire_k*kc}
Cw2 q1 vss {0.3f*wire_k*kc}
Cw3 q2 vss {0.3f*wire_k*kc}
Cw4 q3 vss {0.3f*wire_k*kc}
Cw5 qb2 vss {0.3f*wire_k*kc}
Cw6 qb3 vss {0.3f*wire_k*kc}
Cw7 clr vss {0.3f*wire_k*kc}
Cw8 arm vss {0.3f*wire_k*kc}
Cg1 armb vss {0.15f*wire_k*kc}
Cg2 na vss {0.15f*wire_k*kc}
Cg3 g1 vss {0.15f*wire_k*kc}
Cg4 g2 vss {0.15f*wire_k*kc}
Cg5 gdb vss {0.15f*wire_k*kc}
Cg6 pb vss {0.15f*wire_k*kc}
Cg7 np vss {0.15f*wire_k*kc}
Cg8 p vss {0.15f*wire_k*kc}
Cg9 hb vss {0.15f*wire_k*kc}
Cg10 h vss {0.15f*wire_k*kc}
Cg11 nh1 vss {0.15f*wire_k*kc}
Cg12 nh2 vss {0.15f*wire_k*kc}
Cg13 nc vss {0.15f*wire_k*kc}
.ends edgecnt
