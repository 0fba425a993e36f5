* edgecnt: arming counter of one half (vdd domain).
* Ports: ck g rst arm clr vdd vss (added against the plan's table, which
* lists "ck rst q...", for the clear at g and the arm output): ck = lvlup(a), g = the half's own reference gate, rst = preset OR
* free run (level, active high), arm to the feedback side's phase-detector flop (D input),
* clr to this counter's reset and to the phase detector's rst.
*
* Counter: 4-flop Johnson counter, every flop clocked by ck (synchronous, no ripple), so arm
* waits one flop and one gate after the 7th rise. States after k rises of ck (q0..q3):
* 1000 1100 1110 1111 0111 0011 0001 0000. arm = q3 AND NOT q2 (state 7): rises on the 7th
* rise, falls on the 8th, so a rising-edge flop with D = arm on the same ck takes the 8th
* rise only. Adjacent Johnson states differ in one bit, so the decode has no race.
*
* Clear: clr = p OR h. p is a pulse at each rise of g (g AND NOT g delayed through three
* inverters, about 20-30 ps); h is a latch set by rst and cleared by p, so after rst falls clr
* stays high until the next rise of g ends its pulse: a half released mid-cycle starts from a
* full clear at its own g rise and never counts a partial run. The clear comes at the run's
* start, so a late 8th edge after the handover still arms.
* Devices: 4 x 13 (tspc) + 30 own = 82.
.subckt edgecnt ck g rst arm clr vdd vss
X0 ck clr qb3 q0 qb0 vdd vss tspc
X1 ck clr q0 q1 qb1 vdd vss tspc
X2 ck clr q1 q2 qb2 vdd vss tspc
X3 ck clr q2 q3 qb3 vdd vss tspc
*
* arm = AND(q3, qb2) as NAND + inverter. q3 is already high in state 6; qb2 rises last, so its
* nmos sits next to the output. Series nmos 3 fins and the inverter's pmos 3 fins: the rise
* of arm is the arming latency (budget T/4 at ss, about 30 ps). The pmos of the NAND and the
* nmos of the inverter (arm's fall, one period later) stay at 1 fin.
N1 armb qb2 vdd vdd pmos_lvt nfin=1 l=20n
N2 armb q3 vdd vdd pmos_lvt nfin=1 l=20n
N3 armb qb2 na vss nmos_lvt nfin=3 l=20n
N4 na q3 vss vss nmos_lvt nfin=3 l=20n
N5 arm armb vdd vdd pmos_lvt nfin=3 l=20n
N6 arm armb vss vss nmos_lvt nfin=1 l=20n
*
* g rise pulse. Three minimum inverters make gdb = g delayed and inverted; the first one at
* l = 40n sets most of the width (about 21 ps at tt, 33 ps at ss, well under L = 125 ps).
N7 g1 g vdd vdd pmos_lvt nfin=1 l=40n
N8 g1 g vss vss nmos_lvt nfin=1 l=40n
N9 g2 g1 vdd vdd pmos_lvt nfin=1 l=20n
N10 g2 g1 vss vss nmos_lvt nfin=1 l=20n
N11 gdb g2 vdd vdd pmos_lvt nfin=1 l=20n
N12 gdb g2 vss vss nmos_lvt nfin=1 l=20n
* pb = NAND(g, gdb): low for the pulse. Series nmos 2 fins for a sharp start of the pulse.
N13 pb g vdd vdd pmos_lvt nfin=1 l=20n
N14 pb gdb vdd vdd pmos_lvt nfin=1 l=20n
N15 pb g np vss nmos_lvt nfin=2 l=20n
N16 np gdb vss vss nmos_lvt nfin=2 l=20n
* p = NOT pb, minimum: it only drives the latch.
N17 p pb vdd vdd pmos_lvt nfin=1 l=20n
N18 p pb vss vss nmos_lvt nfin=1 l=20n
*
* Hold latch, two minimum NOR2: hb = NOR(rst, h), h = NOR(p, hb). rst sets h; p clears it.
* With both high (rst during a pulse) h = 0 but clr = p = 1, and h returns when p ends.
N19 nh1 rst vdd vdd pmos_lvt nfin=1 l=20n
N20 hb h nh1 vdd pmos_lvt nfin=1 l=20n
N21 hb rst vss vss nmos_lvt nfin=1 l=20n
N22 hb h vss vss nmos_lvt nfin=1 l=20n
N23 nh2 p vdd vdd pmos_lvt nfin=1 l=20n
N24 h hb nh2 vdd pmos_lvt nfin=1 l=20n
N25 h p vss vss nmos_lvt nfin=1 l=20n
N26 h hb vss vss nmos_lvt nfin=1 l=20n
*
* clr = NAND(pb, hb) = p OR h. 2 fins throughout: clr drives the rst of five flops (four here,
* the phase detector's one) and two wire units.
N27 clr pb vdd vdd pmos_lvt nfin=2 l=20n
N28 clr hb vdd vdd pmos_lvt nfin=2 l=20n
N29 clr pb nc vss nmos_lvt nfin=2 l=20n
N30 nc hb vss vss nmos_lvt nfin=2 l=20n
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
