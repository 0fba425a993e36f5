v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vpsel: pump preset level} -560 -620 0 0 0.3 0.3 {}
T {m = prelo ? vlo : vmid, then vp = prehi ? vhi : m. vp drives only the gates of the two pumps' preset buffers,
so the regulator's taps carry no preset current. 16-fin gates: the buffers' kickback on vp dies within the preset.} -560 -580 0 0 0.2 0.2 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=vlo}
C {ipin.sym} -600 -460 0 0 {name=p2 lab=vmid}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=vhi}
C {ipin.sym} -600 -380 0 0 {name=p4 lab=prelo}
C {ipin.sym} -600 -340 0 0 {name=p5 lab=prehi}
C {opin.sym} 700 -300 0 0 {name=p6 lab=vp}
C {iopin.sym} 700 -260 0 0 {name=p7 lab=vdd}
C {iopin.sym} 700 -220 0 0 {name=p8 lab=vss}
T {select inverters, minimum} -460 -320 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 -250 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -380 -280 0 0 {name=l1 lab=lob}
C {lab_pin.sym} -420 -250 0 0 {name=l2 lab=prelo}
C {lab_pin.sym} -380 -220 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -250 0 0 {name=l4 lab=vdd}
C {sym/nlvt.sym} -100 -250 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -80 -280 0 0 {name=l5 lab=lob}
C {lab_pin.sym} -120 -250 0 0 {name=l6 lab=prelo}
C {lab_pin.sym} -80 -220 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -80 -250 0 0 {name=l8 lab=vss}
C {sym/plvt.sym} 200 -250 0 0 {name=N3 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 220 -280 0 0 {name=l9 lab=hib}
C {lab_pin.sym} 180 -250 0 0 {name=l10 lab=prehi}
C {lab_pin.sym} 220 -220 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -250 0 0 {name=l12 lab=vdd}
C {sym/nlvt.sym} 500 -250 0 0 {name=N4 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 520 -280 0 0 {name=l13 lab=hib}
C {lab_pin.sym} 480 -250 0 0 {name=l14 lab=prehi}
C {lab_pin.sym} 520 -220 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 -250 0 0 {name=l16 lab=vss}
T {vlo gate: nmos carries the low level} -460 -120 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -400 -50 0 0 {name=N5 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -380 -80 0 0 {name=l17 lab=m}
C {lab_pin.sym} -420 -50 0 0 {name=l18 lab=prelo}
C {lab_pin.sym} -380 -20 0 0 {name=l19 lab=vlo}
C {lab_pin.sym} -380 -50 0 0 {name=l20 lab=vss}
C {sym/plvt.sym} -100 -50 0 0 {name=N6 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -80 -80 0 0 {name=l21 lab=m}
C {lab_pin.sym} -120 -50 0 0 {name=l22 lab=lob}
C {lab_pin.sym} -80 -20 0 0 {name=l23 lab=vlo}
C {lab_pin.sym} -80 -50 0 0 {name=l24 lab=vdd}
T {vmid gate} 140 -120 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 200 -50 0 0 {name=N7 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 220 -80 0 0 {name=l25 lab=m}
C {lab_pin.sym} 180 -50 0 0 {name=l26 lab=lob}
C {lab_pin.sym} 220 -20 0 0 {name=l27 lab=vmid}
C {lab_pin.sym} 220 -50 0 0 {name=l28 lab=vss}
C {sym/plvt.sym} 500 -50 0 0 {name=N8 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 520 -80 0 0 {name=l29 lab=m}
C {lab_pin.sym} 480 -50 0 0 {name=l30 lab=prelo}
C {lab_pin.sym} 520 -20 0 0 {name=l31 lab=vmid}
C {lab_pin.sym} 520 -50 0 0 {name=l32 lab=vdd}
T {vhi gate: pmos carries the high level} -460 80 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -400 150 0 0 {name=N9 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -380 120 0 0 {name=l33 lab=vp}
C {lab_pin.sym} -420 150 0 0 {name=l34 lab=prehi}
C {lab_pin.sym} -380 180 0 0 {name=l35 lab=vhi}
C {lab_pin.sym} -380 150 0 0 {name=l36 lab=vss}
C {sym/plvt.sym} -100 150 0 0 {name=N10 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -80 120 0 0 {name=l37 lab=vp}
C {lab_pin.sym} -120 150 0 0 {name=l38 lab=hib}
C {lab_pin.sym} -80 180 0 0 {name=l39 lab=vhi}
C {lab_pin.sym} -80 150 0 0 {name=l40 lab=vdd}
T {pass from the first mux} 140 80 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 200 150 0 0 {name=N11 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 220 120 0 0 {name=l41 lab=vp}
C {lab_pin.sym} 180 150 0 0 {name=l42 lab=hib}
C {lab_pin.sym} 220 180 0 0 {name=l43 lab=m}
C {lab_pin.sym} 220 150 0 0 {name=l44 lab=vss}
C {sym/plvt.sym} 500 150 0 0 {name=N12 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 520 120 0 0 {name=l45 lab=vp}
C {lab_pin.sym} 480 150 0 0 {name=l46 lab=prehi}
C {lab_pin.sym} 520 180 0 0 {name=l47 lab=m}
C {lab_pin.sym} 520 150 0 0 {name=l48 lab=vdd}
T {wire loads, one unit a net} 500 -250 0 0 0.2 0.2 {}
C {capa.sym} 500 -150 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 500 -180 0 0 {name=l49 lab=lob}
C {lab_pin.sym} 500 -120 0 0 {name=l50 lab=vss}
C {capa.sym} 580 -150 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 580 -180 0 0 {name=l51 lab=hib}
C {lab_pin.sym} 580 -120 0 0 {name=l52 lab=vss}
C {capa.sym} 660 -150 0 0 {name=C3 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 660 -180 0 0 {name=l53 lab=m}
C {lab_pin.sym} 660 -120 0 0 {name=l54 lab=vss}
C {capa.sym} 740 -150 0 0 {name=C4 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 740 -180 0 0 {name=l55 lab=vp}
C {lab_pin.sym} 740 -120 0 0 {name=l56 lab=vss}
