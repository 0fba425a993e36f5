v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {calmux: cal mux ahead of a detector level-up} -700 -560 0 0 0.3 0.3 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=x}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=y}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=sel}
C {opin.sym} 2600 120 0 0 {name=p4 lab=out}
C {iopin.sym} 2600 160 0 0 {name=p5 lab=vreg}
C {iopin.sym} 2600 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 2600 240 0 0 {name=p7 lab=vss}
T {sel buffered on vdd: the pass gates' gates swing the full 0.7 v, so neither device works near threshold in mid swing (on vreg gates the mux read about 2 ps sigma)} -700 -370 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 -300 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 -330 0 0 {name=l1 lab=selb}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=sel}
C {lab_pin.sym} -580 -270 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -580 -300 0 0 {name=l4 lab=vdd}
C {sym/nlvt.sym} -440 -300 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -420 -330 0 0 {name=l5 lab=selb}
C {lab_pin.sym} -460 -300 0 0 {name=l6 lab=sel}
C {lab_pin.sym} -420 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -420 -300 0 0 {name=l8 lab=vss}
C {sym/plvt.sym} -280 -300 0 0 {name=N3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -260 -330 0 0 {name=l9 lab=selr}
C {lab_pin.sym} -300 -300 0 0 {name=l10 lab=selb}
C {lab_pin.sym} -260 -270 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -260 -300 0 0 {name=l12 lab=vdd}
C {sym/nlvt.sym} -120 -300 0 0 {name=N4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -100 -330 0 0 {name=l13 lab=selr}
C {lab_pin.sym} -140 -300 0 0 {name=l14 lab=selb}
C {lab_pin.sym} -100 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -100 -300 0 0 {name=l16 lab=vss}
T {pass gates, pmos body on vreg: x while sel = 0, y while sel = 1; the ref side's copy has sel tied low. x and y alike: the trim nulls cal mode, and the loop then locks at the cal path less the normal one (y at twice x had put it 1.7 ps early at tt, 2.5 at ss)} -700 -50 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 20 0 0 {name=N5 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} -580 -10 0 0 {name=l17 lab=out}
C {lab_pin.sym} -620 20 0 0 {name=l18 lab=selb}
C {lab_pin.sym} -580 50 0 0 {name=l19 lab=x}
C {lab_pin.sym} -580 20 0 0 {name=l20 lab=vss}
C {sym/plvt.sym} -440 20 0 0 {name=N6 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} -420 -10 0 0 {name=l21 lab=out}
C {lab_pin.sym} -460 20 0 0 {name=l22 lab=selr}
C {lab_pin.sym} -420 50 0 0 {name=l23 lab=x}
C {lab_pin.sym} -420 20 0 0 {name=l24 lab=vreg}
C {sym/nlvt.sym} -280 20 0 0 {name=N7 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} -260 -10 0 0 {name=l25 lab=out}
C {lab_pin.sym} -300 20 0 0 {name=l26 lab=selr}
C {lab_pin.sym} -260 50 0 0 {name=l27 lab=y}
C {lab_pin.sym} -260 20 0 0 {name=l28 lab=vss}
C {sym/plvt.sym} -120 20 0 0 {name=N8 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} -100 -10 0 0 {name=l29 lab=out}
C {lab_pin.sym} -140 20 0 0 {name=l30 lab=selb}
C {lab_pin.sym} -100 50 0 0 {name=l31 lab=y}
C {lab_pin.sym} -100 20 0 0 {name=l32 lab=vreg}
T {wire loads, one unit a net} -700 270 0 0 0.2 0.2 {}
C {capa.sym} -600 340 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -600 310 0 0 {name=l33 lab=selb}
C {lab_pin.sym} -600 370 0 0 {name=l34 lab=vss}
C {capa.sym} -500 340 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -500 310 0 0 {name=l35 lab=selr}
C {lab_pin.sym} -500 370 0 0 {name=l36 lab=vss}
C {capa.sym} -400 340 0 0 {name=C3 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -400 310 0 0 {name=l37 lab=out}
C {lab_pin.sym} -400 370 0 0 {name=l38 lab=vss}
