v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlup: level-up from vreg to vdd, non-inverting (vreg is a port only)} -700 -560 0 0 0.3 0.3 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=in}
C {opin.sym} 2600 40 0 0 {name=p2 lab=out}
C {iopin.sym} 2600 80 0 0 {name=p3 lab=vreg}
C {iopin.sym} 2600 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 2600 160 0 0 {name=p5 lab=vss}
T {input inverter on vdd: n 4 fins (0.55 v of gate drive) against p 2 fins; the p leaks with in high (vgs -0.15 v, about 0.1 ua)} -700 -370 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 -300 0 0 {name=N1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -580 -330 0 0 {name=l1 lab=inb}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} -580 -270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -580 -300 0 0 {name=l4 lab=vss}
C {sym/plvt.sym} -440 -300 0 0 {name=N2 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -420 -330 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -460 -300 0 0 {name=l6 lab=in}
C {lab_pin.sym} -420 -270 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -420 -300 0 0 {name=l8 lab=vdd}
T {output inverter, 5 fins each: rise and fall within 0.4 ps into 1 fF} -700 -50 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 20 0 0 {name=N3 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} -580 -10 0 0 {name=l9 lab=out}
C {lab_pin.sym} -620 20 0 0 {name=l10 lab=inb}
C {lab_pin.sym} -580 50 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -580 20 0 0 {name=l12 lab=vdd}
C {sym/nlvt.sym} -440 20 0 0 {name=N4 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} -420 -10 0 0 {name=l13 lab=out}
C {lab_pin.sym} -460 20 0 0 {name=l14 lab=inb}
C {lab_pin.sym} -420 50 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -420 20 0 0 {name=l16 lab=vss}
T {wire loads, one unit a net} -700 270 0 0 0.2 0.2 {}
C {capa.sym} -600 340 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -600 310 0 0 {name=l17 lab=inb}
C {lab_pin.sym} -600 370 0 0 {name=l18 lab=vss}
C {capa.sym} -500 340 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -500 310 0 0 {name=l19 lab=out}
C {lab_pin.sym} -500 370 0 0 {name=l20 lab=vss}
