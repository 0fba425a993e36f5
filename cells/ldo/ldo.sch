v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo: PMOS-pass regulator of the oscillator domain, vreg = 0.55 V at vdd = 0.7 V} -900 -900 0 0 0.25 0.25 {}
C {ipin.sym} -900 -480 0 0 {name=p1 lab=en}
C {opin.sym} 1500 -480 0 0 {name=p2 lab=vreg}
C {opin.sym} 1500 -440 0 0 {name=p3 lab=vmid}
C {opin.sym} 1500 -400 0 0 {name=p4 lab=vlo}
C {opin.sym} 1500 -360 0 0 {name=p5 lab=vhi}
C {iopin.sym} 1500 -320 0 0 {name=p6 lab=vdd}
C {iopin.sym} 1500 -280 0 0 {name=p7 lab=vss}
T {enable inverter} -900 -300 0 0 0.2 0.2 {}
C {sym/plvt.sym} -850 -200 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -830 -230 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -870 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} -830 -170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -830 -200 0 0 {name=l4 lab=vdd}
C {sym/nlvt.sym} -850 -100 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -830 -130 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -870 -100 0 0 {name=l6 lab=en}
C {lab_pin.sym} -830 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -830 -100 0 0 {name=l8 lab=vss}
T {reference vdd/2, 53 kHz filter} -650 -300 0 0 0.2 0.2 {}
C {res.sym} -600 -200 0 0 {name=R1 value="\{600k*kr\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} -600 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -600 -170 0 0 {name=l10 lab=vref}
C {res.sym} -600 -100 0 0 {name=R2 value="\{600k*kr\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} -600 -130 0 0 {name=l11 lab=vref}
C {lab_pin.sym} -600 -70 0 0 {name=l12 lab=vss}
C {capa.sym} -520 -100 0 0 {name=C1 m=1 value="\{10p*kc\}"}
C {lab_pin.sym} -520 -130 0 0 {name=l13 lab=vref}
C {lab_pin.sym} -520 -70 0 0 {name=l14 lab=vss}
T {bias 4 uA, switched by en} -400 -300 0 0 0.2 0.2 {}
C {sym/plvt.sym} -350 -200 0 0 {name=N3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -330 -230 0 0 {name=l15 lab=rt}
C {lab_pin.sym} -370 -200 0 0 {name=l16 lab=enb}
C {lab_pin.sym} -330 -170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -330 -200 0 0 {name=l18 lab=vdd}
C {res.sym} -330 -100 0 0 {name=R3 value="\{100k*kr\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} -330 -130 0 0 {name=l19 lab=rt}
C {lab_pin.sym} -330 -70 0 0 {name=l20 lab=nb}
C {sym/nlvt.sym} -350 0 0 0 {name=N4 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -330 -30 0 0 {name=l21 lab=nb}
C {lab_pin.sym} -370 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} -330 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -330 0 0 0 {name=l24 lab=vss}
C {sym/nlvt.sym} -200 0 0 0 {name=N5 model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} -180 -30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -220 0 0 0 {name=l26 lab=nb}
C {lab_pin.sym} -180 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=l28 lab=vss}
T {tail 20 uA} -250 60 0 0 0.2 0.2 {}
T {input pair, 20 fins, stacks of two 20 nm gates for offset} 0 -420 0 0 0.2 0.2 {}
T {N6 senses vmid, N7 vref} 0 -390 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 50 0 0 0 {name=N6b model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 70 -30 0 0 {name=l89 lab=n6m}
C {lab_pin.sym} 30 0 0 0 {name=l90 lab=vmid}
C {lab_pin.sym} 70 30 0 0 {name=l91 lab=tail}
C {lab_pin.sym} 70 0 0 0 {name=l92 lab=vss}
C {sym/nlvt.sym} 50 -100 0 0 {name=N6a model=nmos_lvt nfin=20 l=20n sj=0}
C {lab_pin.sym} 70 -130 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 30 -100 0 0 {name=l30 lab=vmid}
C {lab_pin.sym} 70 -70 0 0 {name=l31 lab=n6m}
C {lab_pin.sym} 70 -100 0 0 {name=l32 lab=vss}
C {sym/nlvt.sym} 200 0 0 0 {name=N7b model=nmos_lvt nfin=20 l=20n}
C {lab_pin.sym} 220 -30 0 0 {name=l93 lab=n7m}
C {lab_pin.sym} 180 0 0 0 {name=l94 lab=vref}
C {lab_pin.sym} 220 30 0 0 {name=l95 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l96 lab=vss}
C {sym/nlvt.sym} 200 -100 0 0 {name=N7a model=nmos_lvt nfin=20 l=20n sj=0}
C {lab_pin.sym} 220 -130 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 180 -100 0 0 {name=l34 lab=vref}
C {lab_pin.sym} 220 -70 0 0 {name=l35 lab=n7m}
C {lab_pin.sym} 220 -100 0 0 {name=l36 lab=vss}
T {mirror at the pass device's density} 0 -330 0 0 0.2 0.2 {}
C {sym/plvt.sym} 50 -230 0 0 {name=N8 model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 70 -260 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 30 -230 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 70 -200 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 70 -230 0 0 {name=l40 lab=vdd}
C {sym/plvt.sym} 200 -230 0 0 {name=N9 model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 220 -260 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 180 -230 0 0 {name=l42 lab=d1}
C {lab_pin.sym} 220 -200 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 220 -230 0 0 {name=l44 lab=vdd}
T {pass gate off while en = 0} 350 -330 0 0 0.2 0.2 {}
C {sym/plvt.sym} 380 -230 0 0 {name=N10 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 400 -260 0 0 {name=l45 lab=pg}
C {lab_pin.sym} 360 -230 0 0 {name=l46 lab=en}
C {lab_pin.sym} 400 -200 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 400 -230 0 0 {name=l48 lab=vdd}
T {pass device 480 fins: start-up current into 1 nF within 128 ns at ss} 550 -420 0 0 0.2 0.2 {}
T {subthreshold at the line's 35-65 uA: a load step settles in 56 / 173 ns at tt / ss} 550 -390 0 0 0.2 0.2 {}
C {sym/plvt.sym} 600 -230 0 0 {name=N11 model=pmos_lvt nfin=480 l=20n}
C {lab_pin.sym} 620 -260 0 0 {name=l49 lab=vreg}
C {lab_pin.sym} 580 -230 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 620 -200 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 620 -230 0 0 {name=l52 lab=vdd}
T {output capacitor 1 nF (ideal)} 550 -120 0 0 0.2 0.2 {}
C {capa.sym} 600 -50 0 0 {name=C2 m=1 value="\{1n*kc\}"}
C {lab_pin.sym} 600 -80 0 0 {name=l53 lab=vreg}
C {lab_pin.sym} 600 -20 0 0 {name=l54 lab=vss}
T {discharge while en = 0} 750 -120 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 780 -50 0 0 {name=N12 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 800 -80 0 0 {name=l55 lab=vreg}
C {lab_pin.sym} 760 -50 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 800 -20 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 800 -50 0 0 {name=l58 lab=vss}
T {feedback divider 27.5 kohm: taps 0.8636 / 0.6364 / 0.4091 of vreg} 950 -420 0 0 0.2 0.2 {}
C {res.sym} 1000 -300 0 0 {name=R4 value="\{3.75k*kr\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1000 -330 0 0 {name=l59 lab=vreg}
C {lab_pin.sym} 1000 -270 0 0 {name=l60 lab=vhi}
C {res.sym} 1000 -200 0 0 {name=R5 value="\{6.25k*kr\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l61 lab=vhi}
C {lab_pin.sym} 1000 -170 0 0 {name=l62 lab=vmid}
C {res.sym} 1000 -100 0 0 {name=R6 value="\{6.25k*kr\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l63 lab=vmid}
C {lab_pin.sym} 1000 -70 0 0 {name=l64 lab=vlo}
C {res.sym} 1000 0 0 0 {name=R7 value="\{11.25k*kr\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l65 lab=vlo}
C {lab_pin.sym} 1000 30 0 0 {name=l66 lab=vss}
T {wire loads, one unit a net} -900 200 0 0 0.2 0.2 {}
C {capa.sym} -900 300 0 0 {name=C3 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -900 270 0 0 {name=l67 lab=enb}
C {lab_pin.sym} -900 330 0 0 {name=l68 lab=vss}
C {capa.sym} -820 300 0 0 {name=C4 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -820 270 0 0 {name=l69 lab=vref}
C {lab_pin.sym} -820 330 0 0 {name=l70 lab=vss}
C {capa.sym} -740 300 0 0 {name=C5 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -740 270 0 0 {name=l71 lab=rt}
C {lab_pin.sym} -740 330 0 0 {name=l72 lab=vss}
C {capa.sym} -660 300 0 0 {name=C6 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -660 270 0 0 {name=l73 lab=nb}
C {lab_pin.sym} -660 330 0 0 {name=l74 lab=vss}
C {capa.sym} -580 300 0 0 {name=C7 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -580 270 0 0 {name=l75 lab=tail}
C {lab_pin.sym} -580 330 0 0 {name=l76 lab=vss}
C {capa.sym} -500 300 0 0 {name=C8 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -500 270 0 0 {name=l77 lab=d1}
C {lab_pin.sym} -500 330 0 0 {name=l78 lab=vss}
C {capa.sym} -420 300 0 0 {name=C9 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -420 270 0 0 {name=l79 lab=pg}
C {lab_pin.sym} -420 330 0 0 {name=l80 lab=vss}
C {capa.sym} -340 300 0 0 {name=C10 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -340 270 0 0 {name=l81 lab=vreg}
C {lab_pin.sym} -340 330 0 0 {name=l82 lab=vss}
C {capa.sym} -260 300 0 0 {name=C11 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -260 270 0 0 {name=l83 lab=vhi}
C {lab_pin.sym} -260 330 0 0 {name=l84 lab=vss}
C {capa.sym} -180 300 0 0 {name=C12 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -180 270 0 0 {name=l85 lab=vmid}
C {lab_pin.sym} -180 330 0 0 {name=l86 lab=vss}
C {capa.sym} -100 300 0 0 {name=C13 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -100 270 0 0 {name=l87 lab=vlo}
C {lab_pin.sym} -100 330 0 0 {name=l88 lab=vss}
