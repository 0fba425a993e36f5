v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlup: level-up from the oscillator domain (vreg, 0.55 V) to vdd (0.7 V), non-inverting.
in -> inverter on vdd (N1 n 4 fins, N2 p 2 fins) -> inb -> inverter on vdd (N3 p 5, N4 n 5) -> out.
Ports: in out vreg vdd vss, as planned. vreg is kept for the planned port list and carries no
device: this form draws nothing from the oscillator domain.
Form: a plain two-inverter chain on vdd, 4 devices. With in at 0.55 V the pmos N2 sees
vgs = -0.15 V and leaks: the ocomb bench prints lvlup_leak_na (about 0.10 uA at tt, 0.18 uA at
ss, 0.24 uA at ff: at most 0.18 uW), against a power budget in mW. A feedback form that cuts it (keeper on inb, pull-up
stack gated from a vreg inverter, 7 devices) was simulated at tt in a design deck not kept:
16 ps into 1 fF against 11 ps for this form in the same deck, 3.6 ps/fF against 2.1 ps/fF (its
keeper fight grows with the load). The plain form was kept for speed and load insensitivity.
Delays: in at vreg/2 to out at vdd/2. Side matching (1 ps) comes from identical instances with
equal loads: at about 2 ps/fF (tt; 3.7 ps/fF at ss) the two PFD sides' loads must agree to 0.3 fF.
Input load 6 fins (N1 + N2), independent of the output load. Wire load: one unit on inb and out.} -560 -620 0 0 0.25 0.25 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=in}
C {opin.sym} 700 -200 0 0 {name=p2 lab=out}
C {iopin.sym} 700 -160 0 0 {name=p3 lab=vreg}
C {iopin.sym} 700 -120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 700 -80 0 0 {name=p5 lab=vss}
T {N1: 4 fins, driven by only 0.55 V of gate drive; it must pull inb down} -560 -40 0 0 0.2 0.2 {}
T {as fast as N2 pulls it up with a full 0.7 V. Sets the rise of out.} -560 -20 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -400 140 0 0 {name=N1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -380 110 0 0 {name=l1 lab=inb}
C {lab_pin.sym} -420 140 0 0 {name=l2 lab=in}
C {lab_pin.sym} -380 170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -380 140 0 0 {name=l4 lab=vss}
T {N2: 2 fins, the leaking device (vgs -0.15 V with in high);} -560 220 0 0 0.2 0.2 {}
T {2 fins balance the rise of inb against N1's fall.} -560 240 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 320 0 0 {name=N2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -380 290 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -420 320 0 0 {name=l6 lab=in}
C {lab_pin.sym} -380 350 0 0 {name=l7 lab=inb}
C {lab_pin.sym} -380 320 0 0 {name=l8 lab=vdd}
T {Output inverter: N3 p 5 fins, N4 n 5 fins: full 0.7 V gate drive,} -100 -40 0 0 0.2 0.2 {}
T {rise and fall within 0.4 ps of each other into 1 fF at tt (N4 5 fins for the fall).} -100 -20 0 0 0.2 0.2 {}
C {sym/plvt.sym} -50 140 0 0 {name=N3 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} -30 110 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -70 140 0 0 {name=l10 lab=inb}
C {lab_pin.sym} -30 170 0 0 {name=l11 lab=out}
C {lab_pin.sym} -30 140 0 0 {name=l12 lab=vdd}
C {sym/nlvt.sym} -50 320 0 0 {name=N4 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} -30 290 0 0 {name=l13 lab=out}
C {lab_pin.sym} -70 320 0 0 {name=l14 lab=inb}
C {lab_pin.sym} -30 350 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -30 320 0 0 {name=l16 lab=vss}
T {Wire loads, one unit on each net of the cell.} 300 -40 0 0 0.2 0.2 {}
C {capa.sym} 300 80 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 300 50 0 0 {name=l17 lab=inb}
C {lab_pin.sym} 300 110 0 0 {name=l18 lab=vss}
C {capa.sym} 380 80 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 380 50 0 0 {name=l19 lab=out}
C {lab_pin.sym} 380 110 0 0 {name=l20 lab=vss}
