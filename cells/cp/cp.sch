v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: charge pump} -1100 -1020 0 0 0.3 0.3 {}
T {Both sources always run. With no pulse their currents meet at vd, and an amplifier that holds vd at out trims the down
source, so up and down match on the pumping devices themselves. preset drives out from a buffer whose output stage runs
only while preset is high; its preamplifier runs with en, so that its input's charge does not change at release and kick
vp (vmid). vp feeds two gates, so the regulator's taps carry no preset current.} -1100 -980 0 0 0.2 0.2 {}
C {ipin.sym} -1100 -860 0 0 {name=p1 lab=up}
C {ipin.sym} -1100 -820 0 0 {name=p2 lab=dn}
C {ipin.sym} -1100 -780 0 0 {name=p3 lab=upb}
C {ipin.sym} -1100 -740 0 0 {name=p4 lab=dnb}
C {ipin.sym} -1100 -700 0 0 {name=p5 lab=en}
C {ipin.sym} -1100 -660 0 0 {name=p6 lab=preset}
C {ipin.sym} -1100 -620 0 0 {name=p7 lab=vp}
C {ipin.sym} -960 -620 0 0 {name=p11 lab=ib}
C {opin.sym} -1100 -580 0 0 {name=p8 lab=out}
C {iopin.sym} -1100 -540 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1100 -500 0 0 {name=p10 lab=vss}
T {bias: ib, sunk by the reference (scref), on N3's diode; icp = 5 ib} -600 -900 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 -780 0 0 {name=N1 model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} -580 -810 0 0 {name=l1 lab=vr}
C {lab_pin.sym} -620 -780 0 0 {name=l2 lab=vr}
C {lab_pin.sym} -580 -750 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -580 -780 0 0 {name=l4 lab=vss}
T {diode: vr at half of ib, the tails' bias} -570 -800 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 -420 0 0 {name=N3 model=pmos_lvt nfin=10 l=40n}
C {lab_pin.sym} -580 -450 0 0 {name=l11 lab=ib}
C {lab_pin.sym} -620 -420 0 0 {name=l12 lab=ib}
C {lab_pin.sym} -580 -390 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -580 -420 0 0 {name=l14 lab=vdd}
T {ib's diode: low impedance at each pump} -570 -440 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 -300 0 0 {name=N4 model=pmos_lvt nfin=5 l=40n}
C {lab_pin.sym} -580 -330 0 0 {name=l15 lab=vr}
C {lab_pin.sym} -620 -300 0 0 {name=l16 lab=ib}
C {lab_pin.sym} -580 -270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -580 -300 0 0 {name=l18 lab=vdd}
T {half of ib into N1} -570 -320 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 -60 0 0 {name=N5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 -90 0 0 {name=l21 lab=ib}
C {lab_pin.sym} -620 -60 0 0 {name=l22 lab=en}
C {lab_pin.sym} -580 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -580 -60 0 0 {name=l24 lab=vdd}
T {en low: up source off} -570 -80 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 60 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 30 0 0 {name=l25 lab=vr}
C {lab_pin.sym} -620 60 0 0 {name=l26 lab=enb}
C {lab_pin.sym} -580 90 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -580 60 0 0 {name=l28 lab=vss}
C {sym/plvt.sym} -600 180 0 0 {name=N7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 150 0 0 {name=l29 lab=enb}
C {lab_pin.sym} -620 180 0 0 {name=l30 lab=en}
C {lab_pin.sym} -580 210 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -580 180 0 0 {name=l32 lab=vdd}
T {en inverter} -570 160 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 300 0 0 {name=N8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 270 0 0 {name=l33 lab=enb}
C {lab_pin.sym} -620 300 0 0 {name=l34 lab=en}
C {lab_pin.sym} -580 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -580 300 0 0 {name=l36 lab=vss}
T {up and down paths, steered} -150 -900 0 0 0.2 0.2 {}
C {sym/plvt.sym} -150 -780 0 0 {name=N9 model=pmos_lvt nfin=50 l=40n}
C {lab_pin.sym} -130 -810 0 0 {name=l37 lab=xu}
C {lab_pin.sym} -170 -780 0 0 {name=l38 lab=ib}
C {lab_pin.sym} -130 -750 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -130 -780 0 0 {name=l40 lab=vdd}
T {5x N3, 1 uA/fin: saturated to 0.17 V} -120 -800 0 0 0.2 0.2 {}
C {sym/plvt.sym} -150 -660 0 0 {name=N10 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} -130 -690 0 0 {name=l41 lab=out}
C {lab_pin.sym} -170 -660 0 0 {name=l42 lab=upb}
C {lab_pin.sym} -130 -630 0 0 {name=l43 lab=xu}
C {lab_pin.sym} -130 -660 0 0 {name=l44 lab=vdd}
T {24 fins: 30 mV at vhi} -120 -680 0 0 0.2 0.2 {}
C {sym/plvt.sym} -150 -540 0 0 {name=N11 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} -130 -570 0 0 {name=l45 lab=vd}
C {lab_pin.sym} -170 -540 0 0 {name=l46 lab=up}
C {lab_pin.sym} -130 -510 0 0 {name=l47 lab=xu}
C {lab_pin.sym} -130 -540 0 0 {name=l48 lab=vdd}
T {as N10: xu the same either way} -120 -560 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -150 -420 0 0 {name=N12 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -130 -450 0 0 {name=l49 lab=out}
C {lab_pin.sym} -170 -420 0 0 {name=l50 lab=dn}
C {lab_pin.sym} -130 -390 0 0 {name=l51 lab=xd}
C {lab_pin.sym} -130 -420 0 0 {name=l52 lab=vss}
T {16 fins: 25 mV at vlo} -120 -440 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -150 -300 0 0 {name=N13 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -130 -330 0 0 {name=l53 lab=vd}
C {lab_pin.sym} -170 -300 0 0 {name=l54 lab=dnb}
C {lab_pin.sym} -130 -270 0 0 {name=l55 lab=xd}
C {lab_pin.sym} -130 -300 0 0 {name=l56 lab=vss}
T {as N12} -120 -320 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -150 -180 0 0 {name=N14 model=nmos_lvt nfin=24 l=40n}
C {lab_pin.sym} -130 -210 0 0 {name=l57 lab=xd}
C {lab_pin.sym} -170 -180 0 0 {name=l58 lab=ngs}
C {lab_pin.sym} -130 -150 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -130 -180 0 0 {name=l60 lab=vss}
T {2 uA/fin: saturated to 0.17 V} -120 -200 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -150 -60 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -130 -90 0 0 {name=l61 lab=ng}
C {lab_pin.sym} -170 -60 0 0 {name=l62 lab=en}
C {lab_pin.sym} -130 -30 0 0 {name=l63 lab=ngs}
C {lab_pin.sym} -130 -60 0 0 {name=l64 lab=vss}
T {passes ng while en} -120 -80 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -150 60 0 0 {name=N16 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -130 30 0 0 {name=l65 lab=ngs}
C {lab_pin.sym} -170 60 0 0 {name=l66 lab=enb}
C {lab_pin.sym} -130 90 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -130 60 0 0 {name=l68 lab=vss}
T {en low: N14 off, ng kept on C1} -120 40 0 0 0.2 0.2 {}
T {matching amplifier: vd against out, output ng} 300 -900 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 300 -780 0 0 {name=N17 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 320 -810 0 0 {name=l69 lab=ma}
C {lab_pin.sym} 280 -780 0 0 {name=l70 lab=vd}
C {lab_pin.sym} 320 -750 0 0 {name=l71 lab=at}
C {lab_pin.sym} 320 -780 0 0 {name=l72 lab=vss}
T {16 fins: gain left at 0.21 V in} 330 -800 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 300 -660 0 0 {name=N18 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 320 -690 0 0 {name=l73 lab=mb}
C {lab_pin.sym} 280 -660 0 0 {name=l74 lab=out}
C {lab_pin.sym} 320 -630 0 0 {name=l75 lab=at}
C {lab_pin.sym} 320 -660 0 0 {name=l76 lab=vss}
C {sym/nlvt.sym} 300 -540 0 0 {name=N19 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 320 -570 0 0 {name=l77 lab=at}
C {lab_pin.sym} 280 -540 0 0 {name=l78 lab=vr}
C {lab_pin.sym} 320 -510 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 -540 0 0 {name=l80 lab=vss}
T {2.5 uA tail} 330 -560 0 0 0.2 0.2 {}
C {sym/plvt.sym} 300 -420 0 0 {name=N20 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 320 -450 0 0 {name=l81 lab=ma}
C {lab_pin.sym} 280 -420 0 0 {name=l82 lab=ma}
C {lab_pin.sym} 320 -390 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 320 -420 0 0 {name=l84 lab=vdd}
T {both drains on diodes; 4 fins 80n for offset} 330 -440 0 0 0.2 0.2 {}
C {sym/plvt.sym} 300 -300 0 0 {name=N21 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 320 -330 0 0 {name=l85 lab=mb}
C {lab_pin.sym} 280 -300 0 0 {name=l86 lab=mb}
C {lab_pin.sym} 320 -270 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l88 lab=vdd}
C {sym/plvt.sym} 300 -180 0 0 {name=N22 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 320 -210 0 0 {name=l89 lab=ng}
C {lab_pin.sym} 280 -180 0 0 {name=l90 lab=ma}
C {lab_pin.sym} 320 -150 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 320 -180 0 0 {name=l92 lab=vdd}
C {sym/plvt.sym} 300 -60 0 0 {name=N23 model=pmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 320 -90 0 0 {name=l93 lab=mx}
C {lab_pin.sym} 280 -60 0 0 {name=l94 lab=mb}
C {lab_pin.sym} 320 -30 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 320 -60 0 0 {name=l96 lab=vdd}
C {sym/nlvt.sym} 300 60 0 0 {name=N24 model=nmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 320 30 0 0 {name=l97 lab=mx}
C {lab_pin.sym} 280 60 0 0 {name=l98 lab=mx}
C {lab_pin.sym} 320 90 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 320 60 0 0 {name=l100 lab=vss}
C {sym/nlvt.sym} 300 180 0 0 {name=N25 model=nmos_lvt nfin=4 l=80n}
C {lab_pin.sym} 320 150 0 0 {name=l101 lab=ng}
C {lab_pin.sym} 280 180 0 0 {name=l102 lab=mx}
C {lab_pin.sym} 320 210 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 180 0 0 {name=l104 lab=vss}
C {capa.sym} 300 300 0 0 {name=C1 m=1 value="\{1p*kc\}"}
C {lab_pin.sym} 300 270 0 0 {name=l105 lab=ng}
C {lab_pin.sym} 300 330 0 0 {name=l106 lab=vss}
T {C1: integrator; small kick from one-sided pulses} 330 280 0 0 0.2 0.2 {}
C {capa.sym} 300 420 0 0 {name=C2 m=1 value="\{30f*kc\}"}
C {lab_pin.sym} 300 390 0 0 {name=l107 lab=vd}
C {lab_pin.sym} 300 450 0 0 {name=l108 lab=vss}
T {C2: holds vd through short pulses} 330 400 0 0 0.2 0.2 {}
T {preset buffer: preamplifier, on with en} 750 -900 0 0 0.2 0.2 {}
C {sym/plvt.sym} 750 -780 0 0 {name=N26 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 770 -810 0 0 {name=l109 lab=vq}
C {lab_pin.sym} 730 -780 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 770 -750 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 770 -780 0 0 {name=l112 lab=vdd}
T {own bias: its switching stays off vr} 780 -800 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 750 -660 0 0 {name=N27 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 770 -690 0 0 {name=l113 lab=vq}
C {lab_pin.sym} 730 -660 0 0 {name=l114 lab=vq}
C {lab_pin.sym} 770 -630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 770 -660 0 0 {name=l116 lab=vss}
T {0.25 uA/fin, as the tails} 780 -680 0 0 0.2 0.2 {}
C {sym/plvt.sym} 750 -540 0 0 {name=N28 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 770 -570 0 0 {name=l117 lab=kv}
C {lab_pin.sym} 730 -540 0 0 {name=l118 lab=enb}
C {lab_pin.sym} 770 -510 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 770 -540 0 0 {name=l120 lab=vdd}
T {on with en, not preset: N30's gate charge stays off vp at release} 780 -560 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 750 -420 0 0 {name=N29 model=nmos_lvt nfin=160 l=40n}
C {lab_pin.sym} 770 -450 0 0 {name=l121 lab=kt}
C {lab_pin.sym} 730 -420 0 0 {name=l122 lab=vq}
C {lab_pin.sym} 770 -390 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 770 -420 0 0 {name=l124 lab=vss}
T {40 uA, subthreshold: full current at 0.05 V} 780 -440 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 750 -300 0 0 {name=N30 model=nmos_lvt nfin=256 l=80n}
C {lab_pin.sym} 770 -330 0 0 {name=l125 lab=ka}
C {lab_pin.sym} 730 -300 0 0 {name=l126 lab=vp}
C {lab_pin.sym} 770 -270 0 0 {name=l127 lab=kt}
C {lab_pin.sym} 770 -300 0 0 {name=l128 lab=vss}
T {256 fins each at 80 nm: pair sigma 1.4 mV by the stated delvtrand; low vgs at 0.21 V in} 780 -320 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 750 -180 0 0 {name=N31 model=nmos_lvt nfin=256 l=80n}
C {lab_pin.sym} 770 -210 0 0 {name=l129 lab=kb}
C {lab_pin.sym} 730 -180 0 0 {name=l130 lab=fb}
C {lab_pin.sym} 770 -150 0 0 {name=l131 lab=kt}
C {lab_pin.sym} 770 -180 0 0 {name=l132 lab=vss}
C {res.sym} 750 -60 0 0 {name=R3 m=1 value="\{12k*kr\}"}
C {lab_pin.sym} 750 -90 0 0 {name=l133 lab=kv}
C {lab_pin.sym} 750 -30 0 0 {name=l134 lab=ka}
T {R3: gain about 5-7; ka above 0.4 V at vhi, 105 C} 780 -80 0 0 0.2 0.2 {}
C {res.sym} 750 60 0 0 {name=R4 m=1 value="\{12k*kr\}"}
C {lab_pin.sym} 750 30 0 0 {name=l135 lab=kv}
C {lab_pin.sym} 750 90 0 0 {name=l136 lab=kb}
C {sym/plvt.sym} 750 180 0 0 {name=N48 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 770 150 0 0 {name=l137 lab=ka}
C {lab_pin.sym} 730 180 0 0 {name=l138 lab=ka}
C {lab_pin.sym} 770 210 0 0 {name=l139 lab=kv}
C {lab_pin.sym} 770 180 0 0 {name=l140 lab=vdd}
T {clamps: ka, kb stay above 0.3 V if the tail runs high} 780 160 0 0 0.2 0.2 {}
C {sym/plvt.sym} 750 300 0 0 {name=N49 model=pmos_lvt nfin=2 l=40n}
C {lab_pin.sym} 770 270 0 0 {name=l141 lab=kb}
C {lab_pin.sym} 730 300 0 0 {name=l142 lab=kb}
C {lab_pin.sym} 770 330 0 0 {name=l143 lab=kv}
C {lab_pin.sym} 770 300 0 0 {name=l144 lab=vdd}
T {preset buffer: symmetrical stage into out} 1200 -900 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1200 -780 0 0 {name=N32 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1220 -810 0 0 {name=l145 lab=qs}
C {lab_pin.sym} 1180 -780 0 0 {name=l146 lab=preset}
C {lab_pin.sym} 1220 -750 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1220 -780 0 0 {name=l148 lab=vss}
T {on with preset} 1230 -800 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1200 -660 0 0 {name=N33 model=nmos_lvt nfin=160 l=40n sj=0}
C {lab_pin.sym} 1220 -690 0 0 {name=l149 lab=qt}
C {lab_pin.sym} 1180 -660 0 0 {name=l150 lab=vq}
C {lab_pin.sym} 1220 -630 0 0 {name=l151 lab=qs}
C {lab_pin.sym} 1220 -660 0 0 {name=l152 lab=vss}
T {40 uA, as N29} 1230 -680 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1200 -540 0 0 {name=N34 model=nmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 1220 -570 0 0 {name=l153 lab=qa}
C {lab_pin.sym} 1180 -540 0 0 {name=l154 lab=kb}
C {lab_pin.sym} 1220 -510 0 0 {name=l155 lab=qt}
C {lab_pin.sym} 1220 -540 0 0 {name=l156 lab=vss}
C {sym/nlvt.sym} 1200 -420 0 0 {name=N35 model=nmos_lvt nfin=16 l=80n}
C {lab_pin.sym} 1220 -450 0 0 {name=l157 lab=qb}
C {lab_pin.sym} 1180 -420 0 0 {name=l158 lab=ka}
C {lab_pin.sym} 1220 -390 0 0 {name=l159 lab=qt}
C {lab_pin.sym} 1220 -420 0 0 {name=l160 lab=vss}
C {sym/plvt.sym} 1200 -300 0 0 {name=N36 model=pmos_lvt nfin=10 l=40n}
C {lab_pin.sym} 1220 -330 0 0 {name=l161 lab=qa}
C {lab_pin.sym} 1180 -300 0 0 {name=l162 lab=qa}
C {lab_pin.sym} 1220 -270 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l164 lab=vdd}
C {sym/plvt.sym} 1200 -180 0 0 {name=N37 model=pmos_lvt nfin=10 l=40n}
C {lab_pin.sym} 1220 -210 0 0 {name=l165 lab=qb}
C {lab_pin.sym} 1180 -180 0 0 {name=l166 lab=qb}
C {lab_pin.sym} 1220 -150 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1220 -180 0 0 {name=l168 lab=vdd}
C {sym/plvt.sym} 1200 -60 0 0 {name=N38 model=pmos_lvt nfin=40 l=40n}
C {lab_pin.sym} 1220 -90 0 0 {name=l169 lab=vb}
C {lab_pin.sym} 1180 -60 0 0 {name=l170 lab=qa}
C {lab_pin.sym} 1220 -30 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1220 -60 0 0 {name=l172 lab=vdd}
T {4x: 80 uA idle, 160 uA slewing} 1230 -80 0 0 0.2 0.2 {}
C {sym/plvt.sym} 1200 60 0 0 {name=N39 model=pmos_lvt nfin=10 l=40n}
C {lab_pin.sym} 1220 30 0 0 {name=l173 lab=qm}
C {lab_pin.sym} 1180 60 0 0 {name=l174 lab=qb}
C {lab_pin.sym} 1220 90 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1220 60 0 0 {name=l176 lab=vdd}
C {sym/nlvt.sym} 1200 180 0 0 {name=N40 model=nmos_lvt nfin=10 l=40n}
C {lab_pin.sym} 1220 150 0 0 {name=l177 lab=qm}
C {lab_pin.sym} 1180 180 0 0 {name=l178 lab=qm}
C {lab_pin.sym} 1220 210 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1220 180 0 0 {name=l180 lab=vss}
C {sym/nlvt.sym} 1200 300 0 0 {name=N41 model=nmos_lvt nfin=40 l=40n}
C {lab_pin.sym} 1220 270 0 0 {name=l181 lab=vb}
C {lab_pin.sym} 1180 300 0 0 {name=l182 lab=qm}
C {lab_pin.sym} 1220 330 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l184 lab=vss}
T {as N38} 1230 280 0 0 0.2 0.2 {}
T {preset gate} 1650 -900 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1650 -780 0 0 {name=N42 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1670 -810 0 0 {name=l185 lab=out}
C {lab_pin.sym} 1630 -780 0 0 {name=l186 lab=preset}
C {lab_pin.sym} 1670 -750 0 0 {name=l187 lab=vb}
C {lab_pin.sym} 1670 -780 0 0 {name=l188 lab=vss}
T {equal halves: release charges cancel} 1680 -800 0 0 0.2 0.2 {}
C {sym/plvt.sym} 1650 -660 0 0 {name=N43 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1670 -690 0 0 {name=l189 lab=out}
C {lab_pin.sym} 1630 -660 0 0 {name=l190 lab=presetb}
C {lab_pin.sym} 1670 -630 0 0 {name=l191 lab=vb}
C {lab_pin.sym} 1670 -660 0 0 {name=l192 lab=vdd}
C {sym/plvt.sym} 1650 -540 0 0 {name=N44 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1670 -570 0 0 {name=l193 lab=presetb}
C {lab_pin.sym} 1630 -540 0 0 {name=l194 lab=preset}
C {lab_pin.sym} 1670 -510 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1670 -540 0 0 {name=l196 lab=vdd}
T {preset inverter} 1680 -560 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1650 -420 0 0 {name=N45 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1670 -450 0 0 {name=l197 lab=presetb}
C {lab_pin.sym} 1630 -420 0 0 {name=l198 lab=preset}
C {lab_pin.sym} 1670 -390 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1670 -420 0 0 {name=l200 lab=vss}
C {sym/nlvt.sym} 1650 -300 0 0 {name=N46 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1670 -330 0 0 {name=l201 lab=out}
C {lab_pin.sym} 1630 -300 0 0 {name=l202 lab=preset}
C {lab_pin.sym} 1670 -270 0 0 {name=l203 lab=fb}
C {lab_pin.sym} 1670 -300 0 0 {name=l204 lab=vss}
T {sense gate: N31's charge stays off out at release} 1680 -320 0 0 0.2 0.2 {}
C {sym/plvt.sym} 1650 -180 0 0 {name=N47 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1670 -210 0 0 {name=l205 lab=out}
C {lab_pin.sym} 1630 -180 0 0 {name=l206 lab=presetb}
C {lab_pin.sym} 1670 -150 0 0 {name=l207 lab=fb}
C {lab_pin.sym} 1670 -180 0 0 {name=l208 lab=vdd}
T {wire loads, one unit a net} -1100 620 0 0 0.2 0.2 {}
C {capa.sym} -1100 720 0 0 {name=C3 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1100 690 0 0 {name=l209 lab=out}
C {lab_pin.sym} -1100 750 0 0 {name=l210 lab=vss}
C {capa.sym} -940 720 0 0 {name=C5 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -940 690 0 0 {name=l213 lab=vr}
C {lab_pin.sym} -940 750 0 0 {name=l214 lab=vss}
C {capa.sym} -860 720 0 0 {name=C6 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -860 690 0 0 {name=l215 lab=ib}
C {lab_pin.sym} -860 750 0 0 {name=l216 lab=vss}
C {capa.sym} -780 720 0 0 {name=C7 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -780 690 0 0 {name=l217 lab=enb}
C {lab_pin.sym} -780 750 0 0 {name=l218 lab=vss}
C {capa.sym} -700 720 0 0 {name=C8 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -700 690 0 0 {name=l219 lab=xu}
C {lab_pin.sym} -700 750 0 0 {name=l220 lab=vss}
C {capa.sym} -620 720 0 0 {name=C9 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -620 690 0 0 {name=l221 lab=vd}
C {lab_pin.sym} -620 750 0 0 {name=l222 lab=vss}
C {capa.sym} -540 720 0 0 {name=C10 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -540 690 0 0 {name=l223 lab=xd}
C {lab_pin.sym} -540 750 0 0 {name=l224 lab=vss}
C {capa.sym} -460 720 0 0 {name=C11 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -460 690 0 0 {name=l225 lab=ngs}
C {lab_pin.sym} -460 750 0 0 {name=l226 lab=vss}
C {capa.sym} -380 720 0 0 {name=C12 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -380 690 0 0 {name=l227 lab=ng}
C {lab_pin.sym} -380 750 0 0 {name=l228 lab=vss}
C {capa.sym} -300 720 0 0 {name=C13 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 690 0 0 {name=l229 lab=ma}
C {lab_pin.sym} -300 750 0 0 {name=l230 lab=vss}
C {capa.sym} -220 720 0 0 {name=C14 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -220 690 0 0 {name=l231 lab=mb}
C {lab_pin.sym} -220 750 0 0 {name=l232 lab=vss}
C {capa.sym} -140 720 0 0 {name=C15 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -140 690 0 0 {name=l233 lab=at}
C {lab_pin.sym} -140 750 0 0 {name=l234 lab=vss}
C {capa.sym} -1100 840 0 0 {name=C16 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1100 810 0 0 {name=l235 lab=mx}
C {lab_pin.sym} -1100 870 0 0 {name=l236 lab=vss}
C {capa.sym} -1020 840 0 0 {name=C17 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1020 810 0 0 {name=l237 lab=vq}
C {lab_pin.sym} -1020 870 0 0 {name=l238 lab=vss}
C {capa.sym} -940 840 0 0 {name=C18 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -940 810 0 0 {name=l239 lab=kv}
C {lab_pin.sym} -940 870 0 0 {name=l240 lab=vss}
C {capa.sym} -860 840 0 0 {name=C19 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -860 810 0 0 {name=l241 lab=kt}
C {lab_pin.sym} -860 870 0 0 {name=l242 lab=vss}
C {capa.sym} -780 840 0 0 {name=C20 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -780 810 0 0 {name=l243 lab=ka}
C {lab_pin.sym} -780 870 0 0 {name=l244 lab=vss}
C {capa.sym} -700 840 0 0 {name=C21 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -700 810 0 0 {name=l245 lab=kb}
C {lab_pin.sym} -700 870 0 0 {name=l246 lab=vss}
C {capa.sym} -620 840 0 0 {name=C22 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -620 810 0 0 {name=l247 lab=qs}
C {lab_pin.sym} -620 870 0 0 {name=l248 lab=vss}
C {capa.sym} -540 840 0 0 {name=C23 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -540 810 0 0 {name=l249 lab=qt}
C {lab_pin.sym} -540 870 0 0 {name=l250 lab=vss}
C {capa.sym} -460 840 0 0 {name=C24 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -460 810 0 0 {name=l251 lab=qa}
C {lab_pin.sym} -460 870 0 0 {name=l252 lab=vss}
C {capa.sym} -380 840 0 0 {name=C25 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -380 810 0 0 {name=l253 lab=qb}
C {lab_pin.sym} -380 870 0 0 {name=l254 lab=vss}
C {capa.sym} -300 840 0 0 {name=C26 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 810 0 0 {name=l255 lab=qm}
C {lab_pin.sym} -300 870 0 0 {name=l256 lab=vss}
C {capa.sym} -220 840 0 0 {name=C27 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -220 810 0 0 {name=l257 lab=vb}
C {lab_pin.sym} -220 870 0 0 {name=l258 lab=vss}
C {capa.sym} -140 840 0 0 {name=C28 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -140 810 0 0 {name=l259 lab=presetb}
C {lab_pin.sym} -140 870 0 0 {name=l260 lab=vss}
C {capa.sym} -1100 960 0 0 {name=C29 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1100 930 0 0 {name=l261 lab=fb}
C {lab_pin.sym} -1100 990 0 0 {name=l262 lab=vss}
