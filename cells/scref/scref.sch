v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scref: switched-capacitor reference of the pumps' current} -1100 -1020 0 0 0.3 0.3 {}
T {Once a reference cycle C1 fills to vdd (p1, ref high) and empties into x (p2, ref low); the amplifier holds x at vdd/2
by driving the sink N30, so the sink carries C1 vdd/2 fref. Cascoded copies of it sink ib_u and ib_l from each pump's
own diode, so one pump's pulses reach the other only through a cascode.} -1100 -980 0 0 0.2 0.2 {}
C {ipin.sym} -1100 -860 0 0 {name=p1 lab=ref}
C {ipin.sym} -1100 -820 0 0 {name=p2 lab=en}
C {opin.sym} -1100 -780 0 0 {name=p3 lab=ib_u}
C {opin.sym} -1100 -740 0 0 {name=p4 lab=ib_l}
C {iopin.sym} -1100 -700 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1100 -660 0 0 {name=p6 lab=vss}
T {phases from ref, non-overlapping} -600 -900 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 -780 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -580 -810 0 0 {name=l1 lab=rb}
C {lab_pin.sym} -620 -780 0 0 {name=l2 lab=ref}
C {lab_pin.sym} -580 -750 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -580 -780 0 0 {name=l4 lab=vdd}
T {ref inverter} -570 -800 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 -660 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 -690 0 0 {name=l5 lab=rb}
C {lab_pin.sym} -620 -660 0 0 {name=l6 lab=ref}
C {lab_pin.sym} -580 -630 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -580 -660 0 0 {name=l8 lab=vss}
C {sym/plvt.sym} -600 -540 0 0 {name=N3 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -580 -570 0 0 {name=l9 lab=n1}
C {lab_pin.sym} -620 -540 0 0 {name=l10 lab=rb}
C {lab_pin.sym} -580 -510 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -580 -540 0 0 {name=l12 lab=vdd}
T {p1 = NOR(rb, d2)} -570 -560 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 -420 0 0 {name=N4 model=pmos_lvt nfin=2 l=20n sj=0}
C {lab_pin.sym} -580 -450 0 0 {name=l13 lab=p1}
C {lab_pin.sym} -620 -420 0 0 {name=l14 lab=d2}
C {lab_pin.sym} -580 -390 0 0 {name=l15 lab=n1}
C {lab_pin.sym} -580 -420 0 0 {name=l16 lab=vdd}
C {sym/nlvt.sym} -600 -300 0 0 {name=N5 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 -330 0 0 {name=l17 lab=p1}
C {lab_pin.sym} -620 -300 0 0 {name=l18 lab=rb}
C {lab_pin.sym} -580 -270 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -580 -300 0 0 {name=l20 lab=vss}
C {sym/nlvt.sym} -600 -180 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 -210 0 0 {name=l21 lab=p1}
C {lab_pin.sym} -620 -180 0 0 {name=l22 lab=d2}
C {lab_pin.sym} -580 -150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -580 -180 0 0 {name=l24 lab=vss}
C {sym/plvt.sym} -600 -60 0 0 {name=N7 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -580 -90 0 0 {name=l25 lab=n2}
C {lab_pin.sym} -620 -60 0 0 {name=l26 lab=ref}
C {lab_pin.sym} -580 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -580 -60 0 0 {name=l28 lab=vdd}
T {p2 = NOR(ref, d1)} -570 -80 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 60 0 0 {name=N8 model=pmos_lvt nfin=2 l=20n sj=0}
C {lab_pin.sym} -580 30 0 0 {name=l29 lab=p2}
C {lab_pin.sym} -620 60 0 0 {name=l30 lab=d1}
C {lab_pin.sym} -580 90 0 0 {name=l31 lab=n2}
C {lab_pin.sym} -580 60 0 0 {name=l32 lab=vdd}
C {sym/nlvt.sym} -600 180 0 0 {name=N9 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 150 0 0 {name=l33 lab=p2}
C {lab_pin.sym} -620 180 0 0 {name=l34 lab=ref}
C {lab_pin.sym} -580 210 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -580 180 0 0 {name=l36 lab=vss}
C {sym/nlvt.sym} -600 300 0 0 {name=N10 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 270 0 0 {name=l37 lab=p2}
C {lab_pin.sym} -620 300 0 0 {name=l38 lab=d1}
C {lab_pin.sym} -580 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -580 300 0 0 {name=l40 lab=vss}
C {sym/plvt.sym} -600 420 0 0 {name=N11 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -580 390 0 0 {name=l41 lab=p1b}
C {lab_pin.sym} -620 420 0 0 {name=l42 lab=p1}
C {lab_pin.sym} -580 450 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -580 420 0 0 {name=l44 lab=vdd}
T {delay and p1b} -570 400 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 540 0 0 {name=N12 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 510 0 0 {name=l45 lab=p1b}
C {lab_pin.sym} -620 540 0 0 {name=l46 lab=p1}
C {lab_pin.sym} -580 570 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -580 540 0 0 {name=l48 lab=vss}
C {sym/plvt.sym} -600 660 0 0 {name=N13 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 630 0 0 {name=l49 lab=d1}
C {lab_pin.sym} -620 660 0 0 {name=l50 lab=p1b}
C {lab_pin.sym} -580 690 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -580 660 0 0 {name=l52 lab=vdd}
C {sym/nlvt.sym} -600 780 0 0 {name=N14 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 750 0 0 {name=l53 lab=d1}
C {lab_pin.sym} -620 780 0 0 {name=l54 lab=p1b}
C {lab_pin.sym} -580 810 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -580 780 0 0 {name=l56 lab=vss}
C {sym/plvt.sym} -600 900 0 0 {name=N15 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -580 870 0 0 {name=l57 lab=p2b}
C {lab_pin.sym} -620 900 0 0 {name=l58 lab=p2}
C {lab_pin.sym} -580 930 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -580 900 0 0 {name=l60 lab=vdd}
T {delay and p2b} -570 880 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 1020 0 0 {name=N16 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 990 0 0 {name=l61 lab=p2b}
C {lab_pin.sym} -620 1020 0 0 {name=l62 lab=p2}
C {lab_pin.sym} -580 1050 0 0 {name=l63 lab=vss}
C {lab_pin.sym} -580 1020 0 0 {name=l64 lab=vss}
C {sym/plvt.sym} -600 1140 0 0 {name=N17 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 1110 0 0 {name=l65 lab=d2}
C {lab_pin.sym} -620 1140 0 0 {name=l66 lab=p2b}
C {lab_pin.sym} -580 1170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -580 1140 0 0 {name=l68 lab=vdd}
C {sym/nlvt.sym} -600 1260 0 0 {name=N18 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 1230 0 0 {name=l69 lab=d2}
C {lab_pin.sym} -620 1260 0 0 {name=l70 lab=p2b}
C {lab_pin.sym} -580 1290 0 0 {name=l71 lab=vss}
C {lab_pin.sym} -580 1260 0 0 {name=l72 lab=vss}
T {switched capacitor} -150 -900 0 0 0.2 0.2 {}
C {sym/plvt.sym} -150 -780 0 0 {name=N19 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -130 -810 0 0 {name=l73 lab=ct}
C {lab_pin.sym} -170 -780 0 0 {name=l74 lab=p1b}
C {lab_pin.sym} -130 -750 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} -130 -780 0 0 {name=l76 lab=vdd}
T {fills C1 to vdd: 0.2 ns} -120 -800 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -150 -660 0 0 {name=N20 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -130 -690 0 0 {name=l77 lab=ct}
C {lab_pin.sym} -170 -660 0 0 {name=l78 lab=p2}
C {lab_pin.sym} -130 -630 0 0 {name=l79 lab=x}
C {lab_pin.sym} -130 -660 0 0 {name=l80 lab=vss}
T {empties C1 into x} -120 -680 0 0 0.2 0.2 {}
C {sym/plvt.sym} -150 -540 0 0 {name=N21 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -130 -570 0 0 {name=l81 lab=ct}
C {lab_pin.sym} -170 -540 0 0 {name=l82 lab=p2b}
C {lab_pin.sym} -130 -510 0 0 {name=l83 lab=x}
C {lab_pin.sym} -130 -540 0 0 {name=l84 lab=vdd}
T {pmos half of the gate} -120 -560 0 0 0.2 0.2 {}
C {capa.sym} -150 -420 0 0 {name=C1 m=1 value="\{65.5f*kc\}"}
C {lab_pin.sym} -150 -450 0 0 {name=l85 lab=ct}
C {lab_pin.sym} -150 -390 0 0 {name=l86 lab=vss}
T {C1: Icp = 8 C1 vdd/2 fref; centres K over the bands and corners (ss lowest, ff highest: about 3 % inside 0.28-0.52 at each end)} -120 -440 0 0 0.2 0.2 {}
C {capa.sym} -150 -300 0 0 {name=C2 m=1 value="\{1p*kc\}"}
C {lab_pin.sym} -150 -330 0 0 {name=l87 lab=x}
C {lab_pin.sym} -150 -270 0 0 {name=l88 lab=vss}
T {C2: x steps about 25 mV a cycle} -120 -320 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -150 -180 0 0 {name=N36 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -130 -210 0 0 {name=l89 lab=x}
C {lab_pin.sym} -170 -180 0 0 {name=l90 lab=enb}
C {lab_pin.sym} -130 -150 0 0 {name=l91 lab=vh}
C {lab_pin.sym} -130 -180 0 0 {name=l92 lab=vss}
T {en low: x held at vdd/2} -120 -200 0 0 0.2 0.2 {}
T {levels: vc = 0.6 vdd, vh = vdd / 2} 300 -900 0 0 0.2 0.2 {}
C {res.sym} 300 -780 0 0 {name=R1 m=1 value="\{80k*kr\}"}
C {lab_pin.sym} 300 -810 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 300 -750 0 0 {name=l94 lab=vc}
T {ratios alone matter} 330 -800 0 0 0.2 0.2 {}
C {res.sym} 300 -660 0 0 {name=R2 m=1 value="\{20k*kr\}"}
C {lab_pin.sym} 300 -690 0 0 {name=l95 lab=vc}
C {lab_pin.sym} 300 -630 0 0 {name=l96 lab=vh}
C {res.sym} 300 -540 0 0 {name=R3 m=1 value="\{100k*kr\}"}
C {lab_pin.sym} 300 -570 0 0 {name=l97 lab=vh}
C {lab_pin.sym} 300 -510 0 0 {name=l98 lab=vss}
C {capa.sym} 300 -420 0 0 {name=C3 m=1 value="\{200f*kc\}"}
C {lab_pin.sym} 300 -450 0 0 {name=l99 lab=vc}
C {lab_pin.sym} 300 -390 0 0 {name=l100 lab=vss}
C {capa.sym} 300 -300 0 0 {name=C4 m=1 value="\{200f*kc\}"}
C {lab_pin.sym} 300 -330 0 0 {name=l101 lab=vh}
C {lab_pin.sym} 300 -270 0 0 {name=l102 lab=vss}
T {amplifier: x against vh, output mb} 750 -900 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 750 -780 0 0 {name=N22 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 770 -810 0 0 {name=l103 lab=ma}
C {lab_pin.sym} 730 -780 0 0 {name=l104 lab=x}
C {lab_pin.sym} 770 -750 0 0 {name=l105 lab=at}
C {lab_pin.sym} 770 -780 0 0 {name=l106 lab=vss}
T {x up: mb up} 780 -800 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 750 -660 0 0 {name=N23 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 770 -690 0 0 {name=l107 lab=mb}
C {lab_pin.sym} 730 -660 0 0 {name=l108 lab=vh}
C {lab_pin.sym} 770 -630 0 0 {name=l109 lab=at}
C {lab_pin.sym} 770 -660 0 0 {name=l110 lab=vss}
C {sym/plvt.sym} 750 -540 0 0 {name=N24 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 770 -570 0 0 {name=l111 lab=ma}
C {lab_pin.sym} 730 -540 0 0 {name=l112 lab=ma}
C {lab_pin.sym} 770 -510 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 770 -540 0 0 {name=l114 lab=vdd}
T {mirror} 780 -560 0 0 0.2 0.2 {}
C {sym/plvt.sym} 750 -420 0 0 {name=N25 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 770 -450 0 0 {name=l115 lab=mb}
C {lab_pin.sym} 730 -420 0 0 {name=l116 lab=ma}
C {lab_pin.sym} 770 -390 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 770 -420 0 0 {name=l118 lab=vdd}
C {sym/nlvt.sym} 750 -300 0 0 {name=N26 model=nmos_lvt nfin=2 l=20n sj=0}
C {lab_pin.sym} 770 -330 0 0 {name=l119 lab=at}
C {lab_pin.sym} 730 -300 0 0 {name=l120 lab=vh}
C {lab_pin.sym} 770 -270 0 0 {name=l121 lab=te}
C {lab_pin.sym} 770 -300 0 0 {name=l122 lab=vss}
T {tail, gate at vdd/2} 780 -320 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 750 -180 0 0 {name=N27 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 770 -210 0 0 {name=l123 lab=te}
C {lab_pin.sym} 730 -180 0 0 {name=l124 lab=en}
C {lab_pin.sym} 770 -150 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 770 -180 0 0 {name=l126 lab=vss}
T {en switch} 780 -200 0 0 0.2 0.2 {}
C {res.sym} 750 -60 0 0 {name=R4 m=1 value="\{40k*kr\}"}
C {lab_pin.sym} 750 -90 0 0 {name=l127 lab=mb}
C {lab_pin.sym} 750 -30 0 0 {name=l128 lab=nz}
T {R4, C5: zero for the x pole} 780 -80 0 0 0.2 0.2 {}
C {capa.sym} 750 60 0 0 {name=C5 m=1 value="\{1p*kc\}"}
C {lab_pin.sym} 750 30 0 0 {name=l129 lab=nz}
C {lab_pin.sym} 750 90 0 0 {name=l130 lab=vss}
C {capa.sym} 750 180 0 0 {name=C6 m=1 value="\{400f*kc\}"}
C {lab_pin.sym} 750 150 0 0 {name=l131 lab=mb}
C {lab_pin.sym} 750 210 0 0 {name=l132 lab=vss}
T {C6: ib ripple 0.2 % at ff} 780 160 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 750 300 0 0 {name=N28 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 770 270 0 0 {name=l133 lab=mb}
C {lab_pin.sym} 730 300 0 0 {name=l134 lab=enb}
C {lab_pin.sym} 770 330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 770 300 0 0 {name=l136 lab=vss}
T {en low: sinks off} 780 280 0 0 0.2 0.2 {}
C {sym/plvt.sym} 750 420 0 0 {name=N29 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 770 390 0 0 {name=l137 lab=enb}
C {lab_pin.sym} 730 420 0 0 {name=l138 lab=en}
C {lab_pin.sym} 770 450 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 770 420 0 0 {name=l140 lab=vdd}
T {en inverter} 780 400 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 750 540 0 0 {name=N40 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 770 510 0 0 {name=l141 lab=enb}
C {lab_pin.sym} 730 540 0 0 {name=l142 lab=en}
C {lab_pin.sym} 770 570 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 770 540 0 0 {name=l144 lab=vss}
T {sink and its cascoded copies} 1200 -900 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1200 -780 0 0 {name=N30 model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1220 -810 0 0 {name=l145 lab=sr}
C {lab_pin.sym} 1180 -780 0 0 {name=l146 lab=mb}
C {lab_pin.sym} 1220 -750 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1220 -780 0 0 {name=l148 lab=vss}
T {reference sink} 1230 -800 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1200 -660 0 0 {name=N31 model=nmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} 1220 -690 0 0 {name=l149 lab=x}
C {lab_pin.sym} 1180 -660 0 0 {name=l150 lab=vc}
C {lab_pin.sym} 1220 -630 0 0 {name=l151 lab=sr}
C {lab_pin.sym} 1220 -660 0 0 {name=l152 lab=vss}
T {cascode: sr as su, sl} 1230 -680 0 0 0.2 0.2 {}
C {res.sym} 1200 -540 0 0 {name=R5 m=1 value="\{20k*kr\}"}
C {lab_pin.sym} 1200 -570 0 0 {name=l153 lab=mb}
C {lab_pin.sym} 1200 -510 0 0 {name=l154 lab=mf}
T {R5-C7, R6-C8: the copies' gates} 1230 -560 0 0 0.2 0.2 {}
C {capa.sym} 1200 -420 0 0 {name=C7 m=1 value="\{500f*kc\}"}
C {lab_pin.sym} 1200 -450 0 0 {name=l155 lab=mf}
C {lab_pin.sym} 1200 -390 0 0 {name=l156 lab=vss}
T {see ripple 1/250 of mb's} 1230 -440 0 0 0.2 0.2 {}
C {res.sym} 1200 -300 0 0 {name=R6 m=1 value="\{20k*kr\}"}
C {lab_pin.sym} 1200 -330 0 0 {name=l157 lab=mf}
C {lab_pin.sym} 1200 -270 0 0 {name=l158 lab=nb}
C {capa.sym} 1200 -180 0 0 {name=C8 m=1 value="\{500f*kc\}"}
C {lab_pin.sym} 1200 -210 0 0 {name=l159 lab=nb}
C {lab_pin.sym} 1200 -150 0 0 {name=l160 lab=vss}
C {sym/nlvt.sym} 1200 -60 0 0 {name=N32 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1220 -90 0 0 {name=l161 lab=su}
C {lab_pin.sym} 1180 -60 0 0 {name=l162 lab=nb}
C {lab_pin.sym} 1220 -30 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1220 -60 0 0 {name=l164 lab=vss}
T {1.6 x N30 into the upper pump} 1230 -80 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1200 60 0 0 {name=N33 model=nmos_lvt nfin=16 l=20n sj=0}
C {lab_pin.sym} 1220 30 0 0 {name=l165 lab=ib_u}
C {lab_pin.sym} 1180 60 0 0 {name=l166 lab=vc}
C {lab_pin.sym} 1220 90 0 0 {name=l167 lab=su}
C {lab_pin.sym} 1220 60 0 0 {name=l168 lab=vss}
C {sym/nlvt.sym} 1200 180 0 0 {name=N34 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1220 150 0 0 {name=l169 lab=sl}
C {lab_pin.sym} 1180 180 0 0 {name=l170 lab=nb}
C {lab_pin.sym} 1220 210 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1220 180 0 0 {name=l172 lab=vss}
T {as N32, lower pump} 1230 160 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1200 300 0 0 {name=N35 model=nmos_lvt nfin=16 l=20n sj=0}
C {lab_pin.sym} 1220 270 0 0 {name=l173 lab=ib_l}
C {lab_pin.sym} 1180 300 0 0 {name=l174 lab=vc}
C {lab_pin.sym} 1220 330 0 0 {name=l175 lab=sl}
C {lab_pin.sym} 1220 300 0 0 {name=l176 lab=vss}
T {wire loads, one unit a net} -1100 2000 0 0 0.2 0.2 {}
C {capa.sym} -1100 2100 0 0 {name=C101 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1100 2070 0 0 {name=l177 lab=rb}
C {lab_pin.sym} -1100 2130 0 0 {name=l178 lab=vss}
C {capa.sym} -1020 2100 0 0 {name=C102 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1020 2070 0 0 {name=l179 lab=n1}
C {lab_pin.sym} -1020 2130 0 0 {name=l180 lab=vss}
C {capa.sym} -940 2100 0 0 {name=C103 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -940 2070 0 0 {name=l181 lab=p1}
C {lab_pin.sym} -940 2130 0 0 {name=l182 lab=vss}
C {capa.sym} -860 2100 0 0 {name=C104 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -860 2070 0 0 {name=l183 lab=n2}
C {lab_pin.sym} -860 2130 0 0 {name=l184 lab=vss}
C {capa.sym} -780 2100 0 0 {name=C105 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -780 2070 0 0 {name=l185 lab=p2}
C {lab_pin.sym} -780 2130 0 0 {name=l186 lab=vss}
C {capa.sym} -700 2100 0 0 {name=C106 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -700 2070 0 0 {name=l187 lab=p1b}
C {lab_pin.sym} -700 2130 0 0 {name=l188 lab=vss}
C {capa.sym} -620 2100 0 0 {name=C107 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -620 2070 0 0 {name=l189 lab=d1}
C {lab_pin.sym} -620 2130 0 0 {name=l190 lab=vss}
C {capa.sym} -540 2100 0 0 {name=C108 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -540 2070 0 0 {name=l191 lab=p2b}
C {lab_pin.sym} -540 2130 0 0 {name=l192 lab=vss}
C {capa.sym} -460 2100 0 0 {name=C109 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -460 2070 0 0 {name=l193 lab=d2}
C {lab_pin.sym} -460 2130 0 0 {name=l194 lab=vss}
C {capa.sym} -380 2100 0 0 {name=C110 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -380 2070 0 0 {name=l195 lab=ct}
C {lab_pin.sym} -380 2130 0 0 {name=l196 lab=vss}
C {capa.sym} -300 2100 0 0 {name=C111 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 2070 0 0 {name=l197 lab=x}
C {lab_pin.sym} -300 2130 0 0 {name=l198 lab=vss}
C {capa.sym} -220 2100 0 0 {name=C112 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -220 2070 0 0 {name=l199 lab=vc}
C {lab_pin.sym} -220 2130 0 0 {name=l200 lab=vss}
C {capa.sym} -140 2100 0 0 {name=C113 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -140 2070 0 0 {name=l201 lab=vh}
C {lab_pin.sym} -140 2130 0 0 {name=l202 lab=vss}
C {capa.sym} -60 2100 0 0 {name=C114 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -60 2070 0 0 {name=l203 lab=ma}
C {lab_pin.sym} -60 2130 0 0 {name=l204 lab=vss}
C {capa.sym} 20 2100 0 0 {name=C115 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 20 2070 0 0 {name=l205 lab=mb}
C {lab_pin.sym} 20 2130 0 0 {name=l206 lab=vss}
C {capa.sym} -1100 2220 0 0 {name=C116 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1100 2190 0 0 {name=l207 lab=at}
C {lab_pin.sym} -1100 2250 0 0 {name=l208 lab=vss}
C {capa.sym} -1020 2220 0 0 {name=C117 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1020 2190 0 0 {name=l209 lab=te}
C {lab_pin.sym} -1020 2250 0 0 {name=l210 lab=vss}
C {capa.sym} -940 2220 0 0 {name=C118 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -940 2190 0 0 {name=l211 lab=nz}
C {lab_pin.sym} -940 2250 0 0 {name=l212 lab=vss}
C {capa.sym} -860 2220 0 0 {name=C119 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -860 2190 0 0 {name=l213 lab=enb}
C {lab_pin.sym} -860 2250 0 0 {name=l214 lab=vss}
C {capa.sym} -780 2220 0 0 {name=C120 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -780 2190 0 0 {name=l215 lab=sr}
C {lab_pin.sym} -780 2250 0 0 {name=l216 lab=vss}
C {capa.sym} -700 2220 0 0 {name=C121 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -700 2190 0 0 {name=l217 lab=su}
C {lab_pin.sym} -700 2250 0 0 {name=l218 lab=vss}
C {capa.sym} -620 2220 0 0 {name=C122 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -620 2190 0 0 {name=l219 lab=sl}
C {lab_pin.sym} -620 2250 0 0 {name=l220 lab=vss}
C {capa.sym} -540 2220 0 0 {name=C123 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -540 2190 0 0 {name=l221 lab=ib_u}
C {lab_pin.sym} -540 2250 0 0 {name=l222 lab=vss}
C {capa.sym} -460 2220 0 0 {name=C124 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -460 2190 0 0 {name=l223 lab=ib_l}
C {lab_pin.sym} -460 2250 0 0 {name=l224 lab=vss}
C {capa.sym} -380 2220 0 0 {name=C125 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -380 2190 0 0 {name=l225 lab=mf}
C {lab_pin.sym} -380 2250 0 0 {name=l226 lab=vss}
C {capa.sym} -300 2220 0 0 {name=C126 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 2190 0 0 {name=l227 lab=nb}
C {lab_pin.sym} -300 2250 0 0 {name=l228 lab=vss}
