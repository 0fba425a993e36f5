v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: armed tri-state phase detector of one half's loop (vdd domain, 0.7 V).
Ports: ref fb arm rst cal trim4 trim3 trim2 trim1 trim0 up dn upb dnb late early vdd vss, as planned.
Two matched TSPC flops with a sticky set (D = arm | cal | Q): the ref flop's D gate is a dummy tied on,
the fb flop samples arm on fb rise, so only the armed edge sets dn, and once set dn holds to the reset.
up = ref flop (ref first: raise vctrl), dn = fb flop; upb, dnb one inverter later, for the pump switches.
Reset: up & dn -> NAND -> NAND(.,!rst) -> clears both (Y low, QB high): t_rst = 20-30 ps, no dead zone.
rst = 1 clears both and holds them clear (preset, free run, the arming block's clear).
cal = 1: the fb flop's clock is taken from ref and its D forced high. The cal mux sits inside this cell,
after the level-ups (the plan puts it ahead of them): each side has the same pair of transmission gates,
the ref side's a dummy that always passes ref, so both clock nodes see one on-gate and one off-gate.
trim[4:0]: offset binary, code 16 = zero; binary caps switched onto the ref side's clock node against a
fixed code-16 replica on the fb side's. Higher code = ref side later.
late / early: pulse latches, transparent while the later-edge output (dn / up) is high, sampling the
other output delayed by W + t_rst (about 38 ps); rst clears both; they hold from the comparison to the
next: late = fb after ref by more than W, early = fb before ref by more than W, W about 10 ps by design
(bench pfd at tt: late sets between +15 and +20 ps, early between -3 and -10 ps).
Every net inside the cell carries one wire load (0.15f*wire_k*kc). 94 transistors.
Simulation: run decks holding this cell with .option abstol=1e-10; at the default 1 pA Newton took
20-40 iterations a step on this cell even when nothing moved, and runs stalled.} -800 -1000 0 0 0.25 0.25 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=fb}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=arm}
C {ipin.sym} -900 -280 0 0 {name=p4 lab=rst}
C {ipin.sym} -900 -240 0 0 {name=p5 lab=cal}
C {ipin.sym} -900 -200 0 0 {name=p6 lab=trim4}
C {ipin.sym} -900 -160 0 0 {name=p7 lab=trim3}
C {ipin.sym} -900 -120 0 0 {name=p8 lab=trim2}
C {ipin.sym} -900 -80 0 0 {name=p9 lab=trim1}
C {ipin.sym} -900 -40 0 0 {name=p10 lab=trim0}
C {opin.sym} 2600 0 0 0 {name=p11 lab=up}
C {opin.sym} 2600 40 0 0 {name=p12 lab=dn}
C {opin.sym} 2600 80 0 0 {name=p13 lab=upb}
C {opin.sym} 2600 120 0 0 {name=p14 lab=dnb}
C {opin.sym} 2600 160 0 0 {name=p15 lab=late}
C {opin.sym} 2600 200 0 0 {name=p16 lab=early}
C {iopin.sym} 2600 240 0 0 {name=p17 lab=vdd}
C {iopin.sym} 2600 280 0 0 {name=p18 lab=vss}
T {cal inverter: 1 fin, drives four static TG gates.} -700 -370 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 -300 0 0 {name=N1 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 -330 0 0 {name=l1 lab=calb}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=cal}
C {lab_pin.sym} -580 -270 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -580 -300 0 0 {name=l4 lab=vdd}
C {sym/nlvt.sym} -440 -300 0 0 {name=N2 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -420 -330 0 0 {name=l5 lab=calb}
C {lab_pin.sym} -460 -300 0 0 {name=l6 lab=cal}
C {lab_pin.sym} -420 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -420 -300 0 0 {name=l8 lab=vss}
T {Clock muxes: transmission gates of 2 fins, the same on both sides. fb side: fb when cal = 0, ref when cal = 1. ref side (dummy): one gate tied on passing ref, one tied off facing fb, so each clock node sees an on-gate and an off-gate.} -700 -50 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 20 0 0 {name=N3 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -580 -10 0 0 {name=l9 lab=ckf}
C {lab_pin.sym} -620 20 0 0 {name=l10 lab=calb}
C {lab_pin.sym} -580 50 0 0 {name=l11 lab=fb}
C {lab_pin.sym} -580 20 0 0 {name=l12 lab=vss}
C {sym/plvt.sym} -440 20 0 0 {name=N4 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -420 -10 0 0 {name=l13 lab=ckf}
C {lab_pin.sym} -460 20 0 0 {name=l14 lab=cal}
C {lab_pin.sym} -420 50 0 0 {name=l15 lab=fb}
C {lab_pin.sym} -420 20 0 0 {name=l16 lab=vdd}
C {sym/nlvt.sym} -280 20 0 0 {name=N5 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -260 -10 0 0 {name=l17 lab=ckf}
C {lab_pin.sym} -300 20 0 0 {name=l18 lab=cal}
C {lab_pin.sym} -260 50 0 0 {name=l19 lab=ref}
C {lab_pin.sym} -260 20 0 0 {name=l20 lab=vss}
C {sym/plvt.sym} -120 20 0 0 {name=N6 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -100 -10 0 0 {name=l21 lab=ckf}
C {lab_pin.sym} -140 20 0 0 {name=l22 lab=calb}
C {lab_pin.sym} -100 50 0 0 {name=l23 lab=ref}
C {lab_pin.sym} -100 20 0 0 {name=l24 lab=vdd}
C {sym/nlvt.sym} 40 20 0 0 {name=N7 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 60 -10 0 0 {name=l25 lab=ckr}
C {lab_pin.sym} 20 20 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 60 50 0 0 {name=l27 lab=ref}
C {lab_pin.sym} 60 20 0 0 {name=l28 lab=vss}
C {sym/plvt.sym} 200 20 0 0 {name=N8 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 220 -10 0 0 {name=l29 lab=ckr}
C {lab_pin.sym} 180 20 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 220 50 0 0 {name=l31 lab=ref}
C {lab_pin.sym} 220 20 0 0 {name=l32 lab=vdd}
C {sym/nlvt.sym} 360 20 0 0 {name=N9 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 -10 0 0 {name=l33 lab=ckr}
C {lab_pin.sym} 340 20 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 380 50 0 0 {name=l35 lab=fb}
C {lab_pin.sym} 380 20 0 0 {name=l36 lab=vss}
C {sym/plvt.sym} 520 20 0 0 {name=N10 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 -10 0 0 {name=l37 lab=ckr}
C {lab_pin.sym} 500 20 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 540 50 0 0 {name=l39 lab=fb}
C {lab_pin.sym} 540 20 0 0 {name=l40 lab=vdd}
T {Stage 1, D latch open while the clock is low: x = NOR(arm, cal, Q). pmos stack 2 fins (x recharges within a 125 ps low phase), nmos 1 fin. Q in D makes the set sticky: a later unarmed edge cannot clear dn. ref side: the dummy arm gate tied on (arm -> vdd, cal -> vss).} -700 270 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 340 0 0 {name=N11 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -580 310 0 0 {name=l41 lab=sa_f}
C {lab_pin.sym} -620 340 0 0 {name=l42 lab=arm}
C {lab_pin.sym} -580 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -580 340 0 0 {name=l44 lab=vdd}
C {sym/plvt.sym} -440 340 0 0 {name=N12 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -420 310 0 0 {name=l45 lab=sb_f}
C {lab_pin.sym} -460 340 0 0 {name=l46 lab=cal}
C {lab_pin.sym} -420 370 0 0 {name=l47 lab=sa_f}
C {lab_pin.sym} -420 340 0 0 {name=l48 lab=vdd}
C {sym/plvt.sym} -280 340 0 0 {name=N13 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -260 310 0 0 {name=l49 lab=sc_f}
C {lab_pin.sym} -300 340 0 0 {name=l50 lab=dn}
C {lab_pin.sym} -260 370 0 0 {name=l51 lab=sb_f}
C {lab_pin.sym} -260 340 0 0 {name=l52 lab=vdd}
C {sym/plvt.sym} -120 340 0 0 {name=N14 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -100 310 0 0 {name=l53 lab=x_f}
C {lab_pin.sym} -140 340 0 0 {name=l54 lab=ckf}
C {lab_pin.sym} -100 370 0 0 {name=l55 lab=sc_f}
C {lab_pin.sym} -100 340 0 0 {name=l56 lab=vdd}
C {sym/nlvt.sym} 40 340 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 60 310 0 0 {name=l57 lab=x_f}
C {lab_pin.sym} 20 340 0 0 {name=l58 lab=arm}
C {lab_pin.sym} 60 370 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 60 340 0 0 {name=l60 lab=vss}
C {sym/nlvt.sym} 200 340 0 0 {name=N16 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 220 310 0 0 {name=l61 lab=x_f}
C {lab_pin.sym} 180 340 0 0 {name=l62 lab=cal}
C {lab_pin.sym} 220 370 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 220 340 0 0 {name=l64 lab=vss}
C {sym/nlvt.sym} 360 340 0 0 {name=N17 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 310 0 0 {name=l65 lab=x_f}
C {lab_pin.sym} 340 340 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 380 370 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 380 340 0 0 {name=l68 lab=vss}
C {sym/plvt.sym} 520 340 0 0 {name=N18 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 310 0 0 {name=l69 lab=sa_r}
C {lab_pin.sym} 500 340 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 540 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 540 340 0 0 {name=l72 lab=vdd}
C {sym/plvt.sym} 680 340 0 0 {name=N19 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 700 310 0 0 {name=l73 lab=sb_r}
C {lab_pin.sym} 660 340 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 700 370 0 0 {name=l75 lab=sa_r}
C {lab_pin.sym} 700 340 0 0 {name=l76 lab=vdd}
C {sym/plvt.sym} 840 340 0 0 {name=N20 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 310 0 0 {name=l77 lab=sc_r}
C {lab_pin.sym} 820 340 0 0 {name=l78 lab=up}
C {lab_pin.sym} 860 370 0 0 {name=l79 lab=sb_r}
C {lab_pin.sym} 860 340 0 0 {name=l80 lab=vdd}
C {sym/plvt.sym} 1000 340 0 0 {name=N21 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1020 310 0 0 {name=l81 lab=x_r}
C {lab_pin.sym} 980 340 0 0 {name=l82 lab=ckr}
C {lab_pin.sym} 1020 370 0 0 {name=l83 lab=sc_r}
C {lab_pin.sym} 1020 340 0 0 {name=l84 lab=vdd}
C {sym/nlvt.sym} 1160 340 0 0 {name=N22 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 310 0 0 {name=l85 lab=x_r}
C {lab_pin.sym} 1140 340 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1180 370 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1180 340 0 0 {name=l88 lab=vss}
C {sym/nlvt.sym} -600 470 0 0 {name=N23 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 440 0 0 {name=l89 lab=x_r}
C {lab_pin.sym} -620 470 0 0 {name=l90 lab=vss}
C {lab_pin.sym} -580 500 0 0 {name=l91 lab=vss}
C {lab_pin.sym} -580 470 0 0 {name=l92 lab=vss}
C {sym/nlvt.sym} -440 470 0 0 {name=N24 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -420 440 0 0 {name=l93 lab=x_r}
C {lab_pin.sym} -460 470 0 0 {name=l94 lab=up}
C {lab_pin.sym} -420 500 0 0 {name=l95 lab=vss}
C {lab_pin.sym} -420 470 0 0 {name=l96 lab=vss}
T {Stage 2, precharged y: precharge 2 fins through the reset pmos; evaluate 3 fins (x on top, clock below) so that an unarmed edge pulls y down before stage 3 can glitch; reset nmos 2 fins sets t_rst.} -700 590 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 660 0 0 {name=N25 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -580 630 0 0 {name=l97 lab=py_f}
C {lab_pin.sym} -620 660 0 0 {name=l98 lab=rsti}
C {lab_pin.sym} -580 690 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} -580 660 0 0 {name=l100 lab=vdd}
C {sym/plvt.sym} -440 660 0 0 {name=N26 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -420 630 0 0 {name=l101 lab=y_f}
C {lab_pin.sym} -460 660 0 0 {name=l102 lab=ckf}
C {lab_pin.sym} -420 690 0 0 {name=l103 lab=py_f}
C {lab_pin.sym} -420 660 0 0 {name=l104 lab=vdd}
C {sym/nlvt.sym} -280 660 0 0 {name=N27 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -260 630 0 0 {name=l105 lab=y_f}
C {lab_pin.sym} -300 660 0 0 {name=l106 lab=x_f}
C {lab_pin.sym} -260 690 0 0 {name=l107 lab=ny_f}
C {lab_pin.sym} -260 660 0 0 {name=l108 lab=vss}
C {sym/nlvt.sym} -120 660 0 0 {name=N28 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -100 630 0 0 {name=l109 lab=ny_f}
C {lab_pin.sym} -140 660 0 0 {name=l110 lab=ckf}
C {lab_pin.sym} -100 690 0 0 {name=l111 lab=vss}
C {lab_pin.sym} -100 660 0 0 {name=l112 lab=vss}
C {sym/nlvt.sym} 40 660 0 0 {name=N29 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 60 630 0 0 {name=l113 lab=y_f}
C {lab_pin.sym} 20 660 0 0 {name=l114 lab=rsti}
C {lab_pin.sym} 60 690 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 60 660 0 0 {name=l116 lab=vss}
C {sym/plvt.sym} 200 660 0 0 {name=N30 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 220 630 0 0 {name=l117 lab=py_r}
C {lab_pin.sym} 180 660 0 0 {name=l118 lab=rsti}
C {lab_pin.sym} 220 690 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 220 660 0 0 {name=l120 lab=vdd}
C {sym/plvt.sym} 360 660 0 0 {name=N31 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 630 0 0 {name=l121 lab=y_r}
C {lab_pin.sym} 340 660 0 0 {name=l122 lab=ckr}
C {lab_pin.sym} 380 690 0 0 {name=l123 lab=py_r}
C {lab_pin.sym} 380 660 0 0 {name=l124 lab=vdd}
C {sym/nlvt.sym} 520 660 0 0 {name=N32 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 540 630 0 0 {name=l125 lab=y_r}
C {lab_pin.sym} 500 660 0 0 {name=l126 lab=x_r}
C {lab_pin.sym} 540 690 0 0 {name=l127 lab=ny_r}
C {lab_pin.sym} 540 660 0 0 {name=l128 lab=vss}
C {sym/nlvt.sym} 680 660 0 0 {name=N33 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 700 630 0 0 {name=l129 lab=ny_r}
C {lab_pin.sym} 660 660 0 0 {name=l130 lab=ckr}
C {lab_pin.sym} 700 690 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 700 660 0 0 {name=l132 lab=vss}
C {sym/nlvt.sym} 840 660 0 0 {name=N34 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 630 0 0 {name=l133 lab=y_r}
C {lab_pin.sym} 820 660 0 0 {name=l134 lab=rsti}
C {lab_pin.sym} 860 690 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 860 660 0 0 {name=l136 lab=vss}
T {Stage 3: qb falls on the clock edge when y is high (set); pmos 3 fins pulls qb up when y falls (reset). nmos 3 fins, y on top and the clock below: with the clock high the middle node is tied to vss, never a floating follower of a slow clock (that stalled the time step).} -700 910 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 980 0 0 {name=N35 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -580 950 0 0 {name=l137 lab=qb_f}
C {lab_pin.sym} -620 980 0 0 {name=l138 lab=y_f}
C {lab_pin.sym} -580 1010 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} -580 980 0 0 {name=l140 lab=vdd}
C {sym/nlvt.sym} -440 980 0 0 {name=N36 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -420 950 0 0 {name=l141 lab=qb_f}
C {lab_pin.sym} -460 980 0 0 {name=l142 lab=y_f}
C {lab_pin.sym} -420 1010 0 0 {name=l143 lab=nq_f}
C {lab_pin.sym} -420 980 0 0 {name=l144 lab=vss}
C {sym/nlvt.sym} -280 980 0 0 {name=N37 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -260 950 0 0 {name=l145 lab=nq_f}
C {lab_pin.sym} -300 980 0 0 {name=l146 lab=ckf}
C {lab_pin.sym} -260 1010 0 0 {name=l147 lab=vss}
C {lab_pin.sym} -260 980 0 0 {name=l148 lab=vss}
C {sym/plvt.sym} -120 980 0 0 {name=N38 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -100 950 0 0 {name=l149 lab=qb_r}
C {lab_pin.sym} -140 980 0 0 {name=l150 lab=y_r}
C {lab_pin.sym} -100 1010 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} -100 980 0 0 {name=l152 lab=vdd}
C {sym/nlvt.sym} 40 980 0 0 {name=N39 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 60 950 0 0 {name=l153 lab=qb_r}
C {lab_pin.sym} 20 980 0 0 {name=l154 lab=y_r}
C {lab_pin.sym} 60 1010 0 0 {name=l155 lab=nq_r}
C {lab_pin.sym} 60 980 0 0 {name=l156 lab=vss}
C {sym/nlvt.sym} 200 980 0 0 {name=N40 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 220 950 0 0 {name=l157 lab=nq_r}
C {lab_pin.sym} 180 980 0 0 {name=l158 lab=ckr}
C {lab_pin.sym} 220 1010 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 220 980 0 0 {name=l160 lab=vss}
T {Outputs: up/dn inverters 3 fins (pump switch 1 fF, the reset NAND, the flag cells); upb/dnb 2 fins (pump switch 1 fF, a TG gate).} -700 1230 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 1300 0 0 {name=N41 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -580 1270 0 0 {name=l161 lab=dn}
C {lab_pin.sym} -620 1300 0 0 {name=l162 lab=qb_f}
C {lab_pin.sym} -580 1330 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} -580 1300 0 0 {name=l164 lab=vdd}
C {sym/nlvt.sym} -440 1300 0 0 {name=N42 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -420 1270 0 0 {name=l165 lab=dn}
C {lab_pin.sym} -460 1300 0 0 {name=l166 lab=qb_f}
C {lab_pin.sym} -420 1330 0 0 {name=l167 lab=vss}
C {lab_pin.sym} -420 1300 0 0 {name=l168 lab=vss}
C {sym/plvt.sym} -280 1300 0 0 {name=N43 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -260 1270 0 0 {name=l169 lab=dnb}
C {lab_pin.sym} -300 1300 0 0 {name=l170 lab=dn}
C {lab_pin.sym} -260 1330 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} -260 1300 0 0 {name=l172 lab=vdd}
C {sym/nlvt.sym} -120 1300 0 0 {name=N44 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -100 1270 0 0 {name=l173 lab=dnb}
C {lab_pin.sym} -140 1300 0 0 {name=l174 lab=dn}
C {lab_pin.sym} -100 1330 0 0 {name=l175 lab=vss}
C {lab_pin.sym} -100 1300 0 0 {name=l176 lab=vss}
C {sym/plvt.sym} 40 1300 0 0 {name=N45 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 60 1270 0 0 {name=l177 lab=up}
C {lab_pin.sym} 20 1300 0 0 {name=l178 lab=qb_r}
C {lab_pin.sym} 60 1330 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 60 1300 0 0 {name=l180 lab=vdd}
C {sym/nlvt.sym} 200 1300 0 0 {name=N46 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 220 1270 0 0 {name=l181 lab=up}
C {lab_pin.sym} 180 1300 0 0 {name=l182 lab=qb_r}
C {lab_pin.sym} 220 1330 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l184 lab=vss}
C {sym/plvt.sym} 360 1300 0 0 {name=N47 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 1270 0 0 {name=l185 lab=upb}
C {lab_pin.sym} 340 1300 0 0 {name=l186 lab=up}
C {lab_pin.sym} 380 1330 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 380 1300 0 0 {name=l188 lab=vdd}
C {sym/nlvt.sym} 520 1300 0 0 {name=N48 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1270 0 0 {name=l189 lab=upb}
C {lab_pin.sym} 500 1300 0 0 {name=l190 lab=up}
C {lab_pin.sym} 540 1330 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 540 1300 0 0 {name=l192 lab=vss}
T {Reset: nd = NAND(up, dn); rsti = NAND(nd, !rst) = up&dn | rst. 2 fins; the two gates plus the flop stages give t_rst.} -700 1550 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 1620 0 0 {name=N49 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -580 1590 0 0 {name=l193 lab=nd}
C {lab_pin.sym} -620 1620 0 0 {name=l194 lab=up}
C {lab_pin.sym} -580 1650 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} -580 1620 0 0 {name=l196 lab=vdd}
C {sym/plvt.sym} -440 1620 0 0 {name=N50 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -420 1590 0 0 {name=l197 lab=nd}
C {lab_pin.sym} -460 1620 0 0 {name=l198 lab=dn}
C {lab_pin.sym} -420 1650 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} -420 1620 0 0 {name=l200 lab=vdd}
C {sym/nlvt.sym} -280 1620 0 0 {name=N51 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -260 1590 0 0 {name=l201 lab=nd}
C {lab_pin.sym} -300 1620 0 0 {name=l202 lab=up}
C {lab_pin.sym} -260 1650 0 0 {name=l203 lab=nd_m}
C {lab_pin.sym} -260 1620 0 0 {name=l204 lab=vss}
C {sym/nlvt.sym} -120 1620 0 0 {name=N52 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -100 1590 0 0 {name=l205 lab=nd_m}
C {lab_pin.sym} -140 1620 0 0 {name=l206 lab=dn}
C {lab_pin.sym} -100 1650 0 0 {name=l207 lab=vss}
C {lab_pin.sym} -100 1620 0 0 {name=l208 lab=vss}
C {sym/plvt.sym} 40 1620 0 0 {name=N53 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 60 1590 0 0 {name=l209 lab=rstb}
C {lab_pin.sym} 20 1620 0 0 {name=l210 lab=rst}
C {lab_pin.sym} 60 1650 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 60 1620 0 0 {name=l212 lab=vdd}
C {sym/nlvt.sym} 200 1620 0 0 {name=N54 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 220 1590 0 0 {name=l213 lab=rstb}
C {lab_pin.sym} 180 1620 0 0 {name=l214 lab=rst}
C {lab_pin.sym} 220 1650 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 220 1620 0 0 {name=l216 lab=vss}
C {sym/plvt.sym} 360 1620 0 0 {name=N55 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 1590 0 0 {name=l217 lab=rsti}
C {lab_pin.sym} 340 1620 0 0 {name=l218 lab=nd}
C {lab_pin.sym} 380 1650 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 380 1620 0 0 {name=l220 lab=vdd}
C {sym/plvt.sym} 520 1620 0 0 {name=N56 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1590 0 0 {name=l221 lab=rsti}
C {lab_pin.sym} 500 1620 0 0 {name=l222 lab=rstb}
C {lab_pin.sym} 540 1650 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 540 1620 0 0 {name=l224 lab=vdd}
C {sym/nlvt.sym} 680 1620 0 0 {name=N57 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 700 1590 0 0 {name=l225 lab=rsti}
C {lab_pin.sym} 660 1620 0 0 {name=l226 lab=nd}
C {lab_pin.sym} 700 1650 0 0 {name=l227 lab=rs_m}
C {lab_pin.sym} 700 1620 0 0 {name=l228 lab=vss}
C {sym/nlvt.sym} 840 1620 0 0 {name=N58 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 1590 0 0 {name=l229 lab=rs_m}
C {lab_pin.sym} 820 1620 0 0 {name=l230 lab=rstb}
C {lab_pin.sym} 860 1650 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 860 1620 0 0 {name=l232 lab=vss}
T {Trim: caps 0.25f*2^i on the ref clock node, each switched to vss by an nmos of 1-8 fins (its resistance well under the driver's). fb side: the same caps and switches held at code 16 (trim4 on), so code 16 balances the sides.} -700 1870 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 1940 0 0 {name=N59 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 1910 0 0 {name=l233 lab=tr0}
C {lab_pin.sym} -620 1940 0 0 {name=l234 lab=trim0}
C {lab_pin.sym} -580 1970 0 0 {name=l235 lab=vss}
C {lab_pin.sym} -580 1940 0 0 {name=l236 lab=vss}
C {sym/nlvt.sym} -440 1940 0 0 {name=N64 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -420 1910 0 0 {name=l237 lab=tf0}
C {lab_pin.sym} -460 1940 0 0 {name=l238 lab=vss}
C {lab_pin.sym} -420 1970 0 0 {name=l239 lab=vss}
C {lab_pin.sym} -420 1940 0 0 {name=l240 lab=vss}
C {sym/nlvt.sym} -280 1940 0 0 {name=N60 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -260 1910 0 0 {name=l241 lab=tr1}
C {lab_pin.sym} -300 1940 0 0 {name=l242 lab=trim1}
C {lab_pin.sym} -260 1970 0 0 {name=l243 lab=vss}
C {lab_pin.sym} -260 1940 0 0 {name=l244 lab=vss}
C {sym/nlvt.sym} -120 1940 0 0 {name=N65 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -100 1910 0 0 {name=l245 lab=tf1}
C {lab_pin.sym} -140 1940 0 0 {name=l246 lab=vss}
C {lab_pin.sym} -100 1970 0 0 {name=l247 lab=vss}
C {lab_pin.sym} -100 1940 0 0 {name=l248 lab=vss}
C {sym/nlvt.sym} 40 1940 0 0 {name=N61 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 60 1910 0 0 {name=l249 lab=tr2}
C {lab_pin.sym} 20 1940 0 0 {name=l250 lab=trim2}
C {lab_pin.sym} 60 1970 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 60 1940 0 0 {name=l252 lab=vss}
C {sym/nlvt.sym} 200 1940 0 0 {name=N66 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 220 1910 0 0 {name=l253 lab=tf2}
C {lab_pin.sym} 180 1940 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 220 1970 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 220 1940 0 0 {name=l256 lab=vss}
C {sym/nlvt.sym} 360 1940 0 0 {name=N62 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 380 1910 0 0 {name=l257 lab=tr3}
C {lab_pin.sym} 340 1940 0 0 {name=l258 lab=trim3}
C {lab_pin.sym} 380 1970 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 380 1940 0 0 {name=l260 lab=vss}
C {sym/nlvt.sym} 520 1940 0 0 {name=N67 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 540 1910 0 0 {name=l261 lab=tf3}
C {lab_pin.sym} 500 1940 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 540 1970 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 540 1940 0 0 {name=l264 lab=vss}
C {sym/nlvt.sym} 680 1940 0 0 {name=N63 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 700 1910 0 0 {name=l265 lab=tr4}
C {lab_pin.sym} 660 1940 0 0 {name=l266 lab=trim4}
C {lab_pin.sym} 700 1970 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 700 1940 0 0 {name=l268 lab=vss}
C {sym/nlvt.sym} 840 1940 0 0 {name=N68 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 860 1910 0 0 {name=l269 lab=tf4}
C {lab_pin.sym} 820 1940 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 860 1970 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 860 1940 0 0 {name=l272 lab=vss}
T {Window flags. late: upb -> inverter (1 fin, 1.0f cap: most of W + t_rst) -> inverter (2 fins, a sharp edge) -> TG (2 fins) open while dn is high -> latch node -> inverter (1 fin) -> late. early: the same from dnb, opened by up. The latch feedback is a clocked inverter (1 fin), off while the TG is open: a plain keeper won against the TG in the 25 ps window. Its enable devices sit at the rails, so no inner node floats between two off devices.} -700 2190 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 2260 0 0 {name=N69 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 2230 0 0 {name=l273 lab=dd_l}
C {lab_pin.sym} -620 2260 0 0 {name=l274 lab=upb}
C {lab_pin.sym} -580 2290 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} -580 2260 0 0 {name=l276 lab=vdd}
C {sym/nlvt.sym} -440 2260 0 0 {name=N70 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -420 2230 0 0 {name=l277 lab=dd_l}
C {lab_pin.sym} -460 2260 0 0 {name=l278 lab=upb}
C {lab_pin.sym} -420 2290 0 0 {name=l279 lab=vss}
C {lab_pin.sym} -420 2260 0 0 {name=l280 lab=vss}
C {sym/plvt.sym} -280 2260 0 0 {name=N71 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -260 2230 0 0 {name=l281 lab=dl_l}
C {lab_pin.sym} -300 2260 0 0 {name=l282 lab=dd_l}
C {lab_pin.sym} -260 2290 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} -260 2260 0 0 {name=l284 lab=vdd}
C {sym/nlvt.sym} -120 2260 0 0 {name=N72 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -100 2230 0 0 {name=l285 lab=dl_l}
C {lab_pin.sym} -140 2260 0 0 {name=l286 lab=dd_l}
C {lab_pin.sym} -100 2290 0 0 {name=l287 lab=vss}
C {lab_pin.sym} -100 2260 0 0 {name=l288 lab=vss}
C {sym/nlvt.sym} 40 2260 0 0 {name=N73 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 60 2230 0 0 {name=l289 lab=m_l}
C {lab_pin.sym} 20 2260 0 0 {name=l290 lab=dn}
C {lab_pin.sym} 60 2290 0 0 {name=l291 lab=dl_l}
C {lab_pin.sym} 60 2260 0 0 {name=l292 lab=vss}
C {sym/plvt.sym} 200 2260 0 0 {name=N74 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 220 2230 0 0 {name=l293 lab=m_l}
C {lab_pin.sym} 180 2260 0 0 {name=l294 lab=dnb}
C {lab_pin.sym} 220 2290 0 0 {name=l295 lab=dl_l}
C {lab_pin.sym} 220 2260 0 0 {name=l296 lab=vdd}
C {sym/plvt.sym} 360 2260 0 0 {name=N75 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 2230 0 0 {name=l297 lab=late}
C {lab_pin.sym} 340 2260 0 0 {name=l298 lab=m_l}
C {lab_pin.sym} 380 2290 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 380 2260 0 0 {name=l300 lab=vdd}
C {sym/nlvt.sym} 520 2260 0 0 {name=N76 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 2230 0 0 {name=l301 lab=late}
C {lab_pin.sym} 500 2260 0 0 {name=l302 lab=m_l}
C {lab_pin.sym} 540 2290 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 540 2260 0 0 {name=l304 lab=vss}
C {sym/plvt.sym} 680 2260 0 0 {name=N77 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 700 2230 0 0 {name=l305 lab=kp_l}
C {lab_pin.sym} 660 2260 0 0 {name=l306 lab=dn}
C {lab_pin.sym} 700 2290 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 700 2260 0 0 {name=l308 lab=vdd}
C {sym/plvt.sym} 840 2260 0 0 {name=N78 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 860 2230 0 0 {name=l309 lab=m_l}
C {lab_pin.sym} 820 2260 0 0 {name=l310 lab=late}
C {lab_pin.sym} 860 2290 0 0 {name=l311 lab=kp_l}
C {lab_pin.sym} 860 2260 0 0 {name=l312 lab=vdd}
C {sym/nlvt.sym} 1000 2260 0 0 {name=N79 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 2230 0 0 {name=l313 lab=m_l}
C {lab_pin.sym} 980 2260 0 0 {name=l314 lab=late}
C {lab_pin.sym} 1020 2290 0 0 {name=l315 lab=kn_l}
C {lab_pin.sym} 1020 2260 0 0 {name=l316 lab=vss}
C {sym/nlvt.sym} 1160 2260 0 0 {name=N80 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 2230 0 0 {name=l317 lab=kn_l}
C {lab_pin.sym} 1140 2260 0 0 {name=l318 lab=dnb}
C {lab_pin.sym} 1180 2290 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1180 2260 0 0 {name=l320 lab=vss}
C {sym/plvt.sym} -600 2390 0 0 {name=N81 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 2360 0 0 {name=l321 lab=dd_e}
C {lab_pin.sym} -620 2390 0 0 {name=l322 lab=dnb}
C {lab_pin.sym} -580 2420 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} -580 2390 0 0 {name=l324 lab=vdd}
C {sym/nlvt.sym} -440 2390 0 0 {name=N82 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -420 2360 0 0 {name=l325 lab=dd_e}
C {lab_pin.sym} -460 2390 0 0 {name=l326 lab=dnb}
C {lab_pin.sym} -420 2420 0 0 {name=l327 lab=vss}
C {lab_pin.sym} -420 2390 0 0 {name=l328 lab=vss}
C {sym/plvt.sym} -280 2390 0 0 {name=N83 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -260 2360 0 0 {name=l329 lab=dl_e}
C {lab_pin.sym} -300 2390 0 0 {name=l330 lab=dd_e}
C {lab_pin.sym} -260 2420 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} -260 2390 0 0 {name=l332 lab=vdd}
C {sym/nlvt.sym} -120 2390 0 0 {name=N84 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -100 2360 0 0 {name=l333 lab=dl_e}
C {lab_pin.sym} -140 2390 0 0 {name=l334 lab=dd_e}
C {lab_pin.sym} -100 2420 0 0 {name=l335 lab=vss}
C {lab_pin.sym} -100 2390 0 0 {name=l336 lab=vss}
C {sym/nlvt.sym} 40 2390 0 0 {name=N85 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 60 2360 0 0 {name=l337 lab=m_e}
C {lab_pin.sym} 20 2390 0 0 {name=l338 lab=up}
C {lab_pin.sym} 60 2420 0 0 {name=l339 lab=dl_e}
C {lab_pin.sym} 60 2390 0 0 {name=l340 lab=vss}
C {sym/plvt.sym} 200 2390 0 0 {name=N86 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 220 2360 0 0 {name=l341 lab=m_e}
C {lab_pin.sym} 180 2390 0 0 {name=l342 lab=upb}
C {lab_pin.sym} 220 2420 0 0 {name=l343 lab=dl_e}
C {lab_pin.sym} 220 2390 0 0 {name=l344 lab=vdd}
C {sym/plvt.sym} 360 2390 0 0 {name=N87 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 2360 0 0 {name=l345 lab=early}
C {lab_pin.sym} 340 2390 0 0 {name=l346 lab=m_e}
C {lab_pin.sym} 380 2420 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 380 2390 0 0 {name=l348 lab=vdd}
C {sym/nlvt.sym} 520 2390 0 0 {name=N88 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 2360 0 0 {name=l349 lab=early}
C {lab_pin.sym} 500 2390 0 0 {name=l350 lab=m_e}
C {lab_pin.sym} 540 2420 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 540 2390 0 0 {name=l352 lab=vss}
C {sym/plvt.sym} 680 2390 0 0 {name=N89 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 700 2360 0 0 {name=l353 lab=kp_e}
C {lab_pin.sym} 660 2390 0 0 {name=l354 lab=up}
C {lab_pin.sym} 700 2420 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 700 2390 0 0 {name=l356 lab=vdd}
C {sym/plvt.sym} 840 2390 0 0 {name=N90 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 860 2360 0 0 {name=l357 lab=m_e}
C {lab_pin.sym} 820 2390 0 0 {name=l358 lab=early}
C {lab_pin.sym} 860 2420 0 0 {name=l359 lab=kp_e}
C {lab_pin.sym} 860 2390 0 0 {name=l360 lab=vdd}
C {sym/nlvt.sym} 1000 2390 0 0 {name=N91 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 2360 0 0 {name=l361 lab=m_e}
C {lab_pin.sym} 980 2390 0 0 {name=l362 lab=early}
C {lab_pin.sym} 1020 2420 0 0 {name=l363 lab=kn_e}
C {lab_pin.sym} 1020 2390 0 0 {name=l364 lab=vss}
C {sym/nlvt.sym} 1160 2390 0 0 {name=N92 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 2360 0 0 {name=l365 lab=kn_e}
C {lab_pin.sym} 1140 2390 0 0 {name=l366 lab=upb}
C {lab_pin.sym} 1180 2420 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 1180 2390 0 0 {name=l368 lab=vss}
T {rst clears both flags (one nmos each on the output, stronger than the 1-fin output pmos; the clocked feedback then follows); it also gives the latches one state at start.} -700 2510 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 2580 0 0 {name=N93 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 2550 0 0 {name=l369 lab=late}
C {lab_pin.sym} -620 2580 0 0 {name=l370 lab=rst}
C {lab_pin.sym} -580 2610 0 0 {name=l371 lab=vss}
C {lab_pin.sym} -580 2580 0 0 {name=l372 lab=vss}
C {sym/nlvt.sym} -440 2580 0 0 {name=N94 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -420 2550 0 0 {name=l373 lab=early}
C {lab_pin.sym} -460 2580 0 0 {name=l374 lab=rst}
C {lab_pin.sym} -420 2610 0 0 {name=l375 lab=vss}
C {lab_pin.sym} -420 2580 0 0 {name=l376 lab=vss}
T {Trim caps (ref side C1-C5, fb replica C6-C10), flag delay caps C11-C12; then one wire load on each inner net and output.} -700 2830 0 0 0.2 0.2 {}
C {capa.sym} -600 2900 0 0 {name=C1 m=1 value="\{1*0.25f*kc\}"}
C {lab_pin.sym} -600 2870 0 0 {name=l377 lab=ckr}
C {lab_pin.sym} -600 2930 0 0 {name=l378 lab=tr0}
C {capa.sym} -500 2900 0 0 {name=C6 m=1 value="\{1*0.25f*kc\}"}
C {lab_pin.sym} -500 2870 0 0 {name=l379 lab=ckf}
C {lab_pin.sym} -500 2930 0 0 {name=l380 lab=tf0}
C {capa.sym} -400 2900 0 0 {name=C2 m=1 value="\{2*0.25f*kc\}"}
C {lab_pin.sym} -400 2870 0 0 {name=l381 lab=ckr}
C {lab_pin.sym} -400 2930 0 0 {name=l382 lab=tr1}
C {capa.sym} -300 2900 0 0 {name=C7 m=1 value="\{2*0.25f*kc\}"}
C {lab_pin.sym} -300 2870 0 0 {name=l383 lab=ckf}
C {lab_pin.sym} -300 2930 0 0 {name=l384 lab=tf1}
C {capa.sym} -200 2900 0 0 {name=C3 m=1 value="\{4*0.25f*kc\}"}
C {lab_pin.sym} -200 2870 0 0 {name=l385 lab=ckr}
C {lab_pin.sym} -200 2930 0 0 {name=l386 lab=tr2}
C {capa.sym} -100 2900 0 0 {name=C8 m=1 value="\{4*0.25f*kc\}"}
C {lab_pin.sym} -100 2870 0 0 {name=l387 lab=ckf}
C {lab_pin.sym} -100 2930 0 0 {name=l388 lab=tf2}
C {capa.sym} 0 2900 0 0 {name=C4 m=1 value="\{8*0.25f*kc\}"}
C {lab_pin.sym} 0 2870 0 0 {name=l389 lab=ckr}
C {lab_pin.sym} 0 2930 0 0 {name=l390 lab=tr3}
C {capa.sym} 100 2900 0 0 {name=C9 m=1 value="\{8*0.25f*kc\}"}
C {lab_pin.sym} 100 2870 0 0 {name=l391 lab=ckf}
C {lab_pin.sym} 100 2930 0 0 {name=l392 lab=tf3}
C {capa.sym} 200 2900 0 0 {name=C5 m=1 value="\{16*0.25f*kc\}"}
C {lab_pin.sym} 200 2870 0 0 {name=l393 lab=ckr}
C {lab_pin.sym} 200 2930 0 0 {name=l394 lab=tr4}
C {capa.sym} 300 2900 0 0 {name=C10 m=1 value="\{16*0.25f*kc\}"}
C {lab_pin.sym} 300 2870 0 0 {name=l395 lab=ckf}
C {lab_pin.sym} 300 2930 0 0 {name=l396 lab=tf4}
C {capa.sym} 400 2900 0 0 {name=C11 m=1 value="\{1.0f*kc\}"}
C {lab_pin.sym} 400 2870 0 0 {name=l397 lab=dd_l}
C {lab_pin.sym} 400 2930 0 0 {name=l398 lab=vss}
C {capa.sym} 500 2900 0 0 {name=C12 m=1 value="\{1.0f*kc\}"}
C {lab_pin.sym} 500 2870 0 0 {name=l399 lab=dd_e}
C {lab_pin.sym} 500 2930 0 0 {name=l400 lab=vss}
C {capa.sym} 600 2900 0 0 {name=C13 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 600 2870 0 0 {name=l401 lab=calb}
C {lab_pin.sym} 600 2930 0 0 {name=l402 lab=vss}
C {capa.sym} 700 2900 0 0 {name=C14 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 700 2870 0 0 {name=l403 lab=ckf}
C {lab_pin.sym} 700 2930 0 0 {name=l404 lab=vss}
C {capa.sym} 800 2900 0 0 {name=C15 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 800 2870 0 0 {name=l405 lab=ckr}
C {lab_pin.sym} 800 2930 0 0 {name=l406 lab=vss}
C {capa.sym} 900 2900 0 0 {name=C16 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 900 2870 0 0 {name=l407 lab=sa_f}
C {lab_pin.sym} 900 2930 0 0 {name=l408 lab=vss}
C {capa.sym} -600 3020 0 0 {name=C17 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -600 2990 0 0 {name=l409 lab=sb_f}
C {lab_pin.sym} -600 3050 0 0 {name=l410 lab=vss}
C {capa.sym} -500 3020 0 0 {name=C18 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -500 2990 0 0 {name=l411 lab=sc_f}
C {lab_pin.sym} -500 3050 0 0 {name=l412 lab=vss}
C {capa.sym} -400 3020 0 0 {name=C19 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -400 2990 0 0 {name=l413 lab=dn}
C {lab_pin.sym} -400 3050 0 0 {name=l414 lab=vss}
C {capa.sym} -300 3020 0 0 {name=C20 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 2990 0 0 {name=l415 lab=x_f}
C {lab_pin.sym} -300 3050 0 0 {name=l416 lab=vss}
C {capa.sym} -200 3020 0 0 {name=C21 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -200 2990 0 0 {name=l417 lab=sa_r}
C {lab_pin.sym} -200 3050 0 0 {name=l418 lab=vss}
C {capa.sym} -100 3020 0 0 {name=C22 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -100 2990 0 0 {name=l419 lab=sb_r}
C {lab_pin.sym} -100 3050 0 0 {name=l420 lab=vss}
C {capa.sym} 0 3020 0 0 {name=C23 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 0 2990 0 0 {name=l421 lab=sc_r}
C {lab_pin.sym} 0 3050 0 0 {name=l422 lab=vss}
C {capa.sym} 100 3020 0 0 {name=C24 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 100 2990 0 0 {name=l423 lab=up}
C {lab_pin.sym} 100 3050 0 0 {name=l424 lab=vss}
C {capa.sym} 200 3020 0 0 {name=C25 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 200 2990 0 0 {name=l425 lab=x_r}
C {lab_pin.sym} 200 3050 0 0 {name=l426 lab=vss}
C {capa.sym} 300 3020 0 0 {name=C26 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 300 2990 0 0 {name=l427 lab=py_f}
C {lab_pin.sym} 300 3050 0 0 {name=l428 lab=vss}
C {capa.sym} 400 3020 0 0 {name=C27 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 400 2990 0 0 {name=l429 lab=rsti}
C {lab_pin.sym} 400 3050 0 0 {name=l430 lab=vss}
C {capa.sym} 500 3020 0 0 {name=C28 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 500 2990 0 0 {name=l431 lab=y_f}
C {lab_pin.sym} 500 3050 0 0 {name=l432 lab=vss}
C {capa.sym} 600 3020 0 0 {name=C29 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 600 2990 0 0 {name=l433 lab=ny_f}
C {lab_pin.sym} 600 3050 0 0 {name=l434 lab=vss}
C {capa.sym} 700 3020 0 0 {name=C30 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 700 2990 0 0 {name=l435 lab=py_r}
C {lab_pin.sym} 700 3050 0 0 {name=l436 lab=vss}
C {capa.sym} 800 3020 0 0 {name=C31 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 800 2990 0 0 {name=l437 lab=y_r}
C {lab_pin.sym} 800 3050 0 0 {name=l438 lab=vss}
C {capa.sym} 900 3020 0 0 {name=C32 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 900 2990 0 0 {name=l439 lab=ny_r}
C {lab_pin.sym} 900 3050 0 0 {name=l440 lab=vss}
C {capa.sym} -600 3140 0 0 {name=C33 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -600 3110 0 0 {name=l441 lab=qb_f}
C {lab_pin.sym} -600 3170 0 0 {name=l442 lab=vss}
C {capa.sym} -500 3140 0 0 {name=C34 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -500 3110 0 0 {name=l443 lab=nq_f}
C {lab_pin.sym} -500 3170 0 0 {name=l444 lab=vss}
C {capa.sym} -400 3140 0 0 {name=C35 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -400 3110 0 0 {name=l445 lab=qb_r}
C {lab_pin.sym} -400 3170 0 0 {name=l446 lab=vss}
C {capa.sym} -300 3140 0 0 {name=C36 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 3110 0 0 {name=l447 lab=nq_r}
C {lab_pin.sym} -300 3170 0 0 {name=l448 lab=vss}
C {capa.sym} -200 3140 0 0 {name=C37 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -200 3110 0 0 {name=l449 lab=dnb}
C {lab_pin.sym} -200 3170 0 0 {name=l450 lab=vss}
C {capa.sym} -100 3140 0 0 {name=C38 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -100 3110 0 0 {name=l451 lab=upb}
C {lab_pin.sym} -100 3170 0 0 {name=l452 lab=vss}
C {capa.sym} 0 3140 0 0 {name=C39 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 0 3110 0 0 {name=l453 lab=nd}
C {lab_pin.sym} 0 3170 0 0 {name=l454 lab=vss}
C {capa.sym} 100 3140 0 0 {name=C40 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 100 3110 0 0 {name=l455 lab=nd_m}
C {lab_pin.sym} 100 3170 0 0 {name=l456 lab=vss}
C {capa.sym} 200 3140 0 0 {name=C41 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 200 3110 0 0 {name=l457 lab=rstb}
C {lab_pin.sym} 200 3170 0 0 {name=l458 lab=vss}
C {capa.sym} 300 3140 0 0 {name=C42 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 300 3110 0 0 {name=l459 lab=rs_m}
C {lab_pin.sym} 300 3170 0 0 {name=l460 lab=vss}
C {capa.sym} 400 3140 0 0 {name=C43 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 400 3110 0 0 {name=l461 lab=tr0}
C {lab_pin.sym} 400 3170 0 0 {name=l462 lab=vss}
C {capa.sym} 500 3140 0 0 {name=C44 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 500 3110 0 0 {name=l463 lab=tf0}
C {lab_pin.sym} 500 3170 0 0 {name=l464 lab=vss}
C {capa.sym} 600 3140 0 0 {name=C45 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 600 3110 0 0 {name=l465 lab=tr1}
C {lab_pin.sym} 600 3170 0 0 {name=l466 lab=vss}
C {capa.sym} 700 3140 0 0 {name=C46 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 700 3110 0 0 {name=l467 lab=tf1}
C {lab_pin.sym} 700 3170 0 0 {name=l468 lab=vss}
C {capa.sym} 800 3140 0 0 {name=C47 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 800 3110 0 0 {name=l469 lab=tr2}
C {lab_pin.sym} 800 3170 0 0 {name=l470 lab=vss}
C {capa.sym} 900 3140 0 0 {name=C48 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 900 3110 0 0 {name=l471 lab=tf2}
C {lab_pin.sym} 900 3170 0 0 {name=l472 lab=vss}
C {capa.sym} -600 3260 0 0 {name=C49 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -600 3230 0 0 {name=l473 lab=tr3}
C {lab_pin.sym} -600 3290 0 0 {name=l474 lab=vss}
C {capa.sym} -500 3260 0 0 {name=C50 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -500 3230 0 0 {name=l475 lab=tf3}
C {lab_pin.sym} -500 3290 0 0 {name=l476 lab=vss}
C {capa.sym} -400 3260 0 0 {name=C51 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -400 3230 0 0 {name=l477 lab=tr4}
C {lab_pin.sym} -400 3290 0 0 {name=l478 lab=vss}
C {capa.sym} -300 3260 0 0 {name=C52 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 3230 0 0 {name=l479 lab=tf4}
C {lab_pin.sym} -300 3290 0 0 {name=l480 lab=vss}
C {capa.sym} -200 3260 0 0 {name=C53 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -200 3230 0 0 {name=l481 lab=dd_l}
C {lab_pin.sym} -200 3290 0 0 {name=l482 lab=vss}
C {capa.sym} -100 3260 0 0 {name=C54 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -100 3230 0 0 {name=l483 lab=dl_l}
C {lab_pin.sym} -100 3290 0 0 {name=l484 lab=vss}
C {capa.sym} 0 3260 0 0 {name=C55 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 0 3230 0 0 {name=l485 lab=m_l}
C {lab_pin.sym} 0 3290 0 0 {name=l486 lab=vss}
C {capa.sym} 100 3260 0 0 {name=C56 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 100 3230 0 0 {name=l487 lab=late}
C {lab_pin.sym} 100 3290 0 0 {name=l488 lab=vss}
C {capa.sym} 200 3260 0 0 {name=C57 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 200 3230 0 0 {name=l489 lab=kp_l}
C {lab_pin.sym} 200 3290 0 0 {name=l490 lab=vss}
C {capa.sym} 300 3260 0 0 {name=C58 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 300 3230 0 0 {name=l491 lab=kn_l}
C {lab_pin.sym} 300 3290 0 0 {name=l492 lab=vss}
C {capa.sym} 400 3260 0 0 {name=C59 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 400 3230 0 0 {name=l493 lab=dd_e}
C {lab_pin.sym} 400 3290 0 0 {name=l494 lab=vss}
C {capa.sym} 500 3260 0 0 {name=C60 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 500 3230 0 0 {name=l495 lab=dl_e}
C {lab_pin.sym} 500 3290 0 0 {name=l496 lab=vss}
C {capa.sym} 600 3260 0 0 {name=C61 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 600 3230 0 0 {name=l497 lab=m_e}
C {lab_pin.sym} 600 3290 0 0 {name=l498 lab=vss}
C {capa.sym} 700 3260 0 0 {name=C62 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 700 3230 0 0 {name=l499 lab=early}
C {lab_pin.sym} 700 3290 0 0 {name=l500 lab=vss}
C {capa.sym} 800 3260 0 0 {name=C63 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 800 3230 0 0 {name=l501 lab=kp_e}
C {lab_pin.sym} 800 3290 0 0 {name=l502 lab=vss}
C {capa.sym} 900 3260 0 0 {name=C64 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 900 3230 0 0 {name=l503 lab=kn_e}
C {lab_pin.sym} 900 3290 0 0 {name=l504 lab=vss}
