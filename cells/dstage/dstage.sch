v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dstage: one delay stage, partly starved inverter with band loads (vreg domain)} -560 -600 0 0 0.25 0.25 {}
C {ipin.sym} -700 -200 0 0 {name=p1 lab=in}
C {opin.sym} 900 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -700 -120 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -700 -80 0 0 {name=p4 lab=b2}
C {ipin.sym} -700 -40 0 0 {name=p5 lab=b1}
C {ipin.sym} -700 0 0 0 {name=p6 lab=b0}
C {iopin.sym} 900 40 0 0 {name=p7 lab=vreg}
C {iopin.sym} 900 80 0 0 {name=p8 lab=vss}
T {unstarved rise, starved fall; pmos 18 fins (not 12): out settles nearer vreg in the loaded bands, so the first fall after a stop runs closer to the running ones (L - H2 11 -> 4 ps)} -500 -60 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 40 0 0 {name=N1 model=pmos_lvt nfin=18 l=20n}
C {lab_pin.sym} -380 10 0 0 {name=l1 lab=out}
C {lab_pin.sym} -420 40 0 0 {name=l2 lab=in}
C {lab_pin.sym} -380 70 0 0 {name=l3 lab=vreg}
C {lab_pin.sym} -380 40 0 0 {name=l4 lab=vreg}
C {sym/nlvt.sym} -240 40 0 0 {name=N2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} -220 10 0 0 {name=l5 lab=out}
C {lab_pin.sym} -260 40 0 0 {name=l6 lab=in}
C {lab_pin.sym} -220 70 0 0 {name=l7 lab=ns}
C {lab_pin.sym} -220 40 0 0 {name=l8 lab=vss}
T {foot, stacks of two 20 nm gates (flicker): vctrl steers 8 of 13 fins, g 1.5-2.2 /V at the lock points} -500 140 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -400 240 0 0 {name=N3a model=nmos_lvt nfin=8 l=20n sj=0}
C {lab_pin.sym} -380 210 0 0 {name=l9 lab=ns}
C {lab_pin.sym} -420 240 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} -380 270 0 0 {name=l11 lab=n3}
C {lab_pin.sym} -380 240 0 0 {name=l12 lab=vss}
C {sym/nlvt.sym} -400 340 0 0 {name=N3b model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} -380 310 0 0 {name=l13 lab=n3}
C {lab_pin.sym} -420 340 0 0 {name=l14 lab=vctrl}
C {lab_pin.sym} -380 370 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -380 340 0 0 {name=l16 lab=vss}
C {sym/nlvt.sym} -240 240 0 0 {name=N4a model=nmos_lvt nfin=5 l=20n sj=0}
C {lab_pin.sym} -220 210 0 0 {name=l17 lab=ns}
C {lab_pin.sym} -260 240 0 0 {name=l18 lab=vreg}
C {lab_pin.sym} -220 270 0 0 {name=l19 lab=n4}
C {lab_pin.sym} -220 240 0 0 {name=l20 lab=vss}
C {sym/nlvt.sym} -240 340 0 0 {name=N4b model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} -220 310 0 0 {name=l21 lab=n4}
C {lab_pin.sym} -260 340 0 0 {name=l22 lab=vreg}
C {lab_pin.sym} -220 370 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -220 340 0 0 {name=l24 lab=vss}
T {band loads, on at bit = 0: a pmos switch to a 20 nm mos capacitor; the switch passes out's upper half, so the load falls on the starved fall. A plate-driven 20 nm capacitor switches only 2:1 (fringe)} -500 440 0 0 0.2 0.2 {}
T {capacitors 60/120/240 fins (binary, so the band centres step alike, about 1.1-1.2 at tt), about 11 per switch fin} -500 470 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 560 0 0 {name=N5 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} -380 530 0 0 {name=l25 lab=out}
C {lab_pin.sym} -420 560 0 0 {name=l26 lab=b0}
C {lab_pin.sym} -380 590 0 0 {name=l27 lab=x0}
C {lab_pin.sym} -380 560 0 0 {name=l28 lab=vreg}
C {sym/nlvt.sym} -400 680 0 0 {name=N8 model=nmos_lvt nfin=60 l=20n}
C {lab_pin.sym} -380 650 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -420 680 0 0 {name=l30 lab=x0}
C {lab_pin.sym} -380 710 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -380 680 0 0 {name=l32 lab=vss}
C {sym/plvt.sym} -240 560 0 0 {name=N6 model=pmos_lvt nfin=11 l=20n}
C {lab_pin.sym} -220 530 0 0 {name=l33 lab=out}
C {lab_pin.sym} -260 560 0 0 {name=l34 lab=b1}
C {lab_pin.sym} -220 590 0 0 {name=l35 lab=x1}
C {lab_pin.sym} -220 560 0 0 {name=l36 lab=vreg}
C {sym/nlvt.sym} -240 680 0 0 {name=N9 model=nmos_lvt nfin=120 l=20n}
C {lab_pin.sym} -220 650 0 0 {name=l37 lab=vss}
C {lab_pin.sym} -260 680 0 0 {name=l38 lab=x1}
C {lab_pin.sym} -220 710 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -220 680 0 0 {name=l40 lab=vss}
C {sym/plvt.sym} -80 560 0 0 {name=N7 model=pmos_lvt nfin=22 l=20n}
C {lab_pin.sym} -60 530 0 0 {name=l41 lab=out}
C {lab_pin.sym} -100 560 0 0 {name=l42 lab=b2}
C {lab_pin.sym} -60 590 0 0 {name=l43 lab=x2}
C {lab_pin.sym} -60 560 0 0 {name=l44 lab=vreg}
C {sym/nlvt.sym} -80 680 0 0 {name=N10 model=nmos_lvt nfin=240 l=20n}
C {lab_pin.sym} -60 650 0 0 {name=l45 lab=vss}
C {lab_pin.sym} -100 680 0 0 {name=l46 lab=x2}
C {lab_pin.sym} -60 710 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -60 680 0 0 {name=l48 lab=vss}
T {fixed fall-only load (3 fins to 30): more starved share in the fast bands, so g falls less with the band (loop gain, band drift)} 340 440 0 0 0.2 0.2 {}
C {sym/plvt.sym} 400 560 0 0 {name=N11 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 420 530 0 0 {name=l49 lab=out}
C {lab_pin.sym} 380 560 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 420 590 0 0 {name=l51 lab=xf}
C {lab_pin.sym} 420 560 0 0 {name=l52 lab=vreg}
C {sym/nlvt.sym} 400 680 0 0 {name=N12 model=nmos_lvt nfin=30 l=20n}
C {lab_pin.sym} 420 650 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 380 680 0 0 {name=l54 lab=xf}
C {lab_pin.sym} 420 710 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 680 0 0 {name=l56 lab=vss}
T {wire loads, one unit a net} -500 790 0 0 0.2 0.2 {}
C {capa.sym} -400 890 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -400 860 0 0 {name=l57 lab=out}
C {lab_pin.sym} -400 920 0 0 {name=l58 lab=vss}
C {capa.sym} -320 890 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -320 860 0 0 {name=l59 lab=ns}
C {lab_pin.sym} -320 920 0 0 {name=l60 lab=vss}
C {capa.sym} -240 890 0 0 {name=C3 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -240 860 0 0 {name=l61 lab=x0}
C {lab_pin.sym} -240 920 0 0 {name=l62 lab=vss}
C {capa.sym} -160 890 0 0 {name=C4 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -160 860 0 0 {name=l63 lab=x1}
C {lab_pin.sym} -160 920 0 0 {name=l64 lab=vss}
C {capa.sym} -80 890 0 0 {name=C5 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -80 860 0 0 {name=l65 lab=x2}
C {lab_pin.sym} -80 920 0 0 {name=l66 lab=vss}
C {capa.sym} 0 890 0 0 {name=C6 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 0 860 0 0 {name=l67 lab=xf}
C {lab_pin.sym} 0 920 0 0 {name=l68 lab=vss}
