v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dstage: one stage of the oscillator's delay line (vreg domain, 0.55 V): a partly starved inverter
with switched band loads. Ns = 4 stages per half (even: the line is non-inverting).
Tuning: only the falling output edge is starved, and vctrl steers only part of its current (N3);
a fixed bias device (N4, gate at vreg) carries the rest, so g = d ln T / d vctrl stays near -1.5/V
(higher vctrl = faster) instead of the 3-15/V of a fully starved stage.
Band: b2 b1 b0 are vdd-level bits (0 / 0.7 V). Each bit drives source and drain of an nmos gate
capacitor on out: bit = 0 turns its load on, bit = 1 off. Weights 1:2:4 (3/6/12 fins, l 220n):
the code is decoded in the devices' sizes, with no switch or floating node on out.
Code 0 = all loads on = slowest band; code 7 = no load = fastest band.
Ports: in out vctrl b2 b1 b0 vreg vss, as planned. 7 devices.} -560 -600 0 0 0.25 0.25 {}
C {ipin.sym} -700 -200 0 0 {name=p1 lab=in}
C {opin.sym} 900 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -700 -120 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -700 -80 0 0 {name=p4 lab=b2}
C {ipin.sym} -700 -40 0 0 {name=p5 lab=b1}
C {ipin.sym} -700 0 0 0 {name=p6 lab=b0}
C {iopin.sym} 900 40 0 0 {name=p7 lab=vreg}
C {iopin.sym} 900 80 0 0 {name=p8 lab=vss}
T {Inverter: pmos 6 fins, unstarved (rising edges are the fixed part); nmos 6 fins into the starved foot ns.} -500 -60 0 0 0.2 0.2 {}
C {sym/plvt.sym} -400 40 0 0 {name=N1 model=pmos_lvt nfin=6 l=20n}
C {lab_pin.sym} -380 10 0 0 {name=l1 lab=out}
C {lab_pin.sym} -420 40 0 0 {name=l2 lab=in}
C {lab_pin.sym} -380 70 0 0 {name=l3 lab=vreg}
C {lab_pin.sym} -380 40 0 0 {name=l4 lab=vreg}
C {sym/nlvt.sym} -240 40 0 0 {name=N2 model=nmos_lvt nfin=6 l=20n}
C {lab_pin.sym} -220 10 0 0 {name=l5 lab=out}
C {lab_pin.sym} -260 40 0 0 {name=l6 lab=in}
C {lab_pin.sym} -220 70 0 0 {name=l7 lab=ns}
C {lab_pin.sym} -220 40 0 0 {name=l8 lab=vss}
T {Foot: N3 gate vctrl, 4 fins, carries the tuned part; N4 gate vreg, 2 fins, the fixed part. 4:2 gives g = 1.5-2.3/V at vmid over the bands (2.05/V, K 0.34 in the 4 GHz band, tt); N4 at 3 fins moved the 4 GHz band off vmid. l 40n: less flicker and mismatch in the current that times the edge.} -500 140 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -400 240 0 0 {name=N3 model=nmos_lvt nfin=4 l=40n}
C {lab_pin.sym} -380 210 0 0 {name=l9 lab=ns}
C {lab_pin.sym} -420 240 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} -380 270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -380 240 0 0 {name=l12 lab=vss}
C {sym/nlvt.sym} -240 240 0 0 {name=N4 model=nmos_lvt nfin=2 l=40n}
C {lab_pin.sym} -220 210 0 0 {name=l13 lab=ns}
C {lab_pin.sym} -260 240 0 0 {name=l14 lab=vreg}
C {lab_pin.sym} -220 270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -220 240 0 0 {name=l16 lab=vss}
T {Band loads, gate = out, source = drain = bit: 3/6/12 fins at l 220n add about 18/36/71 ps of T/2 at vmid, tt (binary weights: the steps run 1.10 at the slow end to 1.26 at the fast end; all on = code 0 = 2.09 GHz at vlo, none = code 7 = 8.2 GHz at vhi).} -500 340 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -400 440 0 0 {name=N5 model=nmos_lvt nfin=3 l=220n}
C {lab_pin.sym} -380 410 0 0 {name=l17 lab=b0}
C {lab_pin.sym} -420 440 0 0 {name=l18 lab=out}
C {lab_pin.sym} -380 470 0 0 {name=l19 lab=b0}
C {lab_pin.sym} -380 440 0 0 {name=l20 lab=vss}
C {sym/nlvt.sym} -240 440 0 0 {name=N6 model=nmos_lvt nfin=6 l=220n}
C {lab_pin.sym} -220 410 0 0 {name=l21 lab=b1}
C {lab_pin.sym} -260 440 0 0 {name=l22 lab=out}
C {lab_pin.sym} -220 470 0 0 {name=l23 lab=b1}
C {lab_pin.sym} -220 440 0 0 {name=l24 lab=vss}
C {sym/nlvt.sym} -80 440 0 0 {name=N7 model=nmos_lvt nfin=12 l=220n}
C {lab_pin.sym} -60 410 0 0 {name=l25 lab=b2}
C {lab_pin.sym} -100 440 0 0 {name=l26 lab=out}
C {lab_pin.sym} -60 470 0 0 {name=l27 lab=b2}
C {lab_pin.sym} -60 440 0 0 {name=l28 lab=vss}
T {Wire loads: one unit (0.15 fF x wire_k x kc) on each net of the cell that is not a supply or an input.} -500 540 0 0 0.2 0.2 {}
C {capa.sym} -400 640 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -400 610 0 0 {name=l29 lab=out}
C {lab_pin.sym} -400 670 0 0 {name=l30 lab=vss}
C {capa.sym} -320 640 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -320 610 0 0 {name=l31 lab=ns}
C {lab_pin.sym} -320 670 0 0 {name=l32 lab=vss}
