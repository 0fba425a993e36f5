v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc: true-single-phase-clock D flip-flop, rising edge, asynchronous active-high reset.
Ports: ck rst d q qb vdd vss, as planned. rst = 1 forces q = 0, qb = 1.
Three dynamic stages (Yuan-Svensson): a = !d while ck = 0; b precharged while ck = 0 and = d after ck rises; qb = !d after ck rises.
As a divide-by-2 the cell toggles with d = qb. 13 devices. Every net inside the cell carries one wire load.} -560 -620 0 0 0.25 0.25 {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=ck}
C {ipin.sym} -700 -260 0 0 {name=p2 lab=rst}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=d}
C {opin.sym} 900 -180 0 0 {name=p4 lab=q}
C {opin.sym} 900 -140 0 0 {name=p5 lab=qb}
C {iopin.sym} 900 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} 900 -60 0 0 {name=p7 lab=vss}
T {Stage 1 (transparent while ck = 0): a = !d. Minimum fins: a has the whole low half-cycle to settle.} -200 -120 0 0 0.2 0.2 {}
C {sym/plvt.sym} -300 -100 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -280 -130 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -320 -100 0 0 {name=l2 lab=d}
C {lab_pin.sym} -280 -70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -280 -100 0 0 {name=l4 lab=vdd}
C {sym/plvt.sym} -300 60 0 0 {name=N2 model=pmos_lvt nfin=1 l=20n sj=0}
C {lab_pin.sym} -280 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} -320 60 0 0 {name=l6 lab=ck}
C {lab_pin.sym} -280 90 0 0 {name=l7 lab=x1}
C {lab_pin.sym} -280 60 0 0 {name=l8 lab=vdd}
C {sym/nlvt.sym} -300 220 0 0 {name=N3 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -280 190 0 0 {name=l9 lab=a}
C {lab_pin.sym} -320 220 0 0 {name=l10 lab=d}
C {lab_pin.sym} -280 250 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -280 220 0 0 {name=l12 lab=vss}
T {Stage 2: b precharged while ck = 0, discharged on ck rise when a = 1. N4 (rst) cuts the precharge during reset.} -200 360 0 0 0.2 0.2 {}
C {sym/plvt.sym} -300 380 0 0 {name=N4 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -280 350 0 0 {name=l13 lab=pr}
C {lab_pin.sym} -320 380 0 0 {name=l14 lab=rst}
C {lab_pin.sym} -280 410 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -280 380 0 0 {name=l16 lab=vdd}
C {sym/plvt.sym} -300 540 0 0 {name=N5 model=pmos_lvt nfin=1 l=20n sj=0}
C {lab_pin.sym} -280 510 0 0 {name=l17 lab=b}
C {lab_pin.sym} -320 540 0 0 {name=l18 lab=ck}
C {lab_pin.sym} -280 570 0 0 {name=l19 lab=pr}
C {lab_pin.sym} -280 540 0 0 {name=l20 lab=vdd}
T {N6/N7 2 fins: b falls first on ck rise; sets the ck-to-qb rise (arming latency) and keeps qb's droop small.} -200 680 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -300 700 0 0 {name=N6 model=nmos_lvt nfin=2 l=20n sj=0}
C {lab_pin.sym} -280 670 0 0 {name=l21 lab=b}
C {lab_pin.sym} -320 700 0 0 {name=l22 lab=a}
C {lab_pin.sym} -280 730 0 0 {name=l23 lab=y2}
C {lab_pin.sym} -280 700 0 0 {name=l24 lab=vss}
C {sym/nlvt.sym} -300 860 0 0 {name=N7 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -280 830 0 0 {name=l25 lab=y2}
C {lab_pin.sym} -320 860 0 0 {name=l26 lab=ck}
C {lab_pin.sym} -280 890 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -280 860 0 0 {name=l28 lab=vss}
T {N8: rst = 1 pulls b low, so qb = 1 and q = 0 whatever ck does (asynchronous reset).} -200 1000 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -300 1020 0 0 {name=N8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -280 990 0 0 {name=l29 lab=b}
C {lab_pin.sym} -320 1020 0 0 {name=l30 lab=rst}
C {lab_pin.sym} -280 1050 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -280 1020 0 0 {name=l32 lab=vss}
T {Stage 3: qb = !b while ck = 1. N9 2 fins: qb rise is the arming path; N10/N11 1 fin: weaker than stage 2, small droop.} -200 1160 0 0 0.2 0.2 {}
C {sym/plvt.sym} -300 1180 0 0 {name=N9 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -280 1150 0 0 {name=l33 lab=qb}
C {lab_pin.sym} -320 1180 0 0 {name=l34 lab=b}
C {lab_pin.sym} -280 1210 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -280 1180 0 0 {name=l36 lab=vdd}
C {sym/nlvt.sym} -300 1340 0 0 {name=N10 model=nmos_lvt nfin=1 l=20n sj=0}
C {lab_pin.sym} -280 1310 0 0 {name=l37 lab=qb}
C {lab_pin.sym} -320 1340 0 0 {name=l38 lab=ck}
C {lab_pin.sym} -280 1370 0 0 {name=l39 lab=y3}
C {lab_pin.sym} -280 1340 0 0 {name=l40 lab=vss}
C {sym/nlvt.sym} -300 1500 0 0 {name=N11 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -280 1470 0 0 {name=l41 lab=y3}
C {lab_pin.sym} -320 1500 0 0 {name=l42 lab=b}
C {lab_pin.sym} -280 1530 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -280 1500 0 0 {name=l44 lab=vss}
T {Output inverter q = !qb: drives the next flop's d or clock (about 5 fins of gate).} -200 1640 0 0 0.2 0.2 {}
C {sym/plvt.sym} -300 1660 0 0 {name=N12 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -280 1630 0 0 {name=l45 lab=q}
C {lab_pin.sym} -320 1660 0 0 {name=l46 lab=qb}
C {lab_pin.sym} -280 1690 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -280 1660 0 0 {name=l48 lab=vdd}
C {sym/nlvt.sym} -300 1820 0 0 {name=N13 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -280 1790 0 0 {name=l49 lab=q}
C {lab_pin.sym} -320 1820 0 0 {name=l50 lab=qb}
C {lab_pin.sym} -280 1850 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -280 1820 0 0 {name=l52 lab=vss}
T {Wire loads: one unit on each net inside the cell (outputs and internal nodes).} -560 2000 0 0 0.2 0.2 {}
C {capa.sym} -450 2100 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -450 2070 0 0 {name=l53 lab=x1}
C {lab_pin.sym} -450 2130 0 0 {name=l54 lab=vss}
C {capa.sym} -370 2100 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -370 2070 0 0 {name=l55 lab=a}
C {lab_pin.sym} -370 2130 0 0 {name=l56 lab=vss}
C {capa.sym} -290 2100 0 0 {name=C3 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -290 2070 0 0 {name=l57 lab=pr}
C {lab_pin.sym} -290 2130 0 0 {name=l58 lab=vss}
C {capa.sym} -210 2100 0 0 {name=C4 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -210 2070 0 0 {name=l59 lab=b}
C {lab_pin.sym} -210 2130 0 0 {name=l60 lab=vss}
C {capa.sym} -130 2100 0 0 {name=C5 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -130 2070 0 0 {name=l61 lab=y2}
C {lab_pin.sym} -130 2130 0 0 {name=l62 lab=vss}
C {capa.sym} -50 2100 0 0 {name=C6 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -50 2070 0 0 {name=l63 lab=qb}
C {lab_pin.sym} -50 2130 0 0 {name=l64 lab=vss}
C {capa.sym} 30 2100 0 0 {name=C7 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 30 2070 0 0 {name=l65 lab=y3}
C {lab_pin.sym} 30 2130 0 0 {name=l66 lab=vss}
C {capa.sym} 110 2100 0 0 {name=C8 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 110 2070 0 0 {name=l67 lab=q}
C {lab_pin.sym} 110 2130 0 0 {name=l68 lab=vss}
