v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: charge pump of one loop half (vdd domain), current-steering with a self-matching loop.
Ports: up dn upb dnb en preset vp out vdd vss, as planned.
Both sources always run: up (dn) steers its current to out, upb (dnb) to the dump node vd.
With no pulse both currents meet at vd; an amplifier holds vd at out by trimming the dn source's gate ng,
so Iup = Idn is enforced on the very devices that pump, at the pump's own drain voltages (no replica,
immune to source mismatch). en = 0 opens both source rails and the amplifier tail: ng holds on Cc.
preset = 1 ties out to vp through a transmission gate. Icp = k/kr (resistor-set reference, mirrored).
Wire loads: one unit on every internal net and on out.} -560 -900 0 0 0.25 0.25 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=dn}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=upb}
C {ipin.sym} -900 -280 0 0 {name=p4 lab=dnb}
C {ipin.sym} -900 -240 0 0 {name=p5 lab=en}
C {ipin.sym} -900 -200 0 0 {name=p6 lab=preset}
C {ipin.sym} -900 -160 0 0 {name=p7 lab=vp}
C {opin.sym} -900 -120 0 0 {name=p8 lab=out}
C {iopin.sym} -900 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -900 -40 0 0 {name=p10 lab=vss}
T {Reference: R1 sets about 15 uA into the diode N1 (Icp scales as 1/kr and with vdd - Vgs).} -560 -420 0 0 0.2 0.2 {}
C {res.sym} -500 -300 0 0 {name=R1 m=1 value="\{20k*kr\}"}
C {lab_pin.sym} -500 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -500 -270 0 0 {name=l2 lab=nb}
C {sym/nlvt.sym} -500 -180 0 0 {name=N1 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} -480 -210 0 0 {name=l3 lab=nb}
C {lab_pin.sym} -520 -180 0 0 {name=l4 lab=nb}
C {lab_pin.sym} -480 -150 0 0 {name=l5 lab=vss}
C {lab_pin.sym} -480 -180 0 0 {name=l6 lab=vss}
T {N1: 2 fins, L 40n (mirror reference; long for matching)} -470 -200 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -500 -60 0 0 {name=N21 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} -480 -90 0 0 {name=l7 lab=pb}
C {lab_pin.sym} -520 -60 0 0 {name=l8 lab=nb}
C {lab_pin.sym} -480 -30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -480 -60 0 0 {name=l10 lab=vss}
T {N21: copy of N1 feeding the pmos diode} -470 -80 0 0 0.2 0.2 {}
C {sym/plvt.sym} -500 60 0 0 {name=N22 model=pmos_lvt nfin=4 l=40n}
C {lab_pin.sym} -480 30 0 0 {name=l11 lab=pb}
C {lab_pin.sym} -520 60 0 0 {name=l12 lab=pb}
C {lab_pin.sym} -480 90 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -480 60 0 0 {name=l14 lab=vdd}
T {N22: pmos diode 4 fins; N4/N22 = 6 sets Icp about 50 uA} -470 40 0 0 0.2 0.2 {}
T {UP side: N5 rail switch (en), N4 source, N6/N7 steering pair (out or vd).} -100 -420 0 0 0.2 0.2 {}
C {sym/plvt.sym} -100 -300 0 0 {name=N5 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} -80 -330 0 0 {name=l15 lab=su}
C {lab_pin.sym} -120 -300 0 0 {name=l16 lab=enb}
C {lab_pin.sym} -80 -270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -80 -300 0 0 {name=l18 lab=vdd}
T {N5: 8 fins, a few mV drop; opens the source when en = 0} -70 -320 0 0 0.2 0.2 {}
C {sym/plvt.sym} -100 -180 0 0 {name=N4 model=pmos_lvt nfin=24 l=40n}
C {lab_pin.sym} -80 -210 0 0 {name=l19 lab=xu}
C {lab_pin.sym} -120 -180 0 0 {name=l20 lab=pb}
C {lab_pin.sym} -80 -150 0 0 {name=l21 lab=su}
C {lab_pin.sym} -80 -180 0 0 {name=l22 lab=vdd}
T {N4: up source 24 fins L 40n, Vsg about 0.35 V} -70 -200 0 0 0.2 0.2 {}
C {sym/plvt.sym} -100 -60 0 0 {name=N6 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} -80 -90 0 0 {name=l23 lab=xu}
C {lab_pin.sym} -120 -60 0 0 {name=l24 lab=upb}
C {lab_pin.sym} -80 -30 0 0 {name=l25 lab=out}
C {lab_pin.sym} -80 -60 0 0 {name=l26 lab=vdd}
T {N6: 8 fins; weakest at out = 0.225 V, where xu rises to keep it on} -70 -80 0 0 0.2 0.2 {}
C {sym/plvt.sym} -100 60 0 0 {name=N7 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} -80 30 0 0 {name=l27 lab=xu}
C {lab_pin.sym} -120 60 0 0 {name=l28 lab=up}
C {lab_pin.sym} -80 90 0 0 {name=l29 lab=vd}
C {lab_pin.sym} -80 60 0 0 {name=l30 lab=vdd}
T {N7: the same size as N6, so xu does not move as the current changes path} -70 40 0 0 0.2 0.2 {}
T {DN side: N8/N9 steering pair, N2 source on ng, N3 rail switch (en).} 300 -420 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 300 -300 0 0 {name=N8 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 320 -330 0 0 {name=l31 lab=out}
C {lab_pin.sym} 280 -300 0 0 {name=l32 lab=dn}
C {lab_pin.sym} 320 -270 0 0 {name=l33 lab=xd}
C {lab_pin.sym} 320 -300 0 0 {name=l34 lab=vss}
T {N8: 6 fins; weakest at out = 0.475 V} 330 -320 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 300 -180 0 0 {name=N9 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 320 -210 0 0 {name=l35 lab=vd}
C {lab_pin.sym} 280 -180 0 0 {name=l36 lab=dnb}
C {lab_pin.sym} 320 -150 0 0 {name=l37 lab=xd}
C {lab_pin.sym} 320 -180 0 0 {name=l38 lab=vss}
T {N9: the same size as N8} 330 -200 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 300 -60 0 0 {name=N2 model=nmos_lvt nfin=16 l=40n}
C {lab_pin.sym} 320 -90 0 0 {name=l39 lab=xd}
C {lab_pin.sym} 280 -60 0 0 {name=l40 lab=ng}
C {lab_pin.sym} 320 -30 0 0 {name=l41 lab=sd}
C {lab_pin.sym} 320 -60 0 0 {name=l42 lab=vss}
T {N2: dn source 16 fins L 40n; its gate ng is the loop's actuator} 330 -80 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 300 60 0 0 {name=N3 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 320 30 0 0 {name=l43 lab=sd}
C {lab_pin.sym} 280 60 0 0 {name=l44 lab=en}
C {lab_pin.sym} 320 90 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 320 60 0 0 {name=l46 lab=vss}
T {N3: 8 fins; opens N2 and the amplifier tail when en = 0} 330 40 0 0 0.2 0.2 {}
T {Matching amplifier: vd (+) against out (-), output ng. NMOS pair, pmos mirror, tail from nb.} 700 -420 0 0 0.2 0.2 {}
C {sym/plvt.sym} 700 -300 0 0 {name=N13 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 720 -330 0 0 {name=l47 lab=am}
C {lab_pin.sym} 680 -300 0 0 {name=l48 lab=am}
C {lab_pin.sym} 720 -270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 720 -300 0 0 {name=l50 lab=vdd}
T {N13/N14: 1 fin L 40n mirror load} 730 -320 0 0 0.2 0.2 {}
C {sym/plvt.sym} 820 -300 0 0 {name=N14 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} 840 -330 0 0 {name=l51 lab=ng}
C {lab_pin.sym} 800 -300 0 0 {name=l52 lab=am}
C {lab_pin.sym} 840 -270 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 840 -300 0 0 {name=l54 lab=vdd}
C {sym/nlvt.sym} 700 -180 0 0 {name=N10 model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 720 -210 0 0 {name=l55 lab=am}
C {lab_pin.sym} 680 -180 0 0 {name=l56 lab=vd}
C {lab_pin.sym} 720 -150 0 0 {name=l57 lab=at}
C {lab_pin.sym} 720 -180 0 0 {name=l58 lab=vss}
T {N10/N11: 4 fins L 40n pair: low Vgs keeps the tail alive at out = 0.225 V; pair offset sigma about 16 mV (about 1 % on Iup/Idn)} 730 -200 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 820 -180 0 0 {name=N11 model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} 840 -210 0 0 {name=l59 lab=ng}
C {lab_pin.sym} 800 -180 0 0 {name=l60 lab=out}
C {lab_pin.sym} 840 -150 0 0 {name=l61 lab=at}
C {lab_pin.sym} 840 -180 0 0 {name=l62 lab=vss}
C {sym/nlvt.sym} 700 -60 0 0 {name=N12 model=nmos_lvt nfin=1 l=100n}
C {lab_pin.sym} 720 -90 0 0 {name=l63 lab=at}
C {lab_pin.sym} 680 -60 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 720 -30 0 0 {name=l65 lab=sd}
C {lab_pin.sym} 720 -60 0 0 {name=l66 lab=vss}
T {N12: tail, 1 fin L 100n: a few uA, slow on purpose} 730 -80 0 0 0.2 0.2 {}
C {capa.sym} 700 60 0 0 {name=Cc m=1 value="\{1p*kc\}"}
C {lab_pin.sym} 700 30 0 0 {name=l67 lab=ng}
C {lab_pin.sym} 700 90 0 0 {name=l68 lab=vss}
T {Cc 1p: dominant pole of the matching loop; holds ng while en = 0} 730 40 0 0 0.2 0.2 {}
C {capa.sym} 820 60 0 0 {name=Cd m=1 value="\{30f*kc\}"}
C {lab_pin.sym} 820 30 0 0 {name=l69 lab=vd}
C {lab_pin.sym} 820 90 0 0 {name=l70 lab=vss}
T {Cd 30f: holds vd through one-sided pulses} 850 40 0 0 0.2 0.2 {}
T {Preset: transmission gate vp to out, equal halves so the release charges cancel.} 1100 -420 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1100 -300 0 0 {name=N15 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1120 -330 0 0 {name=l71 lab=vp}
C {lab_pin.sym} 1080 -300 0 0 {name=l72 lab=preset}
C {lab_pin.sym} 1120 -270 0 0 {name=l73 lab=out}
C {lab_pin.sym} 1120 -300 0 0 {name=l74 lab=vss}
T {N15/N16: 8 fins each; settles 600 fF in a few ns} 1130 -320 0 0 0.2 0.2 {}
C {sym/plvt.sym} 1100 -180 0 0 {name=N16 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1120 -210 0 0 {name=l75 lab=vp}
C {lab_pin.sym} 1080 -180 0 0 {name=l76 lab=presetb}
C {lab_pin.sym} 1120 -150 0 0 {name=l77 lab=out}
C {lab_pin.sym} 1120 -180 0 0 {name=l78 lab=vdd}
C {sym/plvt.sym} 1100 -60 0 0 {name=N17 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1120 -90 0 0 {name=l79 lab=presetb}
C {lab_pin.sym} 1080 -60 0 0 {name=l80 lab=preset}
C {lab_pin.sym} 1120 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1120 -60 0 0 {name=l82 lab=vdd}
T {N17/N18: 2 fins inverter for presetb} 1130 -80 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1100 60 0 0 {name=N18 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1120 30 0 0 {name=l83 lab=presetb}
C {lab_pin.sym} 1080 60 0 0 {name=l84 lab=preset}
C {lab_pin.sym} 1120 90 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1120 60 0 0 {name=l86 lab=vss}
C {sym/plvt.sym} 1300 -60 0 0 {name=N19 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 -90 0 0 {name=l87 lab=enb}
C {lab_pin.sym} 1280 -60 0 0 {name=l88 lab=en}
C {lab_pin.sym} 1320 -30 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1320 -60 0 0 {name=l90 lab=vdd}
T {N19/N20: 1 fin inverter for enb (static)} 1330 -80 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1300 60 0 0 {name=N20 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1320 30 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 1280 60 0 0 {name=l92 lab=en}
C {lab_pin.sym} 1320 90 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1320 60 0 0 {name=l94 lab=vss}
T {Wire loads: one unit per net.} -560 200 0 0 0.2 0.2 {}
C {capa.sym} -500 300 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -500 270 0 0 {name=l95 lab=out}
C {lab_pin.sym} -500 330 0 0 {name=l96 lab=vss}
C {capa.sym} -420 300 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -420 270 0 0 {name=l97 lab=nb}
C {lab_pin.sym} -420 330 0 0 {name=l98 lab=vss}
C {capa.sym} -340 300 0 0 {name=C3 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -340 270 0 0 {name=l99 lab=pb}
C {lab_pin.sym} -340 330 0 0 {name=l100 lab=vss}
C {capa.sym} -260 300 0 0 {name=C4 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -260 270 0 0 {name=l101 lab=xu}
C {lab_pin.sym} -260 330 0 0 {name=l102 lab=vss}
C {capa.sym} -180 300 0 0 {name=C5 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -180 270 0 0 {name=l103 lab=xd}
C {lab_pin.sym} -180 330 0 0 {name=l104 lab=vss}
C {capa.sym} -100 300 0 0 {name=C6 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -100 270 0 0 {name=l105 lab=vd}
C {lab_pin.sym} -100 330 0 0 {name=l106 lab=vss}
C {capa.sym} -20 300 0 0 {name=C7 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -20 270 0 0 {name=l107 lab=am}
C {lab_pin.sym} -20 330 0 0 {name=l108 lab=vss}
C {capa.sym} 60 300 0 0 {name=C8 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 60 270 0 0 {name=l109 lab=at}
C {lab_pin.sym} 60 330 0 0 {name=l110 lab=vss}
C {capa.sym} 140 300 0 0 {name=C9 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 140 270 0 0 {name=l111 lab=su}
C {lab_pin.sym} 140 330 0 0 {name=l112 lab=vss}
C {capa.sym} 220 300 0 0 {name=C10 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 220 270 0 0 {name=l113 lab=sd}
C {lab_pin.sym} 220 330 0 0 {name=l114 lab=vss}
C {capa.sym} 300 300 0 0 {name=C11 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 300 270 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 300 330 0 0 {name=l116 lab=vss}
C {capa.sym} 380 300 0 0 {name=C12 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 380 270 0 0 {name=l117 lab=presetb}
C {lab_pin.sym} 380 330 0 0 {name=l118 lab=vss}
C {capa.sym} 460 300 0 0 {name=C13 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 460 270 0 0 {name=l119 lab=ng}
C {lab_pin.sym} 460 330 0 0 {name=l120 lab=vss}
