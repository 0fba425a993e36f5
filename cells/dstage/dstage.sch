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
T {unstarved rise, starved fall; 12 fins so wires weigh less} -500 -60 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 40 0 0 {name=N1 model=pmos_lvt nfin=12 l=20n}
C {lab_pin.sym} -380 10 0 0 {name=l1 lab=out}
C {lab_pin.sym} -420 40 0 0 {name=l2 lab=in}
C {lab_pin.sym} -380 70 0 0 {name=l3 lab=vreg}
C {lab_pin.sym} -380 40 0 0 {name=l4 lab=vreg}
C {sym/nlvt.sym} -240 40 0 0 {name=N2 model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} -220 10 0 0 {name=l5 lab=out}
C {lab_pin.sym} -260 40 0 0 {name=l6 lab=in}
C {lab_pin.sym} -220 70 0 0 {name=l7 lab=ns}
C {lab_pin.sym} -220 40 0 0 {name=l8 lab=vss}
T {foot: vctrl steers 8 of 12 fins (g 1.1-2.2 /V, not 3-15)} -500 140 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -400 240 0 0 {name=N3 model=nmos_lvt nfin=8 l=40n}
C {lab_pin.sym} -380 210 0 0 {name=l9 lab=ns}
C {lab_pin.sym} -420 240 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} -380 270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -380 240 0 0 {name=l12 lab=vss}
C {sym/nlvt.sym} -240 240 0 0 {name=N4 model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} -220 210 0 0 {name=l13 lab=ns}
C {lab_pin.sym} -260 240 0 0 {name=l14 lab=vreg}
C {lab_pin.sym} -220 270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -220 240 0 0 {name=l16 lab=vss}
T {band loads 2/5/11 fins, on at bit = 0: small top steps} -500 340 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -400 440 0 0 {name=N5 model=nmos_lvt nfin=2 l=340n}
C {lab_pin.sym} -380 410 0 0 {name=l17 lab=b0}
C {lab_pin.sym} -420 440 0 0 {name=l18 lab=out}
C {lab_pin.sym} -380 470 0 0 {name=l19 lab=b0}
C {lab_pin.sym} -380 440 0 0 {name=l20 lab=vss}
C {sym/nlvt.sym} -240 440 0 0 {name=N6 model=nmos_lvt nfin=5 l=340n}
C {lab_pin.sym} -220 410 0 0 {name=l21 lab=b1}
C {lab_pin.sym} -260 440 0 0 {name=l22 lab=out}
C {lab_pin.sym} -220 470 0 0 {name=l23 lab=b1}
C {lab_pin.sym} -220 440 0 0 {name=l24 lab=vss}
C {sym/nlvt.sym} -80 440 0 0 {name=N7 model=nmos_lvt nfin=11 l=340n}
C {lab_pin.sym} -60 410 0 0 {name=l25 lab=b2}
C {lab_pin.sym} -100 440 0 0 {name=l26 lab=out}
C {lab_pin.sym} -60 470 0 0 {name=l27 lab=b2}
C {lab_pin.sym} -60 440 0 0 {name=l28 lab=vss}
T {wire loads, one unit a net} -500 540 0 0 0.2 0.2 {}
C {capa.sym} -400 640 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -400 610 0 0 {name=l29 lab=out}
C {lab_pin.sym} -400 670 0 0 {name=l30 lab=vss}
C {capa.sym} -320 640 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -320 610 0 0 {name=l31 lab=ns}
C {lab_pin.sym} -320 670 0 0 {name=l32 lab=vss}
