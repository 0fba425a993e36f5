v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp: clocked comparator for the trim read-out, vctrl (inp) against vmid (inn)} -560 -760 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=inn}
C {opin.sym} 900 -400 0 0 {name=p4 lab=out}
C {iopin.sym} 900 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} 900 -320 0 0 {name=p6 lab=vss}
T {ap/an precharge: 1 fin, 60 nm, weak (0.002 mV/mV of its vth)} -560 -240 0 0 0.2 0.2 {}
C {sym/plvt.sym} -500 -140 0 0 {name=N8 model=pmos_lvt nfin=1 l=60n}
C {lab_pin.sym} -480 -170 0 0 {name=l1 lab=ap}
C {lab_pin.sym} -520 -140 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -480 -110 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -480 -140 0 0 {name=l4 lab=vdd}
C {sym/plvt.sym} -400 -140 0 0 {name=N9 model=pmos_lvt nfin=1 l=60n}
C {lab_pin.sym} -380 -170 0 0 {name=l5 lab=an}
C {lab_pin.sym} -420 -140 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -380 -110 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -380 -140 0 0 {name=l8 lab=vdd}
T {xp/xn precharge: 1 fin, 100 nm (at 2 fins, 20 nm: 1.5 mV of sigma)} -260 -240 0 0 0.2 0.2 {}
C {sym/plvt.sym} -200 -140 0 0 {name=N10 model=pmos_lvt nfin=1 l=100n}
C {lab_pin.sym} -180 -170 0 0 {name=l9 lab=xp}
C {lab_pin.sym} -220 -140 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -180 -110 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -180 -140 0 0 {name=l12 lab=vdd}
C {sym/plvt.sym} -100 -140 0 0 {name=N11 model=pmos_lvt nfin=1 l=100n}
C {lab_pin.sym} -80 -170 0 0 {name=l13 lab=xn}
C {lab_pin.sym} -120 -140 0 0 {name=l14 lab=clk}
C {lab_pin.sym} -80 -110 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -80 -140 0 0 {name=l16 lab=vdd}
T {latch pmos: 4 fins, 150 nm, acts last (0.2 mV for the pair)} -560 0 0 0 0.2 0.2 {}
C {sym/plvt.sym} -500 80 0 0 {name=N6 model=pmos_lvt nfin=4 l=150n}
C {lab_pin.sym} -480 50 0 0 {name=l17 lab=ap}
C {lab_pin.sym} -520 80 0 0 {name=l18 lab=an}
C {lab_pin.sym} -480 110 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -480 80 0 0 {name=l20 lab=vdd}
C {sym/plvt.sym} -400 80 0 0 {name=N7 model=pmos_lvt nfin=4 l=150n}
C {lab_pin.sym} -380 50 0 0 {name=l21 lab=an}
C {lab_pin.sym} -420 80 0 0 {name=l22 lab=ap}
C {lab_pin.sym} -380 110 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -380 80 0 0 {name=l24 lab=vdd}
T {latch nmos: 6 fins, 150 nm (1.0 mV for the pair)} -260 0 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -200 80 0 0 {name=N4 model=nmos_lvt nfin=6 l=150n}
C {lab_pin.sym} -180 50 0 0 {name=l25 lab=ap}
C {lab_pin.sym} -220 80 0 0 {name=l26 lab=an}
C {lab_pin.sym} -180 110 0 0 {name=l27 lab=xp}
C {lab_pin.sym} -180 80 0 0 {name=l28 lab=vss}
C {sym/nlvt.sym} -100 80 0 0 {name=N5 model=nmos_lvt nfin=6 l=150n}
C {lab_pin.sym} -80 50 0 0 {name=l29 lab=an}
C {lab_pin.sym} -120 80 0 0 {name=l30 lab=ap}
C {lab_pin.sym} -80 110 0 0 {name=l31 lab=xn}
C {lab_pin.sym} -80 80 0 0 {name=l32 lab=vss}
T {input pair: 24 fins, 500 nm (1.8 mV for the pair)} -560 200 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -500 320 0 0 {name=N2 model=nmos_lvt nfin=24 l=500n}
C {lab_pin.sym} -480 290 0 0 {name=l33 lab=xp}
C {lab_pin.sym} -520 320 0 0 {name=l34 lab=inp}
C {lab_pin.sym} -480 350 0 0 {name=l35 lab=sc}
C {lab_pin.sym} -480 320 0 0 {name=l36 lab=vss}
C {sym/nlvt.sym} -400 320 0 0 {name=N3 model=nmos_lvt nfin=24 l=500n}
C {lab_pin.sym} -380 290 0 0 {name=l37 lab=xn}
C {lab_pin.sym} -420 320 0 0 {name=l38 lab=inn}
C {lab_pin.sym} -380 350 0 0 {name=l39 lab=sc}
C {lab_pin.sym} -380 320 0 0 {name=l40 lab=vss}
T {tail: 4 fins, off while clk is low} -260 200 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -200 320 0 0 {name=N1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -180 290 0 0 {name=l41 lab=sc}
C {lab_pin.sym} -220 320 0 0 {name=l42 lab=clk}
C {lab_pin.sym} -180 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -180 320 0 0 {name=l44 lab=vss}
T {set-reset latch, two nand2 of 1 fin; ap/an on the pmos and bottom nmos (state-independent gate charge)} 200 -240 0 0 0.2 0.2 {}
C {sym/plvt.sym} 300 -120 0 0 {name=N12 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 -150 0 0 {name=l45 lab=out}
C {lab_pin.sym} 280 -120 0 0 {name=l46 lab=ap}
C {lab_pin.sym} 320 -90 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 320 -120 0 0 {name=l48 lab=vdd}
C {sym/plvt.sym} 400 -120 0 0 {name=N13 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 -150 0 0 {name=l49 lab=out}
C {lab_pin.sym} 380 -120 0 0 {name=l50 lab=outb}
C {lab_pin.sym} 420 -90 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 -120 0 0 {name=l52 lab=vdd}
C {sym/nlvt.sym} 300 -20 0 0 {name=N14 model=nmos_lvt nfin=1 l=20n sj=0}
C {lab_pin.sym} 320 -50 0 0 {name=l53 lab=out}
C {lab_pin.sym} 280 -20 0 0 {name=l54 lab=outb}
C {lab_pin.sym} 320 10 0 0 {name=l55 lab=m1}
C {lab_pin.sym} 320 -20 0 0 {name=l56 lab=vss}
C {sym/nlvt.sym} 300 80 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 50 0 0 {name=l57 lab=m1}
C {lab_pin.sym} 280 80 0 0 {name=l58 lab=ap}
C {lab_pin.sym} 320 110 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 320 80 0 0 {name=l60 lab=vss}
C {sym/plvt.sym} 550 -120 0 0 {name=N16 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 570 -150 0 0 {name=l61 lab=outb}
C {lab_pin.sym} 530 -120 0 0 {name=l62 lab=an}
C {lab_pin.sym} 570 -90 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 570 -120 0 0 {name=l64 lab=vdd}
C {sym/plvt.sym} 650 -120 0 0 {name=N17 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 670 -150 0 0 {name=l65 lab=outb}
C {lab_pin.sym} 630 -120 0 0 {name=l66 lab=out}
C {lab_pin.sym} 670 -90 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 670 -120 0 0 {name=l68 lab=vdd}
C {sym/nlvt.sym} 550 -20 0 0 {name=N18 model=nmos_lvt nfin=1 l=20n sj=0}
C {lab_pin.sym} 570 -50 0 0 {name=l69 lab=outb}
C {lab_pin.sym} 530 -20 0 0 {name=l70 lab=out}
C {lab_pin.sym} 570 10 0 0 {name=l71 lab=m2}
C {lab_pin.sym} 570 -20 0 0 {name=l72 lab=vss}
C {sym/nlvt.sym} 550 80 0 0 {name=N19 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 570 50 0 0 {name=l73 lab=m2}
C {lab_pin.sym} 530 80 0 0 {name=l74 lab=an}
C {lab_pin.sym} 570 110 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 570 80 0 0 {name=l76 lab=vss}
T {wire loads; c10: inn's hold cap, equal to vctrl's, so the strobe kick is common mode} 200 200 0 0 0.2 0.2 {}
C {capa.sym} 200 340 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 200 310 0 0 {name=l77 lab=sc}
C {lab_pin.sym} 200 370 0 0 {name=l78 lab=vss}
C {capa.sym} 260 340 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 260 310 0 0 {name=l79 lab=xp}
C {lab_pin.sym} 260 370 0 0 {name=l80 lab=vss}
C {capa.sym} 320 340 0 0 {name=C3 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 320 310 0 0 {name=l81 lab=xn}
C {lab_pin.sym} 320 370 0 0 {name=l82 lab=vss}
C {capa.sym} 380 340 0 0 {name=C4 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 380 310 0 0 {name=l83 lab=ap}
C {lab_pin.sym} 380 370 0 0 {name=l84 lab=vss}
C {capa.sym} 440 340 0 0 {name=C5 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 440 310 0 0 {name=l85 lab=an}
C {lab_pin.sym} 440 370 0 0 {name=l86 lab=vss}
C {capa.sym} 500 340 0 0 {name=C6 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 500 310 0 0 {name=l87 lab=out}
C {lab_pin.sym} 500 370 0 0 {name=l88 lab=vss}
C {capa.sym} 560 340 0 0 {name=C7 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 560 310 0 0 {name=l89 lab=outb}
C {lab_pin.sym} 560 370 0 0 {name=l90 lab=vss}
C {capa.sym} 620 340 0 0 {name=C8 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 620 310 0 0 {name=l91 lab=m1}
C {lab_pin.sym} 620 370 0 0 {name=l92 lab=vss}
C {capa.sym} 680 340 0 0 {name=C9 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 680 310 0 0 {name=l93 lab=m2}
C {lab_pin.sym} 680 370 0 0 {name=l94 lab=vss}
C {capa.sym} 200 480 0 0 {name=C10 m=1 value="\{450f*kc\}"}
C {lab_pin.sym} 200 450 0 0 {name=l95 lab=inn}
C {lab_pin.sym} 200 510 0 0 {name=l96 lab=vss}
