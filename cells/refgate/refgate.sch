v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refgate: reference gate of the two halves (vdd domain)} -560 -560 0 0 0.25 0.25 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=frun}
C {opin.sym} 700 -200 0 0 {name=p3 lab=g_u}
C {opin.sym} 700 -160 0 0 {name=p4 lab=g_l}
C {iopin.sym} 700 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} 700 -80 0 0 {name=p6 lab=vss}
T {NOR(ref, frun)} -500 -40 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 40 0 0 {name=N1 model=pmos_lvt nfin=3 l=20n sj=0}
C {lab_pin.sym} -380 10 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -420 40 0 0 {name=l2 lab=frun}
C {lab_pin.sym} -380 70 0 0 {name=l3 lab=ny}
C {lab_pin.sym} -380 40 0 0 {name=l4 lab=vdd}
C {sym/plvt.sym} -400 140 0 0 {name=N2 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -380 110 0 0 {name=l5 lab=ny}
C {lab_pin.sym} -420 140 0 0 {name=l6 lab=ref}
C {lab_pin.sym} -380 170 0 0 {name=l7 lab=y}
C {lab_pin.sym} -380 140 0 0 {name=l8 lab=vdd}
C {sym/nlvt.sym} -400 240 0 0 {name=N3 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -380 210 0 0 {name=l9 lab=y}
C {lab_pin.sym} -420 240 0 0 {name=l10 lab=ref}
C {lab_pin.sym} -380 270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -380 240 0 0 {name=l12 lab=vss}
C {sym/nlvt.sym} -300 240 0 0 {name=N4 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -280 210 0 0 {name=l13 lab=y}
C {lab_pin.sym} -320 240 0 0 {name=l14 lab=frun}
C {lab_pin.sym} -280 270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 240 0 0 {name=l16 lab=vss}
T {g_u driver} -100 -40 0 0 0.2 0.2 {}
C {sym/plvt.sym} -50 40 0 0 {name=N5 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -30 10 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -70 40 0 0 {name=l18 lab=y}
C {lab_pin.sym} -30 70 0 0 {name=l19 lab=g_u}
C {lab_pin.sym} -30 40 0 0 {name=l20 lab=vdd}
C {sym/nlvt.sym} -50 140 0 0 {name=N6 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -30 110 0 0 {name=l21 lab=g_u}
C {lab_pin.sym} -70 140 0 0 {name=l22 lab=y}
C {lab_pin.sym} -30 170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -30 140 0 0 {name=l24 lab=vss}
T {input inverters} -500 360 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 440 0 0 {name=N7 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -380 410 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -420 440 0 0 {name=l26 lab=ref}
C {lab_pin.sym} -380 470 0 0 {name=l27 lab=rb}
C {lab_pin.sym} -380 440 0 0 {name=l28 lab=vdd}
C {sym/nlvt.sym} -400 540 0 0 {name=N8 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -380 510 0 0 {name=l29 lab=rb}
C {lab_pin.sym} -420 540 0 0 {name=l30 lab=ref}
C {lab_pin.sym} -380 570 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -380 540 0 0 {name=l32 lab=vss}
C {sym/plvt.sym} -250 440 0 0 {name=N9 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -230 410 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -270 440 0 0 {name=l34 lab=frun}
C {lab_pin.sym} -230 470 0 0 {name=l35 lab=fb}
C {lab_pin.sym} -230 440 0 0 {name=l36 lab=vdd}
C {sym/nlvt.sym} -250 540 0 0 {name=N10 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -230 510 0 0 {name=l37 lab=fb}
C {lab_pin.sym} -270 540 0 0 {name=l38 lab=frun}
C {lab_pin.sym} -230 570 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -230 540 0 0 {name=l40 lab=vss}
T {NAND(rb, fb)} -100 360 0 0 0.2 0.2 {}
C {sym/plvt.sym} -50 440 0 0 {name=N11 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -30 410 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -70 440 0 0 {name=l42 lab=rb}
C {lab_pin.sym} -30 470 0 0 {name=l43 lab=z}
C {lab_pin.sym} -30 440 0 0 {name=l44 lab=vdd}
C {sym/plvt.sym} 50 440 0 0 {name=N12 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 70 410 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 30 440 0 0 {name=l46 lab=fb}
C {lab_pin.sym} 70 470 0 0 {name=l47 lab=z}
C {lab_pin.sym} 70 440 0 0 {name=l48 lab=vdd}
C {sym/nlvt.sym} -50 540 0 0 {name=N13 model=nmos_lvt nfin=3 l=20n sj=0}
C {lab_pin.sym} -30 510 0 0 {name=l49 lab=z}
C {lab_pin.sym} -70 540 0 0 {name=l50 lab=rb}
C {lab_pin.sym} -30 570 0 0 {name=l51 lab=nz}
C {lab_pin.sym} -30 540 0 0 {name=l52 lab=vss}
C {sym/nlvt.sym} -50 640 0 0 {name=N14 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -30 610 0 0 {name=l53 lab=nz}
C {lab_pin.sym} -70 640 0 0 {name=l54 lab=fb}
C {lab_pin.sym} -30 670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -30 640 0 0 {name=l56 lab=vss}
T {g_l driver, as g_u's} 200 360 0 0 0.2 0.2 {}
C {sym/plvt.sym} 250 440 0 0 {name=N15 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 270 410 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 230 440 0 0 {name=l58 lab=z}
C {lab_pin.sym} 270 470 0 0 {name=l59 lab=g_l}
C {lab_pin.sym} 270 440 0 0 {name=l60 lab=vdd}
C {sym/nlvt.sym} 250 540 0 0 {name=N16 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 270 510 0 0 {name=l61 lab=g_l}
C {lab_pin.sym} 230 540 0 0 {name=l62 lab=z}
C {lab_pin.sym} 270 570 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 270 540 0 0 {name=l64 lab=vss}
T {wire loads; C9 balances y's two stages against z's three} 400 -40 0 0 0.2 0.2 {}
C {capa.sym} 400 60 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 400 30 0 0 {name=l65 lab=y}
C {lab_pin.sym} 400 90 0 0 {name=l66 lab=vss}
C {capa.sym} 460 60 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 460 30 0 0 {name=l67 lab=ny}
C {lab_pin.sym} 460 90 0 0 {name=l68 lab=vss}
C {capa.sym} 520 60 0 0 {name=C3 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 520 30 0 0 {name=l69 lab=rb}
C {lab_pin.sym} 520 90 0 0 {name=l70 lab=vss}
C {capa.sym} 580 60 0 0 {name=C4 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 580 30 0 0 {name=l71 lab=fb}
C {lab_pin.sym} 580 90 0 0 {name=l72 lab=vss}
C {capa.sym} 640 60 0 0 {name=C5 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 640 30 0 0 {name=l73 lab=z}
C {lab_pin.sym} 640 90 0 0 {name=l74 lab=vss}
C {capa.sym} 400 200 0 0 {name=C6 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 400 170 0 0 {name=l75 lab=nz}
C {lab_pin.sym} 400 230 0 0 {name=l76 lab=vss}
C {capa.sym} 460 200 0 0 {name=C7 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 460 170 0 0 {name=l77 lab=g_u}
C {lab_pin.sym} 460 230 0 0 {name=l78 lab=vss}
C {capa.sym} 520 200 0 0 {name=C8 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 520 170 0 0 {name=l79 lab=g_l}
C {lab_pin.sym} 520 230 0 0 {name=l80 lab=vss}
C {capa.sym} 580 200 0 0 {name=C9 m=1 value="\{0.85f*kc\}"}
C {lab_pin.sym} 580 170 0 0 {name=l81 lab=y}
C {lab_pin.sym} 580 230 0 0 {name=l82 lab=vss}
