v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsff: level-sensitive NAND/AND flip-flop of one half (vreg domain)} -560 -600 0 0 0.25 0.25 {}
C {ipin.sym} -700 -200 0 0 {name=p1 lab=g}
C {ipin.sym} -700 -160 0 0 {name=p2 lab=d2}
C {opin.sym} 900 -120 0 0 {name=p3 lab=a}
C {opin.sym} 900 -80 0 0 {name=p4 lab=d}
C {opin.sym} 900 -40 0 0 {name=p5 lab=gi}
C {iopin.sym} 900 0 0 0 {name=p6 lab=vreg}
C {iopin.sym} 900 40 0 0 {name=p7 lab=vss}
T {g buffer into vreg; slow pull-down, a stack of two 1-fin gates: a's driver is fed by d2's starved fall, so gb falls slowly too. L - H2 = +3.8 / +4.4 ps ss / ff: the line's first fall after a stop is slower, not gb} -500 -60 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 40 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -380 10 0 0 {name=l1 lab=gb}
C {lab_pin.sym} -420 40 0 0 {name=l2 lab=g}
C {lab_pin.sym} -380 70 0 0 {name=l3 lab=vreg}
C {lab_pin.sym} -380 40 0 0 {name=l4 lab=vreg}
C {sym/nlvt.sym} -240 40 0 0 {name=N2a model=nmos_lvt nfin=1 l=20n sj=0}
C {lab_pin.sym} -220 10 0 0 {name=l201 lab=gb}
C {lab_pin.sym} -260 40 0 0 {name=l202 lab=g}
C {lab_pin.sym} -220 70 0 0 {name=l203 lab=g1}
C {lab_pin.sym} -220 40 0 0 {name=l204 lab=vss}
C {sym/nlvt.sym} -80 40 0 0 {name=N2b model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -60 10 0 0 {name=l205 lab=g1}
C {lab_pin.sym} -100 40 0 0 {name=l206 lab=g}
C {lab_pin.sym} -60 70 0 0 {name=l207 lab=vss}
C {lab_pin.sym} -60 40 0 0 {name=l208 lab=vss}
T {gi driver, replica of a's; 16/11 fins for a's load, two stages fewer in the ring} -500 140 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 240 0 0 {name=N3 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -380 210 0 0 {name=l9 lab=gi}
C {lab_pin.sym} -420 240 0 0 {name=l10 lab=gb}
C {lab_pin.sym} -380 270 0 0 {name=l11 lab=vreg}
C {lab_pin.sym} -380 240 0 0 {name=l12 lab=vreg}
C {sym/nlvt.sym} -240 240 0 0 {name=N4 model=nmos_lvt nfin=11 l=20n}
C {lab_pin.sym} -220 210 0 0 {name=l13 lab=gi}
C {lab_pin.sym} -260 240 0 0 {name=l14 lab=gb}
C {lab_pin.sym} -220 270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -220 240 0 0 {name=l16 lab=vss}
T {a driver, NAND(d2, 1)} -500 340 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 440 0 0 {name=N5 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -380 410 0 0 {name=l17 lab=a}
C {lab_pin.sym} -420 440 0 0 {name=l18 lab=d2}
C {lab_pin.sym} -380 470 0 0 {name=l19 lab=vreg}
C {lab_pin.sym} -380 440 0 0 {name=l20 lab=vreg}
C {sym/nlvt.sym} -240 440 0 0 {name=N6 model=nmos_lvt nfin=11 l=20n}
C {lab_pin.sym} -220 410 0 0 {name=l21 lab=a}
C {lab_pin.sym} -260 440 0 0 {name=l22 lab=d2}
C {lab_pin.sym} -220 470 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -220 440 0 0 {name=l24 lab=vss}
T {matched NAND(gi, a): split stacks, each input once on top} -500 540 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 640 0 0 {name=N7 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} -380 610 0 0 {name=l25 lab=nd}
C {lab_pin.sym} -420 640 0 0 {name=l26 lab=gi}
C {lab_pin.sym} -380 670 0 0 {name=l27 lab=vreg}
C {lab_pin.sym} -380 640 0 0 {name=l28 lab=vreg}
C {sym/plvt.sym} -240 640 0 0 {name=N8 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} -220 610 0 0 {name=l29 lab=nd}
C {lab_pin.sym} -260 640 0 0 {name=l30 lab=a}
C {lab_pin.sym} -220 670 0 0 {name=l31 lab=vreg}
C {lab_pin.sym} -220 640 0 0 {name=l32 lab=vreg}
C {sym/nlvt.sym} -80 640 0 0 {name=N9 model=nmos_lvt nfin=12 l=20n sj=0}
C {lab_pin.sym} -60 610 0 0 {name=l33 lab=nd}
C {lab_pin.sym} -100 640 0 0 {name=l34 lab=gi}
C {lab_pin.sym} -60 670 0 0 {name=l35 lab=m1}
C {lab_pin.sym} -60 640 0 0 {name=l36 lab=vss}
C {sym/nlvt.sym} 80 640 0 0 {name=N10 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 100 610 0 0 {name=l37 lab=m1}
C {lab_pin.sym} 60 640 0 0 {name=l38 lab=a}
C {lab_pin.sym} 100 670 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 100 640 0 0 {name=l40 lab=vss}
C {sym/nlvt.sym} 240 640 0 0 {name=N11 model=nmos_lvt nfin=12 l=20n sj=0}
C {lab_pin.sym} 260 610 0 0 {name=l41 lab=nd}
C {lab_pin.sym} 220 640 0 0 {name=l42 lab=a}
C {lab_pin.sym} 260 670 0 0 {name=l43 lab=m2}
C {lab_pin.sym} 260 640 0 0 {name=l44 lab=vss}
C {sym/nlvt.sym} 400 640 0 0 {name=N12 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} 420 610 0 0 {name=l45 lab=m2}
C {lab_pin.sym} 380 640 0 0 {name=l46 lab=gi}
C {lab_pin.sym} 420 670 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 640 0 0 {name=l48 lab=vss}
T {AND output, drives the line} -500 740 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 840 0 0 {name=N13 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} -380 810 0 0 {name=l49 lab=d}
C {lab_pin.sym} -420 840 0 0 {name=l50 lab=nd}
C {lab_pin.sym} -380 870 0 0 {name=l51 lab=vreg}
C {lab_pin.sym} -380 840 0 0 {name=l52 lab=vreg}
C {sym/nlvt.sym} -240 840 0 0 {name=N14 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} -220 810 0 0 {name=l53 lab=d}
C {lab_pin.sym} -260 840 0 0 {name=l54 lab=nd}
C {lab_pin.sym} -220 870 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -220 840 0 0 {name=l56 lab=vss}
T {wire loads, one unit a net} -500 940 0 0 0.2 0.2 {}
C {capa.sym} -400 1040 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -400 1010 0 0 {name=l57 lab=gb}
C {lab_pin.sym} -400 1070 0 0 {name=l58 lab=vss}
C {capa.sym} -320 1040 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -320 1010 0 0 {name=l59 lab=gi}
C {lab_pin.sym} -320 1070 0 0 {name=l60 lab=vss}
C {capa.sym} -240 1040 0 0 {name=C3 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -240 1010 0 0 {name=l61 lab=a}
C {lab_pin.sym} -240 1070 0 0 {name=l62 lab=vss}
C {capa.sym} -160 1040 0 0 {name=C4 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -160 1010 0 0 {name=l63 lab=nd}
C {lab_pin.sym} -160 1070 0 0 {name=l64 lab=vss}
C {capa.sym} -80 1040 0 0 {name=C5 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -80 1010 0 0 {name=l65 lab=m1}
C {lab_pin.sym} -80 1070 0 0 {name=l66 lab=vss}
C {capa.sym} 0 1040 0 0 {name=C6 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 0 1010 0 0 {name=l67 lab=m2}
C {lab_pin.sym} 0 1070 0 0 {name=l68 lab=vss}
C {capa.sym} 80 1040 0 0 {name=C7 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 80 1010 0 0 {name=l69 lab=d}
C {lab_pin.sym} 80 1070 0 0 {name=l70 lab=vss}
