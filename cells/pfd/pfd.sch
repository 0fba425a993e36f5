v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: armed tri-state phase detector with trim} -700 -560 0 0 0.3 0.3 {}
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
C {opin.sym} 2600 400 0 0 {name=p11 lab=up}
C {opin.sym} 2600 440 0 0 {name=p12 lab=dn}
C {opin.sym} 2600 480 0 0 {name=p13 lab=upb}
C {opin.sym} 2600 520 0 0 {name=p14 lab=dnb}
C {opin.sym} 2600 560 0 0 {name=p15 lab=late}
C {opin.sym} 2600 600 0 0 {name=p16 lab=early}
C {iopin.sym} 2600 640 0 0 {name=p17 lab=vdd}
C {iopin.sym} 2600 680 0 0 {name=p18 lab=vss}
T {clock buffers, both sides alike: a (2 fins) drives the trim node, b (3 fins) gives the flop a sharp edge} -700 -370 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 -300 0 0 {name=N1 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -580 -330 0 0 {name=l1 lab=tr}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=ref}
C {lab_pin.sym} -580 -270 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -580 -300 0 0 {name=l4 lab=vdd}
C {sym/nlvt.sym} -440 -300 0 0 {name=N2 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -420 -330 0 0 {name=l5 lab=tr}
C {lab_pin.sym} -460 -300 0 0 {name=l6 lab=ref}
C {lab_pin.sym} -420 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -420 -300 0 0 {name=l8 lab=vss}
C {sym/plvt.sym} -280 -300 0 0 {name=N3 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -260 -330 0 0 {name=l9 lab=ckr}
C {lab_pin.sym} -300 -300 0 0 {name=l10 lab=tr}
C {lab_pin.sym} -260 -270 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -260 -300 0 0 {name=l12 lab=vdd}
C {sym/nlvt.sym} -120 -300 0 0 {name=N4 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -100 -330 0 0 {name=l13 lab=ckr}
C {lab_pin.sym} -140 -300 0 0 {name=l14 lab=tr}
C {lab_pin.sym} -100 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -100 -300 0 0 {name=l16 lab=vss}
C {sym/plvt.sym} 40 -300 0 0 {name=N5 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 60 -330 0 0 {name=l17 lab=tf}
C {lab_pin.sym} 20 -300 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 60 -270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 60 -300 0 0 {name=l20 lab=vdd}
C {sym/nlvt.sym} 200 -300 0 0 {name=N6 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 220 -330 0 0 {name=l21 lab=tf}
C {lab_pin.sym} 180 -300 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 220 -270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 -300 0 0 {name=l24 lab=vss}
C {sym/plvt.sym} 360 -300 0 0 {name=N7 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 380 -330 0 0 {name=l25 lab=ckf}
C {lab_pin.sym} 340 -300 0 0 {name=l26 lab=tf}
C {lab_pin.sym} 380 -270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l28 lab=vdd}
C {sym/nlvt.sym} 520 -300 0 0 {name=N8 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 540 -330 0 0 {name=l29 lab=ckf}
C {lab_pin.sym} 500 -300 0 0 {name=l30 lab=tf}
C {lab_pin.sym} 540 -270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 -300 0 0 {name=l32 lab=vss}
T {trim bank on tr: unit = gate cap of 2 fins at 56 nm, on while its bit line is low; bit i has 2^i units and a bit-line inverter of 2^i fins, so every unit sees the same driver} -700 -50 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 20 0 0 {name=N9 model=nmos_lvt nfin=2 l=56n}
C {lab_pin.sym} -580 -10 0 0 {name=l33 lab=sr0}
C {lab_pin.sym} -620 20 0 0 {name=l34 lab=tr}
C {lab_pin.sym} -580 50 0 0 {name=l35 lab=sr0}
C {lab_pin.sym} -580 20 0 0 {name=l36 lab=vss}
C {sym/nlvt.sym} -440 20 0 0 {name=N10 model=nmos_lvt nfin=4 l=56n}
C {lab_pin.sym} -420 -10 0 0 {name=l37 lab=sr1}
C {lab_pin.sym} -460 20 0 0 {name=l38 lab=tr}
C {lab_pin.sym} -420 50 0 0 {name=l39 lab=sr1}
C {lab_pin.sym} -420 20 0 0 {name=l40 lab=vss}
C {sym/nlvt.sym} -280 20 0 0 {name=N11 model=nmos_lvt nfin=8 l=56n}
C {lab_pin.sym} -260 -10 0 0 {name=l41 lab=sr2}
C {lab_pin.sym} -300 20 0 0 {name=l42 lab=tr}
C {lab_pin.sym} -260 50 0 0 {name=l43 lab=sr2}
C {lab_pin.sym} -260 20 0 0 {name=l44 lab=vss}
C {sym/nlvt.sym} -120 20 0 0 {name=N12 model=nmos_lvt nfin=16 l=56n}
C {lab_pin.sym} -100 -10 0 0 {name=l45 lab=sr3}
C {lab_pin.sym} -140 20 0 0 {name=l46 lab=tr}
C {lab_pin.sym} -100 50 0 0 {name=l47 lab=sr3}
C {lab_pin.sym} -100 20 0 0 {name=l48 lab=vss}
C {sym/nlvt.sym} 40 20 0 0 {name=N13 model=nmos_lvt nfin=32 l=56n}
C {lab_pin.sym} 60 -10 0 0 {name=l49 lab=sr4}
C {lab_pin.sym} 20 20 0 0 {name=l50 lab=tr}
C {lab_pin.sym} 60 50 0 0 {name=l51 lab=sr4}
C {lab_pin.sym} 60 20 0 0 {name=l52 lab=vss}
C {sym/plvt.sym} 200 20 0 0 {name=N14 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 220 -10 0 0 {name=l53 lab=sr0}
C {lab_pin.sym} 180 20 0 0 {name=l54 lab=trim0}
C {lab_pin.sym} 220 50 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 220 20 0 0 {name=l56 lab=vdd}
C {sym/nlvt.sym} 360 20 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 -10 0 0 {name=l57 lab=sr0}
C {lab_pin.sym} 340 20 0 0 {name=l58 lab=trim0}
C {lab_pin.sym} 380 50 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 380 20 0 0 {name=l60 lab=vss}
C {sym/plvt.sym} 520 20 0 0 {name=N16 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 -10 0 0 {name=l61 lab=sr1}
C {lab_pin.sym} 500 20 0 0 {name=l62 lab=trim1}
C {lab_pin.sym} 540 50 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 540 20 0 0 {name=l64 lab=vdd}
C {sym/nlvt.sym} 680 20 0 0 {name=N17 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 700 -10 0 0 {name=l65 lab=sr1}
C {lab_pin.sym} 660 20 0 0 {name=l66 lab=trim1}
C {lab_pin.sym} 700 50 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 700 20 0 0 {name=l68 lab=vss}
C {sym/plvt.sym} 840 20 0 0 {name=N18 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 860 -10 0 0 {name=l69 lab=sr2}
C {lab_pin.sym} 820 20 0 0 {name=l70 lab=trim2}
C {lab_pin.sym} 860 50 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 860 20 0 0 {name=l72 lab=vdd}
C {sym/nlvt.sym} 1000 20 0 0 {name=N19 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1020 -10 0 0 {name=l73 lab=sr2}
C {lab_pin.sym} 980 20 0 0 {name=l74 lab=trim2}
C {lab_pin.sym} 1020 50 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1020 20 0 0 {name=l76 lab=vss}
C {sym/plvt.sym} 1160 20 0 0 {name=N20 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1180 -10 0 0 {name=l77 lab=sr3}
C {lab_pin.sym} 1140 20 0 0 {name=l78 lab=trim3}
C {lab_pin.sym} 1180 50 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1180 20 0 0 {name=l80 lab=vdd}
C {sym/nlvt.sym} -600 150 0 0 {name=N21 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} -580 120 0 0 {name=l81 lab=sr3}
C {lab_pin.sym} -620 150 0 0 {name=l82 lab=trim3}
C {lab_pin.sym} -580 180 0 0 {name=l83 lab=vss}
C {lab_pin.sym} -580 150 0 0 {name=l84 lab=vss}
C {sym/plvt.sym} -440 150 0 0 {name=N22 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -420 120 0 0 {name=l85 lab=sr4}
C {lab_pin.sym} -460 150 0 0 {name=l86 lab=trim4}
C {lab_pin.sym} -420 180 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} -420 150 0 0 {name=l88 lab=vdd}
C {sym/nlvt.sym} -280 150 0 0 {name=N23 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -260 120 0 0 {name=l89 lab=sr4}
C {lab_pin.sym} -300 150 0 0 {name=l90 lab=trim4}
C {lab_pin.sym} -260 180 0 0 {name=l91 lab=vss}
C {lab_pin.sym} -260 150 0 0 {name=l92 lab=vss}
T {fb replica of the bank held at code 16 (trim4 on)} -700 400 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 470 0 0 {name=N24 model=nmos_lvt nfin=2 l=56n}
C {lab_pin.sym} -580 440 0 0 {name=l93 lab=sf0}
C {lab_pin.sym} -620 470 0 0 {name=l94 lab=tf}
C {lab_pin.sym} -580 500 0 0 {name=l95 lab=sf0}
C {lab_pin.sym} -580 470 0 0 {name=l96 lab=vss}
C {sym/nlvt.sym} -440 470 0 0 {name=N25 model=nmos_lvt nfin=4 l=56n}
C {lab_pin.sym} -420 440 0 0 {name=l97 lab=sf1}
C {lab_pin.sym} -460 470 0 0 {name=l98 lab=tf}
C {lab_pin.sym} -420 500 0 0 {name=l99 lab=sf1}
C {lab_pin.sym} -420 470 0 0 {name=l100 lab=vss}
C {sym/nlvt.sym} -280 470 0 0 {name=N26 model=nmos_lvt nfin=8 l=56n}
C {lab_pin.sym} -260 440 0 0 {name=l101 lab=sf2}
C {lab_pin.sym} -300 470 0 0 {name=l102 lab=tf}
C {lab_pin.sym} -260 500 0 0 {name=l103 lab=sf2}
C {lab_pin.sym} -260 470 0 0 {name=l104 lab=vss}
C {sym/nlvt.sym} -120 470 0 0 {name=N27 model=nmos_lvt nfin=16 l=56n}
C {lab_pin.sym} -100 440 0 0 {name=l105 lab=sf3}
C {lab_pin.sym} -140 470 0 0 {name=l106 lab=tf}
C {lab_pin.sym} -100 500 0 0 {name=l107 lab=sf3}
C {lab_pin.sym} -100 470 0 0 {name=l108 lab=vss}
C {sym/nlvt.sym} 40 470 0 0 {name=N28 model=nmos_lvt nfin=32 l=56n}
C {lab_pin.sym} 60 440 0 0 {name=l109 lab=sf4}
C {lab_pin.sym} 20 470 0 0 {name=l110 lab=tf}
C {lab_pin.sym} 60 500 0 0 {name=l111 lab=sf4}
C {lab_pin.sym} 60 470 0 0 {name=l112 lab=vss}
C {sym/plvt.sym} 200 470 0 0 {name=N29 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 220 440 0 0 {name=l113 lab=sf0}
C {lab_pin.sym} 180 470 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 220 470 0 0 {name=l116 lab=vdd}
C {sym/nlvt.sym} 360 470 0 0 {name=N30 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 440 0 0 {name=l117 lab=sf0}
C {lab_pin.sym} 340 470 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 380 470 0 0 {name=l120 lab=vss}
C {sym/plvt.sym} 520 470 0 0 {name=N31 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 440 0 0 {name=l121 lab=sf1}
C {lab_pin.sym} 500 470 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 540 500 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 540 470 0 0 {name=l124 lab=vdd}
C {sym/nlvt.sym} 680 470 0 0 {name=N32 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 700 440 0 0 {name=l125 lab=sf1}
C {lab_pin.sym} 660 470 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 700 500 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 700 470 0 0 {name=l128 lab=vss}
C {sym/plvt.sym} 840 470 0 0 {name=N33 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 860 440 0 0 {name=l129 lab=sf2}
C {lab_pin.sym} 820 470 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 860 500 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 860 470 0 0 {name=l132 lab=vdd}
C {sym/nlvt.sym} 1000 470 0 0 {name=N34 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 1020 440 0 0 {name=l133 lab=sf2}
C {lab_pin.sym} 980 470 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1020 470 0 0 {name=l136 lab=vss}
C {sym/plvt.sym} 1160 470 0 0 {name=N35 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1180 440 0 0 {name=l137 lab=sf3}
C {lab_pin.sym} 1140 470 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1180 470 0 0 {name=l140 lab=vdd}
C {sym/nlvt.sym} -600 600 0 0 {name=N36 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} -580 570 0 0 {name=l141 lab=sf3}
C {lab_pin.sym} -620 600 0 0 {name=l142 lab=vss}
C {lab_pin.sym} -580 630 0 0 {name=l143 lab=vss}
C {lab_pin.sym} -580 600 0 0 {name=l144 lab=vss}
C {sym/plvt.sym} -440 600 0 0 {name=N37 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -420 570 0 0 {name=l145 lab=sf4}
C {lab_pin.sym} -460 600 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} -420 630 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} -420 600 0 0 {name=l148 lab=vdd}
C {sym/nlvt.sym} -280 600 0 0 {name=N38 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -260 570 0 0 {name=l149 lab=sf4}
C {lab_pin.sym} -300 600 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} -260 630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} -260 600 0 0 {name=l152 lab=vss}
T {half unit on each side: the ref side's is off while cal = 1, so the search's floor lands within half an lsb of the null} -700 850 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 920 0 0 {name=N39 model=nmos_lvt nfin=1 l=56n}
C {lab_pin.sym} -580 890 0 0 {name=l153 lab=hr}
C {lab_pin.sym} -620 920 0 0 {name=l154 lab=tr}
C {lab_pin.sym} -580 950 0 0 {name=l155 lab=hr}
C {lab_pin.sym} -580 920 0 0 {name=l156 lab=vss}
C {sym/plvt.sym} -440 920 0 0 {name=N40 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -420 890 0 0 {name=l157 lab=calb}
C {lab_pin.sym} -460 920 0 0 {name=l158 lab=cal}
C {lab_pin.sym} -420 950 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} -420 920 0 0 {name=l160 lab=vdd}
C {sym/nlvt.sym} -280 920 0 0 {name=N41 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -260 890 0 0 {name=l161 lab=calb}
C {lab_pin.sym} -300 920 0 0 {name=l162 lab=cal}
C {lab_pin.sym} -260 950 0 0 {name=l163 lab=vss}
C {lab_pin.sym} -260 920 0 0 {name=l164 lab=vss}
C {sym/plvt.sym} -120 920 0 0 {name=N42 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -100 890 0 0 {name=l165 lab=hr}
C {lab_pin.sym} -140 920 0 0 {name=l166 lab=calb}
C {lab_pin.sym} -100 950 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} -100 920 0 0 {name=l168 lab=vdd}
C {sym/nlvt.sym} 40 920 0 0 {name=N43 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 60 890 0 0 {name=l169 lab=hr}
C {lab_pin.sym} 20 920 0 0 {name=l170 lab=calb}
C {lab_pin.sym} 60 950 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 60 920 0 0 {name=l172 lab=vss}
C {sym/nlvt.sym} 200 920 0 0 {name=N44 model=nmos_lvt nfin=1 l=56n}
C {lab_pin.sym} 220 890 0 0 {name=l173 lab=hf}
C {lab_pin.sym} 180 920 0 0 {name=l174 lab=tf}
C {lab_pin.sym} 220 950 0 0 {name=l175 lab=hf}
C {lab_pin.sym} 220 920 0 0 {name=l176 lab=vss}
C {sym/plvt.sym} 360 920 0 0 {name=N45 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 890 0 0 {name=l177 lab=hfb}
C {lab_pin.sym} 340 920 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 380 950 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 380 920 0 0 {name=l180 lab=vdd}
C {sym/nlvt.sym} 520 920 0 0 {name=N46 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 890 0 0 {name=l181 lab=hfb}
C {lab_pin.sym} 500 920 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 540 950 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 540 920 0 0 {name=l184 lab=vss}
C {sym/plvt.sym} 680 920 0 0 {name=N47 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 700 890 0 0 {name=l185 lab=hf}
C {lab_pin.sym} 660 920 0 0 {name=l186 lab=hfb}
C {lab_pin.sym} 700 950 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 700 920 0 0 {name=l188 lab=vdd}
C {sym/nlvt.sym} 840 920 0 0 {name=N48 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 860 890 0 0 {name=l189 lab=hf}
C {lab_pin.sym} 820 920 0 0 {name=l190 lab=hfb}
C {lab_pin.sym} 860 950 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 860 920 0 0 {name=l192 lab=vss}
T {arm delay, 1 fin at 40 nm into 2 fF: the counter clocks on fb ahead of the clock buffers, so arm must reach d after the edge that raised it} -700 1170 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 1240 0 0 {name=N49 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} -580 1210 0 0 {name=l193 lab=arm1}
C {lab_pin.sym} -620 1240 0 0 {name=l194 lab=arm}
C {lab_pin.sym} -580 1270 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} -580 1240 0 0 {name=l196 lab=vdd}
C {sym/nlvt.sym} -440 1240 0 0 {name=N50 model=nmos_lvt nfin=1 l=40n}
C {lab_pin.sym} -420 1210 0 0 {name=l197 lab=arm1}
C {lab_pin.sym} -460 1240 0 0 {name=l198 lab=arm}
C {lab_pin.sym} -420 1270 0 0 {name=l199 lab=vss}
C {lab_pin.sym} -420 1240 0 0 {name=l200 lab=vss}
C {sym/plvt.sym} -280 1240 0 0 {name=N51 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -260 1210 0 0 {name=l201 lab=armd}
C {lab_pin.sym} -300 1240 0 0 {name=l202 lab=arm1}
C {lab_pin.sym} -260 1270 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} -260 1240 0 0 {name=l204 lab=vdd}
C {sym/nlvt.sym} -120 1240 0 0 {name=N52 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -100 1210 0 0 {name=l205 lab=armd}
C {lab_pin.sym} -140 1240 0 0 {name=l206 lab=arm1}
C {lab_pin.sym} -100 1270 0 0 {name=l207 lab=vss}
C {lab_pin.sym} -100 1240 0 0 {name=l208 lab=vss}
T {stage 1, latch open while ck is low: x = nor(arm, cal, q); q in d makes the set sticky; ref side: dummy gate tied on} -700 1490 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 1560 0 0 {name=N53 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -580 1530 0 0 {name=l209 lab=sa_f}
C {lab_pin.sym} -620 1560 0 0 {name=l210 lab=armd}
C {lab_pin.sym} -580 1590 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} -580 1560 0 0 {name=l212 lab=vdd}
C {sym/plvt.sym} -440 1560 0 0 {name=N54 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -420 1530 0 0 {name=l213 lab=sb_f}
C {lab_pin.sym} -460 1560 0 0 {name=l214 lab=cal}
C {lab_pin.sym} -420 1590 0 0 {name=l215 lab=sa_f}
C {lab_pin.sym} -420 1560 0 0 {name=l216 lab=vdd}
C {sym/plvt.sym} -280 1560 0 0 {name=N55 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -260 1530 0 0 {name=l217 lab=sc_f}
C {lab_pin.sym} -300 1560 0 0 {name=l218 lab=dn}
C {lab_pin.sym} -260 1590 0 0 {name=l219 lab=sb_f}
C {lab_pin.sym} -260 1560 0 0 {name=l220 lab=vdd}
C {sym/plvt.sym} -120 1560 0 0 {name=N56 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -100 1530 0 0 {name=l221 lab=x_f}
C {lab_pin.sym} -140 1560 0 0 {name=l222 lab=ckf}
C {lab_pin.sym} -100 1590 0 0 {name=l223 lab=sc_f}
C {lab_pin.sym} -100 1560 0 0 {name=l224 lab=vdd}
C {sym/nlvt.sym} 40 1560 0 0 {name=N57 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 60 1530 0 0 {name=l225 lab=x_f}
C {lab_pin.sym} 20 1560 0 0 {name=l226 lab=armd}
C {lab_pin.sym} 60 1590 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 60 1560 0 0 {name=l228 lab=vss}
C {sym/nlvt.sym} 200 1560 0 0 {name=N58 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 220 1530 0 0 {name=l229 lab=x_f}
C {lab_pin.sym} 180 1560 0 0 {name=l230 lab=cal}
C {lab_pin.sym} 220 1590 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 220 1560 0 0 {name=l232 lab=vss}
C {sym/nlvt.sym} 360 1560 0 0 {name=N59 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 1530 0 0 {name=l233 lab=x_f}
C {lab_pin.sym} 340 1560 0 0 {name=l234 lab=dn}
C {lab_pin.sym} 380 1590 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 380 1560 0 0 {name=l236 lab=vss}
C {sym/plvt.sym} 520 1560 0 0 {name=N60 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 1530 0 0 {name=l237 lab=sa_r}
C {lab_pin.sym} 500 1560 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 540 1590 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 540 1560 0 0 {name=l240 lab=vdd}
C {sym/plvt.sym} 680 1560 0 0 {name=N61 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 700 1530 0 0 {name=l241 lab=sb_r}
C {lab_pin.sym} 660 1560 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 700 1590 0 0 {name=l243 lab=sa_r}
C {lab_pin.sym} 700 1560 0 0 {name=l244 lab=vdd}
C {sym/plvt.sym} 840 1560 0 0 {name=N62 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 1530 0 0 {name=l245 lab=sc_r}
C {lab_pin.sym} 820 1560 0 0 {name=l246 lab=up}
C {lab_pin.sym} 860 1590 0 0 {name=l247 lab=sb_r}
C {lab_pin.sym} 860 1560 0 0 {name=l248 lab=vdd}
C {sym/plvt.sym} 1000 1560 0 0 {name=N63 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1020 1530 0 0 {name=l249 lab=x_r}
C {lab_pin.sym} 980 1560 0 0 {name=l250 lab=ckr}
C {lab_pin.sym} 1020 1590 0 0 {name=l251 lab=sc_r}
C {lab_pin.sym} 1020 1560 0 0 {name=l252 lab=vdd}
C {sym/nlvt.sym} 1160 1560 0 0 {name=N64 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 1530 0 0 {name=l253 lab=x_r}
C {lab_pin.sym} 1140 1560 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 1180 1590 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1180 1560 0 0 {name=l256 lab=vss}
C {sym/nlvt.sym} -600 1690 0 0 {name=N65 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 1660 0 0 {name=l257 lab=x_r}
C {lab_pin.sym} -620 1690 0 0 {name=l258 lab=vss}
C {lab_pin.sym} -580 1720 0 0 {name=l259 lab=vss}
C {lab_pin.sym} -580 1690 0 0 {name=l260 lab=vss}
C {sym/nlvt.sym} -440 1690 0 0 {name=N66 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -420 1660 0 0 {name=l261 lab=x_r}
C {lab_pin.sym} -460 1690 0 0 {name=l262 lab=up}
C {lab_pin.sym} -420 1720 0 0 {name=l263 lab=vss}
C {lab_pin.sym} -420 1690 0 0 {name=l264 lab=vss}
T {stage 2, precharged y: evaluate 3 fins, reset nmos 2 fins sets t_rst} -700 1940 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 2010 0 0 {name=N67 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -580 1980 0 0 {name=l265 lab=py_f}
C {lab_pin.sym} -620 2010 0 0 {name=l266 lab=rsti}
C {lab_pin.sym} -580 2040 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} -580 2010 0 0 {name=l268 lab=vdd}
C {sym/plvt.sym} -440 2010 0 0 {name=N68 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -420 1980 0 0 {name=l269 lab=y_f}
C {lab_pin.sym} -460 2010 0 0 {name=l270 lab=ckf}
C {lab_pin.sym} -420 2040 0 0 {name=l271 lab=py_f}
C {lab_pin.sym} -420 2010 0 0 {name=l272 lab=vdd}
C {sym/nlvt.sym} -280 2010 0 0 {name=N69 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -260 1980 0 0 {name=l273 lab=y_f}
C {lab_pin.sym} -300 2010 0 0 {name=l274 lab=x_f}
C {lab_pin.sym} -260 2040 0 0 {name=l275 lab=ny_f}
C {lab_pin.sym} -260 2010 0 0 {name=l276 lab=vss}
C {sym/nlvt.sym} -120 2010 0 0 {name=N70 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -100 1980 0 0 {name=l277 lab=ny_f}
C {lab_pin.sym} -140 2010 0 0 {name=l278 lab=ckf}
C {lab_pin.sym} -100 2040 0 0 {name=l279 lab=vss}
C {lab_pin.sym} -100 2010 0 0 {name=l280 lab=vss}
C {sym/nlvt.sym} 40 2010 0 0 {name=N71 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 60 1980 0 0 {name=l281 lab=y_f}
C {lab_pin.sym} 20 2010 0 0 {name=l282 lab=rsti}
C {lab_pin.sym} 60 2040 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 60 2010 0 0 {name=l284 lab=vss}
C {sym/plvt.sym} 200 2010 0 0 {name=N72 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 220 1980 0 0 {name=l285 lab=py_r}
C {lab_pin.sym} 180 2010 0 0 {name=l286 lab=rsti}
C {lab_pin.sym} 220 2040 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 220 2010 0 0 {name=l288 lab=vdd}
C {sym/plvt.sym} 360 2010 0 0 {name=N73 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 1980 0 0 {name=l289 lab=y_r}
C {lab_pin.sym} 340 2010 0 0 {name=l290 lab=ckr}
C {lab_pin.sym} 380 2040 0 0 {name=l291 lab=py_r}
C {lab_pin.sym} 380 2010 0 0 {name=l292 lab=vdd}
C {sym/nlvt.sym} 520 2010 0 0 {name=N74 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 540 1980 0 0 {name=l293 lab=y_r}
C {lab_pin.sym} 500 2010 0 0 {name=l294 lab=x_r}
C {lab_pin.sym} 540 2040 0 0 {name=l295 lab=ny_r}
C {lab_pin.sym} 540 2010 0 0 {name=l296 lab=vss}
C {sym/nlvt.sym} 680 2010 0 0 {name=N75 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 700 1980 0 0 {name=l297 lab=ny_r}
C {lab_pin.sym} 660 2010 0 0 {name=l298 lab=ckr}
C {lab_pin.sym} 700 2040 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 700 2010 0 0 {name=l300 lab=vss}
C {sym/nlvt.sym} 840 2010 0 0 {name=N76 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 1980 0 0 {name=l301 lab=y_r}
C {lab_pin.sym} 820 2010 0 0 {name=l302 lab=rsti}
C {lab_pin.sym} 860 2040 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 860 2010 0 0 {name=l304 lab=vss}
T {stage 3: y on top, clock below, so no middle node follows a slow clock} -700 2260 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 2330 0 0 {name=N77 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -580 2300 0 0 {name=l305 lab=qb_f}
C {lab_pin.sym} -620 2330 0 0 {name=l306 lab=y_f}
C {lab_pin.sym} -580 2360 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} -580 2330 0 0 {name=l308 lab=vdd}
C {sym/nlvt.sym} -440 2330 0 0 {name=N78 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -420 2300 0 0 {name=l309 lab=qb_f}
C {lab_pin.sym} -460 2330 0 0 {name=l310 lab=y_f}
C {lab_pin.sym} -420 2360 0 0 {name=l311 lab=nq_f}
C {lab_pin.sym} -420 2330 0 0 {name=l312 lab=vss}
C {sym/nlvt.sym} -280 2330 0 0 {name=N79 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -260 2300 0 0 {name=l313 lab=nq_f}
C {lab_pin.sym} -300 2330 0 0 {name=l314 lab=ckf}
C {lab_pin.sym} -260 2360 0 0 {name=l315 lab=vss}
C {lab_pin.sym} -260 2330 0 0 {name=l316 lab=vss}
C {sym/plvt.sym} -120 2330 0 0 {name=N80 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -100 2300 0 0 {name=l317 lab=qb_r}
C {lab_pin.sym} -140 2330 0 0 {name=l318 lab=y_r}
C {lab_pin.sym} -100 2360 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} -100 2330 0 0 {name=l320 lab=vdd}
C {sym/nlvt.sym} 40 2330 0 0 {name=N81 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 60 2300 0 0 {name=l321 lab=qb_r}
C {lab_pin.sym} 20 2330 0 0 {name=l322 lab=y_r}
C {lab_pin.sym} 60 2360 0 0 {name=l323 lab=nq_r}
C {lab_pin.sym} 60 2330 0 0 {name=l324 lab=vss}
C {sym/nlvt.sym} 200 2330 0 0 {name=N82 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 220 2300 0 0 {name=l325 lab=nq_r}
C {lab_pin.sym} 180 2330 0 0 {name=l326 lab=ckr}
C {lab_pin.sym} 220 2360 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 220 2330 0 0 {name=l328 lab=vss}
T {qb keepers (1 fin, 40 nm), off once the output rises; nq precharged while ck is low: both sit at vdd before every edge, whatever came before} -700 2580 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 2650 0 0 {name=N83 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} -580 2620 0 0 {name=l329 lab=qb_r}
C {lab_pin.sym} -620 2650 0 0 {name=l330 lab=up}
C {lab_pin.sym} -580 2680 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} -580 2650 0 0 {name=l332 lab=vdd}
C {sym/plvt.sym} -440 2650 0 0 {name=N84 model=pmos_lvt nfin=1 l=40n}
C {lab_pin.sym} -420 2620 0 0 {name=l333 lab=qb_f}
C {lab_pin.sym} -460 2650 0 0 {name=l334 lab=dn}
C {lab_pin.sym} -420 2680 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} -420 2650 0 0 {name=l336 lab=vdd}
C {sym/plvt.sym} -280 2650 0 0 {name=N85 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -260 2620 0 0 {name=l337 lab=nq_r}
C {lab_pin.sym} -300 2650 0 0 {name=l338 lab=ckr}
C {lab_pin.sym} -260 2680 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} -260 2650 0 0 {name=l340 lab=vdd}
C {sym/plvt.sym} -120 2650 0 0 {name=N86 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -100 2620 0 0 {name=l341 lab=nq_f}
C {lab_pin.sym} -140 2650 0 0 {name=l342 lab=ckf}
C {lab_pin.sym} -100 2680 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} -100 2650 0 0 {name=l344 lab=vdd}
T {outputs: up/dn 3 fins, upb/dnb 2 fins (pump switches)} -700 2900 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 2970 0 0 {name=N87 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -580 2940 0 0 {name=l345 lab=dn}
C {lab_pin.sym} -620 2970 0 0 {name=l346 lab=qb_f}
C {lab_pin.sym} -580 3000 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} -580 2970 0 0 {name=l348 lab=vdd}
C {sym/nlvt.sym} -440 2970 0 0 {name=N88 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} -420 2940 0 0 {name=l349 lab=dn}
C {lab_pin.sym} -460 2970 0 0 {name=l350 lab=qb_f}
C {lab_pin.sym} -420 3000 0 0 {name=l351 lab=vss}
C {lab_pin.sym} -420 2970 0 0 {name=l352 lab=vss}
C {sym/plvt.sym} -280 2970 0 0 {name=N89 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -260 2940 0 0 {name=l353 lab=dnb}
C {lab_pin.sym} -300 2970 0 0 {name=l354 lab=dn}
C {lab_pin.sym} -260 3000 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} -260 2970 0 0 {name=l356 lab=vdd}
C {sym/nlvt.sym} -120 2970 0 0 {name=N90 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -100 2940 0 0 {name=l357 lab=dnb}
C {lab_pin.sym} -140 2970 0 0 {name=l358 lab=dn}
C {lab_pin.sym} -100 3000 0 0 {name=l359 lab=vss}
C {lab_pin.sym} -100 2970 0 0 {name=l360 lab=vss}
C {sym/plvt.sym} 40 2970 0 0 {name=N91 model=pmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 60 2940 0 0 {name=l361 lab=up}
C {lab_pin.sym} 20 2970 0 0 {name=l362 lab=qb_r}
C {lab_pin.sym} 60 3000 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 60 2970 0 0 {name=l364 lab=vdd}
C {sym/nlvt.sym} 200 2970 0 0 {name=N92 model=nmos_lvt nfin=3 l=20n}
C {lab_pin.sym} 220 2940 0 0 {name=l365 lab=up}
C {lab_pin.sym} 180 2970 0 0 {name=l366 lab=qb_r}
C {lab_pin.sym} 220 3000 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 220 2970 0 0 {name=l368 lab=vss}
C {sym/plvt.sym} 360 2970 0 0 {name=N93 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 2940 0 0 {name=l369 lab=upb}
C {lab_pin.sym} 340 2970 0 0 {name=l370 lab=up}
C {lab_pin.sym} 380 3000 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 380 2970 0 0 {name=l372 lab=vdd}
C {sym/nlvt.sym} 520 2970 0 0 {name=N94 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 2940 0 0 {name=l373 lab=upb}
C {lab_pin.sym} 500 2970 0 0 {name=l374 lab=up}
C {lab_pin.sym} 540 3000 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 540 2970 0 0 {name=l376 lab=vss}
T {reset: rsti = up & dn | rst, 2 fins} -700 3220 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 3290 0 0 {name=N95 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -580 3260 0 0 {name=l377 lab=nd}
C {lab_pin.sym} -620 3290 0 0 {name=l378 lab=up}
C {lab_pin.sym} -580 3320 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} -580 3290 0 0 {name=l380 lab=vdd}
C {sym/plvt.sym} -440 3290 0 0 {name=N96 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -420 3260 0 0 {name=l381 lab=nd}
C {lab_pin.sym} -460 3290 0 0 {name=l382 lab=dn}
C {lab_pin.sym} -420 3320 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} -420 3290 0 0 {name=l384 lab=vdd}
C {sym/nlvt.sym} -280 3290 0 0 {name=N97 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -260 3260 0 0 {name=l385 lab=nd}
C {lab_pin.sym} -300 3290 0 0 {name=l386 lab=up}
C {lab_pin.sym} -260 3320 0 0 {name=l387 lab=nd_m}
C {lab_pin.sym} -260 3290 0 0 {name=l388 lab=vss}
C {sym/nlvt.sym} -120 3290 0 0 {name=N98 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -100 3260 0 0 {name=l389 lab=nd_m}
C {lab_pin.sym} -140 3290 0 0 {name=l390 lab=dn}
C {lab_pin.sym} -100 3320 0 0 {name=l391 lab=vss}
C {lab_pin.sym} -100 3290 0 0 {name=l392 lab=vss}
C {sym/plvt.sym} 40 3290 0 0 {name=N99 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 60 3260 0 0 {name=l393 lab=rstb}
C {lab_pin.sym} 20 3290 0 0 {name=l394 lab=rst}
C {lab_pin.sym} 60 3320 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 60 3290 0 0 {name=l396 lab=vdd}
C {sym/nlvt.sym} 200 3290 0 0 {name=N100 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 220 3260 0 0 {name=l397 lab=rstb}
C {lab_pin.sym} 180 3290 0 0 {name=l398 lab=rst}
C {lab_pin.sym} 220 3320 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 220 3290 0 0 {name=l400 lab=vss}
C {sym/plvt.sym} 360 3290 0 0 {name=N101 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 380 3260 0 0 {name=l401 lab=rsti}
C {lab_pin.sym} 340 3290 0 0 {name=l402 lab=nd}
C {lab_pin.sym} 380 3320 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 380 3290 0 0 {name=l404 lab=vdd}
C {sym/plvt.sym} 520 3290 0 0 {name=N102 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 540 3260 0 0 {name=l405 lab=rsti}
C {lab_pin.sym} 500 3290 0 0 {name=l406 lab=rstb}
C {lab_pin.sym} 540 3320 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 540 3290 0 0 {name=l408 lab=vdd}
C {sym/nlvt.sym} 680 3290 0 0 {name=N103 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 700 3260 0 0 {name=l409 lab=rsti}
C {lab_pin.sym} 660 3290 0 0 {name=l410 lab=nd}
C {lab_pin.sym} 700 3320 0 0 {name=l411 lab=rs_m}
C {lab_pin.sym} 700 3290 0 0 {name=l412 lab=vss}
C {sym/nlvt.sym} 840 3290 0 0 {name=N104 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 860 3260 0 0 {name=l413 lab=rs_m}
C {lab_pin.sym} 820 3290 0 0 {name=l414 lab=rstb}
C {lab_pin.sym} 860 3320 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 860 3290 0 0 {name=l416 lab=vss}
T {window flags: upb/dnb delayed by w + t_rst (1 fin into 1 fF), pass gate open while the later output is high, clocked feedback} -700 3540 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 3610 0 0 {name=N105 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 3580 0 0 {name=l417 lab=dd_l}
C {lab_pin.sym} -620 3610 0 0 {name=l418 lab=upb}
C {lab_pin.sym} -580 3640 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} -580 3610 0 0 {name=l420 lab=vdd}
C {sym/nlvt.sym} -440 3610 0 0 {name=N106 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -420 3580 0 0 {name=l421 lab=dd_l}
C {lab_pin.sym} -460 3610 0 0 {name=l422 lab=upb}
C {lab_pin.sym} -420 3640 0 0 {name=l423 lab=vss}
C {lab_pin.sym} -420 3610 0 0 {name=l424 lab=vss}
C {sym/plvt.sym} -280 3610 0 0 {name=N107 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -260 3580 0 0 {name=l425 lab=dl_l}
C {lab_pin.sym} -300 3610 0 0 {name=l426 lab=dd_l}
C {lab_pin.sym} -260 3640 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} -260 3610 0 0 {name=l428 lab=vdd}
C {sym/nlvt.sym} -120 3610 0 0 {name=N108 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -100 3580 0 0 {name=l429 lab=dl_l}
C {lab_pin.sym} -140 3610 0 0 {name=l430 lab=dd_l}
C {lab_pin.sym} -100 3640 0 0 {name=l431 lab=vss}
C {lab_pin.sym} -100 3610 0 0 {name=l432 lab=vss}
C {sym/nlvt.sym} 40 3610 0 0 {name=N109 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 60 3580 0 0 {name=l433 lab=m_l}
C {lab_pin.sym} 20 3610 0 0 {name=l434 lab=dn}
C {lab_pin.sym} 60 3640 0 0 {name=l435 lab=dl_l}
C {lab_pin.sym} 60 3610 0 0 {name=l436 lab=vss}
C {sym/plvt.sym} 200 3610 0 0 {name=N110 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 220 3580 0 0 {name=l437 lab=m_l}
C {lab_pin.sym} 180 3610 0 0 {name=l438 lab=dnb}
C {lab_pin.sym} 220 3640 0 0 {name=l439 lab=dl_l}
C {lab_pin.sym} 220 3610 0 0 {name=l440 lab=vdd}
C {sym/plvt.sym} 360 3610 0 0 {name=N111 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 3580 0 0 {name=l441 lab=late}
C {lab_pin.sym} 340 3610 0 0 {name=l442 lab=m_l}
C {lab_pin.sym} 380 3640 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 380 3610 0 0 {name=l444 lab=vdd}
C {sym/nlvt.sym} 520 3610 0 0 {name=N112 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 3580 0 0 {name=l445 lab=late}
C {lab_pin.sym} 500 3610 0 0 {name=l446 lab=m_l}
C {lab_pin.sym} 540 3640 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 540 3610 0 0 {name=l448 lab=vss}
C {sym/plvt.sym} 680 3610 0 0 {name=N113 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 700 3580 0 0 {name=l449 lab=kp_l}
C {lab_pin.sym} 660 3610 0 0 {name=l450 lab=dn}
C {lab_pin.sym} 700 3640 0 0 {name=l451 lab=vdd}
C {lab_pin.sym} 700 3610 0 0 {name=l452 lab=vdd}
C {sym/plvt.sym} 840 3610 0 0 {name=N114 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 860 3580 0 0 {name=l453 lab=m_l}
C {lab_pin.sym} 820 3610 0 0 {name=l454 lab=late}
C {lab_pin.sym} 860 3640 0 0 {name=l455 lab=kp_l}
C {lab_pin.sym} 860 3610 0 0 {name=l456 lab=vdd}
C {sym/nlvt.sym} 1000 3610 0 0 {name=N115 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 3580 0 0 {name=l457 lab=m_l}
C {lab_pin.sym} 980 3610 0 0 {name=l458 lab=late}
C {lab_pin.sym} 1020 3640 0 0 {name=l459 lab=kn_l}
C {lab_pin.sym} 1020 3610 0 0 {name=l460 lab=vss}
C {sym/nlvt.sym} 1160 3610 0 0 {name=N116 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 3580 0 0 {name=l461 lab=kn_l}
C {lab_pin.sym} 1140 3610 0 0 {name=l462 lab=dnb}
C {lab_pin.sym} 1180 3640 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 1180 3610 0 0 {name=l464 lab=vss}
C {sym/plvt.sym} -600 3740 0 0 {name=N117 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 3710 0 0 {name=l465 lab=dd_e}
C {lab_pin.sym} -620 3740 0 0 {name=l466 lab=dnb}
C {lab_pin.sym} -580 3770 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} -580 3740 0 0 {name=l468 lab=vdd}
C {sym/nlvt.sym} -440 3740 0 0 {name=N118 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -420 3710 0 0 {name=l469 lab=dd_e}
C {lab_pin.sym} -460 3740 0 0 {name=l470 lab=dnb}
C {lab_pin.sym} -420 3770 0 0 {name=l471 lab=vss}
C {lab_pin.sym} -420 3740 0 0 {name=l472 lab=vss}
C {sym/plvt.sym} -280 3740 0 0 {name=N119 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -260 3710 0 0 {name=l473 lab=dl_e}
C {lab_pin.sym} -300 3740 0 0 {name=l474 lab=dd_e}
C {lab_pin.sym} -260 3770 0 0 {name=l475 lab=vdd}
C {lab_pin.sym} -260 3740 0 0 {name=l476 lab=vdd}
C {sym/nlvt.sym} -120 3740 0 0 {name=N120 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -100 3710 0 0 {name=l477 lab=dl_e}
C {lab_pin.sym} -140 3740 0 0 {name=l478 lab=dd_e}
C {lab_pin.sym} -100 3770 0 0 {name=l479 lab=vss}
C {lab_pin.sym} -100 3740 0 0 {name=l480 lab=vss}
C {sym/nlvt.sym} 40 3740 0 0 {name=N121 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 60 3710 0 0 {name=l481 lab=m_e}
C {lab_pin.sym} 20 3740 0 0 {name=l482 lab=up}
C {lab_pin.sym} 60 3770 0 0 {name=l483 lab=dl_e}
C {lab_pin.sym} 60 3740 0 0 {name=l484 lab=vss}
C {sym/plvt.sym} 200 3740 0 0 {name=N122 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 220 3710 0 0 {name=l485 lab=m_e}
C {lab_pin.sym} 180 3740 0 0 {name=l486 lab=upb}
C {lab_pin.sym} 220 3770 0 0 {name=l487 lab=dl_e}
C {lab_pin.sym} 220 3740 0 0 {name=l488 lab=vdd}
C {sym/plvt.sym} 360 3740 0 0 {name=N123 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 380 3710 0 0 {name=l489 lab=early}
C {lab_pin.sym} 340 3740 0 0 {name=l490 lab=m_e}
C {lab_pin.sym} 380 3770 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 380 3740 0 0 {name=l492 lab=vdd}
C {sym/nlvt.sym} 520 3740 0 0 {name=N124 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 540 3710 0 0 {name=l493 lab=early}
C {lab_pin.sym} 500 3740 0 0 {name=l494 lab=m_e}
C {lab_pin.sym} 540 3770 0 0 {name=l495 lab=vss}
C {lab_pin.sym} 540 3740 0 0 {name=l496 lab=vss}
C {sym/plvt.sym} 680 3740 0 0 {name=N125 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 700 3710 0 0 {name=l497 lab=kp_e}
C {lab_pin.sym} 660 3740 0 0 {name=l498 lab=up}
C {lab_pin.sym} 700 3770 0 0 {name=l499 lab=vdd}
C {lab_pin.sym} 700 3740 0 0 {name=l500 lab=vdd}
C {sym/plvt.sym} 840 3740 0 0 {name=N126 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 860 3710 0 0 {name=l501 lab=m_e}
C {lab_pin.sym} 820 3740 0 0 {name=l502 lab=early}
C {lab_pin.sym} 860 3770 0 0 {name=l503 lab=kp_e}
C {lab_pin.sym} 860 3740 0 0 {name=l504 lab=vdd}
C {sym/nlvt.sym} 1000 3740 0 0 {name=N127 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1020 3710 0 0 {name=l505 lab=m_e}
C {lab_pin.sym} 980 3740 0 0 {name=l506 lab=early}
C {lab_pin.sym} 1020 3770 0 0 {name=l507 lab=kn_e}
C {lab_pin.sym} 1020 3740 0 0 {name=l508 lab=vss}
C {sym/nlvt.sym} 1160 3740 0 0 {name=N128 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1180 3710 0 0 {name=l509 lab=kn_e}
C {lab_pin.sym} 1140 3740 0 0 {name=l510 lab=upb}
C {lab_pin.sym} 1180 3770 0 0 {name=l511 lab=vss}
C {lab_pin.sym} 1180 3740 0 0 {name=l512 lab=vss}
T {rst clears both flags} -700 3990 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 4060 0 0 {name=N129 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 4030 0 0 {name=l513 lab=late}
C {lab_pin.sym} -620 4060 0 0 {name=l514 lab=rst}
C {lab_pin.sym} -580 4090 0 0 {name=l515 lab=vss}
C {lab_pin.sym} -580 4060 0 0 {name=l516 lab=vss}
C {sym/nlvt.sym} -440 4060 0 0 {name=N130 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -420 4030 0 0 {name=l517 lab=early}
C {lab_pin.sym} -460 4060 0 0 {name=l518 lab=rst}
C {lab_pin.sym} -420 4090 0 0 {name=l519 lab=vss}
C {lab_pin.sym} -420 4060 0 0 {name=l520 lab=vss}
T {flag and arm delay caps, then one wire load on every inner net and output} -700 4310 0 0 0.2 0.2 {}
C {capa.sym} -600 4380 0 0 {name=C1 m=1 value="\{0.7f*kc\}"}
C {lab_pin.sym} -600 4350 0 0 {name=l521 lab=dd_l}
C {lab_pin.sym} -600 4410 0 0 {name=l522 lab=vss}
C {capa.sym} -500 4380 0 0 {name=C2 m=1 value="\{0.7f*kc\}"}
C {lab_pin.sym} -500 4350 0 0 {name=l523 lab=dd_e}
C {lab_pin.sym} -500 4410 0 0 {name=l524 lab=vss}
C {capa.sym} -400 4380 0 0 {name=C3 m=1 value="\{2f*kc\}"}
C {lab_pin.sym} -400 4350 0 0 {name=l525 lab=arm1}
C {lab_pin.sym} -400 4410 0 0 {name=l526 lab=vss}
C {capa.sym} -300 4380 0 0 {name=C4 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 4350 0 0 {name=l527 lab=tr}
C {lab_pin.sym} -300 4410 0 0 {name=l528 lab=vss}
C {capa.sym} -200 4380 0 0 {name=C5 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -200 4350 0 0 {name=l529 lab=ckr}
C {lab_pin.sym} -200 4410 0 0 {name=l530 lab=vss}
C {capa.sym} -100 4380 0 0 {name=C6 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -100 4350 0 0 {name=l531 lab=tf}
C {lab_pin.sym} -100 4410 0 0 {name=l532 lab=vss}
C {capa.sym} 0 4380 0 0 {name=C7 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 0 4350 0 0 {name=l533 lab=ckf}
C {lab_pin.sym} 0 4410 0 0 {name=l534 lab=vss}
C {capa.sym} 100 4380 0 0 {name=C8 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 100 4350 0 0 {name=l535 lab=sr0}
C {lab_pin.sym} 100 4410 0 0 {name=l536 lab=vss}
C {capa.sym} 200 4380 0 0 {name=C9 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 200 4350 0 0 {name=l537 lab=sr1}
C {lab_pin.sym} 200 4410 0 0 {name=l538 lab=vss}
C {capa.sym} 300 4380 0 0 {name=C10 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 300 4350 0 0 {name=l539 lab=sr2}
C {lab_pin.sym} 300 4410 0 0 {name=l540 lab=vss}
C {capa.sym} 400 4380 0 0 {name=C11 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 400 4350 0 0 {name=l541 lab=sr3}
C {lab_pin.sym} 400 4410 0 0 {name=l542 lab=vss}
C {capa.sym} 500 4380 0 0 {name=C12 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 500 4350 0 0 {name=l543 lab=sr4}
C {lab_pin.sym} 500 4410 0 0 {name=l544 lab=vss}
C {capa.sym} 600 4380 0 0 {name=C13 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 600 4350 0 0 {name=l545 lab=sf0}
C {lab_pin.sym} 600 4410 0 0 {name=l546 lab=vss}
C {capa.sym} 700 4380 0 0 {name=C14 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 700 4350 0 0 {name=l547 lab=sf1}
C {lab_pin.sym} 700 4410 0 0 {name=l548 lab=vss}
C {capa.sym} 800 4380 0 0 {name=C15 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 800 4350 0 0 {name=l549 lab=sf2}
C {lab_pin.sym} 800 4410 0 0 {name=l550 lab=vss}
C {capa.sym} 900 4380 0 0 {name=C16 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 900 4350 0 0 {name=l551 lab=sf3}
C {lab_pin.sym} 900 4410 0 0 {name=l552 lab=vss}
C {capa.sym} 1000 4380 0 0 {name=C17 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 1000 4350 0 0 {name=l553 lab=sf4}
C {lab_pin.sym} 1000 4410 0 0 {name=l554 lab=vss}
C {capa.sym} 1100 4380 0 0 {name=C18 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 1100 4350 0 0 {name=l555 lab=hr}
C {lab_pin.sym} 1100 4410 0 0 {name=l556 lab=vss}
C {capa.sym} 1200 4380 0 0 {name=C19 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 1200 4350 0 0 {name=l557 lab=calb}
C {lab_pin.sym} 1200 4410 0 0 {name=l558 lab=vss}
C {capa.sym} 1300 4380 0 0 {name=C20 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 1300 4350 0 0 {name=l559 lab=hf}
C {lab_pin.sym} 1300 4410 0 0 {name=l560 lab=vss}
C {capa.sym} -600 4480 0 0 {name=C21 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -600 4450 0 0 {name=l561 lab=hfb}
C {lab_pin.sym} -600 4510 0 0 {name=l562 lab=vss}
C {capa.sym} -500 4480 0 0 {name=C22 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -500 4450 0 0 {name=l563 lab=arm1}
C {lab_pin.sym} -500 4510 0 0 {name=l564 lab=vss}
C {capa.sym} -400 4480 0 0 {name=C23 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -400 4450 0 0 {name=l565 lab=armd}
C {lab_pin.sym} -400 4510 0 0 {name=l566 lab=vss}
C {capa.sym} -300 4480 0 0 {name=C24 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 4450 0 0 {name=l567 lab=sa_f}
C {lab_pin.sym} -300 4510 0 0 {name=l568 lab=vss}
C {capa.sym} -200 4480 0 0 {name=C25 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -200 4450 0 0 {name=l569 lab=sb_f}
C {lab_pin.sym} -200 4510 0 0 {name=l570 lab=vss}
C {capa.sym} -100 4480 0 0 {name=C26 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -100 4450 0 0 {name=l571 lab=sc_f}
C {lab_pin.sym} -100 4510 0 0 {name=l572 lab=vss}
C {capa.sym} 0 4480 0 0 {name=C27 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 0 4450 0 0 {name=l573 lab=x_f}
C {lab_pin.sym} 0 4510 0 0 {name=l574 lab=vss}
C {capa.sym} 100 4480 0 0 {name=C28 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 100 4450 0 0 {name=l575 lab=sa_r}
C {lab_pin.sym} 100 4510 0 0 {name=l576 lab=vss}
C {capa.sym} 200 4480 0 0 {name=C29 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 200 4450 0 0 {name=l577 lab=sb_r}
C {lab_pin.sym} 200 4510 0 0 {name=l578 lab=vss}
C {capa.sym} 300 4480 0 0 {name=C30 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 300 4450 0 0 {name=l579 lab=sc_r}
C {lab_pin.sym} 300 4510 0 0 {name=l580 lab=vss}
C {capa.sym} 400 4480 0 0 {name=C31 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 400 4450 0 0 {name=l581 lab=x_r}
C {lab_pin.sym} 400 4510 0 0 {name=l582 lab=vss}
C {capa.sym} 500 4480 0 0 {name=C32 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 500 4450 0 0 {name=l583 lab=py_f}
C {lab_pin.sym} 500 4510 0 0 {name=l584 lab=vss}
C {capa.sym} 600 4480 0 0 {name=C33 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 600 4450 0 0 {name=l585 lab=rsti}
C {lab_pin.sym} 600 4510 0 0 {name=l586 lab=vss}
C {capa.sym} 700 4480 0 0 {name=C34 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 700 4450 0 0 {name=l587 lab=y_f}
C {lab_pin.sym} 700 4510 0 0 {name=l588 lab=vss}
C {capa.sym} 800 4480 0 0 {name=C35 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 800 4450 0 0 {name=l589 lab=ny_f}
C {lab_pin.sym} 800 4510 0 0 {name=l590 lab=vss}
C {capa.sym} 900 4480 0 0 {name=C36 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 900 4450 0 0 {name=l591 lab=py_r}
C {lab_pin.sym} 900 4510 0 0 {name=l592 lab=vss}
C {capa.sym} 1000 4480 0 0 {name=C37 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 1000 4450 0 0 {name=l593 lab=y_r}
C {lab_pin.sym} 1000 4510 0 0 {name=l594 lab=vss}
C {capa.sym} 1100 4480 0 0 {name=C38 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 1100 4450 0 0 {name=l595 lab=ny_r}
C {lab_pin.sym} 1100 4510 0 0 {name=l596 lab=vss}
C {capa.sym} 1200 4480 0 0 {name=C39 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 1200 4450 0 0 {name=l597 lab=qb_f}
C {lab_pin.sym} 1200 4510 0 0 {name=l598 lab=vss}
C {capa.sym} 1300 4480 0 0 {name=C40 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 1300 4450 0 0 {name=l599 lab=nq_f}
C {lab_pin.sym} 1300 4510 0 0 {name=l600 lab=vss}
C {capa.sym} -600 4580 0 0 {name=C41 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -600 4550 0 0 {name=l601 lab=qb_r}
C {lab_pin.sym} -600 4610 0 0 {name=l602 lab=vss}
C {capa.sym} -500 4580 0 0 {name=C42 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -500 4550 0 0 {name=l603 lab=nq_r}
C {lab_pin.sym} -500 4610 0 0 {name=l604 lab=vss}
C {capa.sym} -400 4580 0 0 {name=C43 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -400 4550 0 0 {name=l605 lab=nd}
C {lab_pin.sym} -400 4610 0 0 {name=l606 lab=vss}
C {capa.sym} -300 4580 0 0 {name=C44 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 4550 0 0 {name=l607 lab=nd_m}
C {lab_pin.sym} -300 4610 0 0 {name=l608 lab=vss}
C {capa.sym} -200 4580 0 0 {name=C45 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -200 4550 0 0 {name=l609 lab=rstb}
C {lab_pin.sym} -200 4610 0 0 {name=l610 lab=vss}
C {capa.sym} -100 4580 0 0 {name=C46 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -100 4550 0 0 {name=l611 lab=rs_m}
C {lab_pin.sym} -100 4610 0 0 {name=l612 lab=vss}
C {capa.sym} 0 4580 0 0 {name=C47 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 0 4550 0 0 {name=l613 lab=dd_l}
C {lab_pin.sym} 0 4610 0 0 {name=l614 lab=vss}
C {capa.sym} 100 4580 0 0 {name=C48 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 100 4550 0 0 {name=l615 lab=dl_l}
C {lab_pin.sym} 100 4610 0 0 {name=l616 lab=vss}
C {capa.sym} 200 4580 0 0 {name=C49 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 200 4550 0 0 {name=l617 lab=m_l}
C {lab_pin.sym} 200 4610 0 0 {name=l618 lab=vss}
C {capa.sym} 300 4580 0 0 {name=C50 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 300 4550 0 0 {name=l619 lab=kp_l}
C {lab_pin.sym} 300 4610 0 0 {name=l620 lab=vss}
C {capa.sym} 400 4580 0 0 {name=C51 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 400 4550 0 0 {name=l621 lab=kn_l}
C {lab_pin.sym} 400 4610 0 0 {name=l622 lab=vss}
C {capa.sym} 500 4580 0 0 {name=C52 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 500 4550 0 0 {name=l623 lab=dd_e}
C {lab_pin.sym} 500 4610 0 0 {name=l624 lab=vss}
C {capa.sym} 600 4580 0 0 {name=C53 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 600 4550 0 0 {name=l625 lab=dl_e}
C {lab_pin.sym} 600 4610 0 0 {name=l626 lab=vss}
C {capa.sym} 700 4580 0 0 {name=C54 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 700 4550 0 0 {name=l627 lab=m_e}
C {lab_pin.sym} 700 4610 0 0 {name=l628 lab=vss}
C {capa.sym} 800 4580 0 0 {name=C55 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 800 4550 0 0 {name=l629 lab=kp_e}
C {lab_pin.sym} 800 4610 0 0 {name=l630 lab=vss}
C {capa.sym} 900 4580 0 0 {name=C56 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 900 4550 0 0 {name=l631 lab=kn_e}
C {lab_pin.sym} 900 4610 0 0 {name=l632 lab=vss}
C {capa.sym} 1000 4580 0 0 {name=C57 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 1000 4550 0 0 {name=l633 lab=up}
C {lab_pin.sym} 1000 4610 0 0 {name=l634 lab=vss}
C {capa.sym} 1100 4580 0 0 {name=C58 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 1100 4550 0 0 {name=l635 lab=dn}
C {lab_pin.sym} 1100 4610 0 0 {name=l636 lab=vss}
C {capa.sym} 1200 4580 0 0 {name=C59 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 1200 4550 0 0 {name=l637 lab=upb}
C {lab_pin.sym} 1200 4610 0 0 {name=l638 lab=vss}
C {capa.sym} 1300 4580 0 0 {name=C60 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 1300 4550 0 0 {name=l639 lab=dnb}
C {lab_pin.sym} 1300 4610 0 0 {name=l640 lab=vss}
C {capa.sym} -600 4680 0 0 {name=C61 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -600 4650 0 0 {name=l641 lab=late}
C {lab_pin.sym} -600 4710 0 0 {name=l642 lab=vss}
C {capa.sym} -500 4680 0 0 {name=C62 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -500 4650 0 0 {name=l643 lab=early}
C {lab_pin.sym} -500 4710 0 0 {name=l644 lab=vss}
