v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocomb: output combiner of the two halves.
ckout = NAND(a_u, a_l): both halves hold a = 1 while stopped, so the running half's a appears
inverted at ckout. Chain: NAND on vreg (N1-N6) -> nd -> level-up on vdd (N7-N10, the lvlup
circuit and sizes) -> ny -> two-inverter buffer (N11-N14) -> ckout -> BUFx12f_ASAP7_75t_L input.
Ports: a_u a_l ckout vreg vdd vss, as planned. 14 devices.
Matching: each series nmos of the NAND is split into two stacks in opposite order (a_u over a_l,
a_l over a_u), so the cell is symmetric under the swap of a_u and a_l: the a_u -> ckout and
a_l -> ckout delays are equal by construction (only mismatch separates them).
Duty: sizes set so the ckout rise (a falling) and fall (a rising) delays agree at tt.
Input load on each a: 9 fins (one pmos of 3, two nmos of 3).
Wire load: one unit on each internal net and on ckout.} -560 -620 0 0 0.25 0.25 {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=a_u}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=a_l}
C {opin.sym} 900 -200 0 0 {name=p3 lab=ckout}
C {iopin.sym} 900 -160 0 0 {name=p4 lab=vreg}
C {iopin.sym} 900 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} 900 -80 0 0 {name=p6 lab=vss}
T {NAND on vreg. pmos N1, N2: 3 fins each, one per input (the toggling input's} -560 -40 0 0 0.2 0.2 {}
T {pmos alone lifts nd; 3 fins make nd rise as fast as the two stacks pull it down).} -560 -20 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 60 0 0 {name=N1 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -380 30 0 0 {name=l1 lab=vreg}
C {lab_pin.sym} -420 60 0 0 {name=l2 lab=a_u}
C {lab_pin.sym} -380 90 0 0 {name=l3 lab=nd}
C {lab_pin.sym} -380 60 0 0 {name=l4 lab=vreg}
C {sym/plvt.sym} -300 60 0 0 {name=N2 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -280 30 0 0 {name=l5 lab=vreg}
C {lab_pin.sym} -320 60 0 0 {name=l6 lab=a_l}
C {lab_pin.sym} -280 90 0 0 {name=l7 lab=nd}
C {lab_pin.sym} -280 60 0 0 {name=l8 lab=vreg}
T {nmos stacks: 3 fins each; N3/N4 = a_u over a_l, N5/N6 = a_l over a_u:} -560 140 0 0 0.2 0.2 {}
T {each input sits once on top and once at the bottom (matched inputs).} -560 160 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -400 240 0 0 {name=N3 model=nmos_lvt nfin=3 l=20n sj=0}
C {lab_pin.sym} -380 210 0 0 {name=l9 lab=nd}
C {lab_pin.sym} -420 240 0 0 {name=l10 lab=a_u}
C {lab_pin.sym} -380 270 0 0 {name=l11 lab=m1}
C {lab_pin.sym} -380 240 0 0 {name=l12 lab=vss}
C {sym/nlvt.sym} -400 340 0 0 {name=N4 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -380 310 0 0 {name=l13 lab=m1}
C {lab_pin.sym} -420 340 0 0 {name=l14 lab=a_l}
C {lab_pin.sym} -380 370 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -380 340 0 0 {name=l16 lab=vss}
C {sym/nlvt.sym} -250 240 0 0 {name=N5 model=nmos_lvt nfin=3 l=20n sj=0}
C {lab_pin.sym} -230 210 0 0 {name=l17 lab=nd}
C {lab_pin.sym} -270 240 0 0 {name=l18 lab=a_l}
C {lab_pin.sym} -230 270 0 0 {name=l19 lab=m2}
C {lab_pin.sym} -230 240 0 0 {name=l20 lab=vss}
C {sym/nlvt.sym} -250 340 0 0 {name=N6 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -230 310 0 0 {name=l21 lab=m2}
C {lab_pin.sym} -270 340 0 0 {name=l22 lab=a_u}
C {lab_pin.sym} -230 370 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -230 340 0 0 {name=l24 lab=vss}
T {Level-up, the lvlup circuit: N7 n 4 fins (0.55 V gate drive), N8 p 2 fins} -100 -40 0 0 0.2 0.2 {}
T {(leaks about 0.1 uA while nd is high), N9 p 5 / N10 n 5 on vdd.} -100 -20 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -50 240 0 0 {name=N7 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -30 210 0 0 {name=l25 lab=nh}
C {lab_pin.sym} -70 240 0 0 {name=l26 lab=nd}
C {lab_pin.sym} -30 270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -30 240 0 0 {name=l28 lab=vss}
C {sym/plvt.sym} -50 60 0 0 {name=N8 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -30 30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -70 60 0 0 {name=l30 lab=nd}
C {lab_pin.sym} -30 90 0 0 {name=l31 lab=nh}
C {lab_pin.sym} -30 60 0 0 {name=l32 lab=vdd}
C {sym/plvt.sym} 100 60 0 0 {name=N9 model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 120 30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 80 60 0 0 {name=l34 lab=nh}
C {lab_pin.sym} 120 90 0 0 {name=l35 lab=ny}
C {lab_pin.sym} 120 60 0 0 {name=l36 lab=vdd}
C {sym/nlvt.sym} 100 240 0 0 {name=N10 model=nmos_lvt nfin=5 l=20n}
C {lab_pin.sym} 120 210 0 0 {name=l37 lab=ny}
C {lab_pin.sym} 80 240 0 0 {name=l38 lab=nh}
C {lab_pin.sym} 120 270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 120 240 0 0 {name=l40 lab=vss}
T {Buffer: N11 p 3 / N12 n 3, then N13 p 8 / N14 n 6 (6, not 7: sets the duty at tt)} 250 -40 0 0 0.2 0.2 {}
T {into the BUFx12f input (12+12 fins, about 2.5 fF): edge near 5 ps, well inside 25 ps.} 250 -20 0 0 0.2 0.2 {}
C {sym/plvt.sym} 300 60 0 0 {name=N11 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 320 30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 280 60 0 0 {name=l42 lab=ny}
C {lab_pin.sym} 320 90 0 0 {name=l43 lab=nz}
C {lab_pin.sym} 320 60 0 0 {name=l44 lab=vdd}
C {sym/nlvt.sym} 300 240 0 0 {name=N12 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 320 210 0 0 {name=l45 lab=nz}
C {lab_pin.sym} 280 240 0 0 {name=l46 lab=ny}
C {lab_pin.sym} 320 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 240 0 0 {name=l48 lab=vss}
C {sym/plvt.sym} 450 60 0 0 {name=N13 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 470 30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 430 60 0 0 {name=l50 lab=nz}
C {lab_pin.sym} 470 90 0 0 {name=l51 lab=ckout}
C {lab_pin.sym} 470 60 0 0 {name=l52 lab=vdd}
C {sym/nlvt.sym} 450 240 0 0 {name=N14 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} 470 210 0 0 {name=l53 lab=ckout}
C {lab_pin.sym} 430 240 0 0 {name=l54 lab=nz}
C {lab_pin.sym} 470 270 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 470 240 0 0 {name=l56 lab=vss}
T {Wire loads, one unit on each net of the cell.} 250 420 0 0 0.2 0.2 {}
C {capa.sym} 250 520 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 250 490 0 0 {name=l57 lab=nd}
C {lab_pin.sym} 250 550 0 0 {name=l58 lab=vss}
C {capa.sym} 320 520 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 320 490 0 0 {name=l59 lab=m1}
C {lab_pin.sym} 320 550 0 0 {name=l60 lab=vss}
C {capa.sym} 390 520 0 0 {name=C3 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 390 490 0 0 {name=l61 lab=m2}
C {lab_pin.sym} 390 550 0 0 {name=l62 lab=vss}
C {capa.sym} 460 520 0 0 {name=C4 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 460 490 0 0 {name=l63 lab=nh}
C {lab_pin.sym} 460 550 0 0 {name=l64 lab=vss}
C {capa.sym} 530 520 0 0 {name=C5 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 530 490 0 0 {name=l65 lab=ny}
C {lab_pin.sym} 530 550 0 0 {name=l66 lab=vss}
C {capa.sym} 600 520 0 0 {name=C6 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 600 490 0 0 {name=l67 lab=nz}
C {lab_pin.sym} 600 550 0 0 {name=l68 lab=vss}
C {capa.sym} 670 520 0 0 {name=C7 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 670 490 0 0 {name=l69 lab=ckout}
C {lab_pin.sym} 670 550 0 0 {name=l70 lab=vss}
