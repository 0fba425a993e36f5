* edgecnt, stand-in for run 1 of the loop: arm and clr only (a rises once a run: nothing to count)
* fitted by benches/settle.py (.param e_d0 e_w): clr's delay from g's rise and its width
* g enters linearly and no edge inside is faster than about 10 ps, as in ghalf_run1.spice
.subckt edgecnt ck g rst arm clr vdd vss
* four flops' clock inputs, as the top's copy on the ref side
Xck ck vdd vss ckrep
* clr: a pulse at g's rise, or the hold latch set by rst and cleared by that pulse
Bgt gt vss V = v(g)/v(vdd)
R1 gt g1 10
C1 g1 vss {e_d0/10/0.693}
R2 gt g2 10
C2 g2 vss {(e_d0 + e_w)/10/0.693}
Bp p vss V = (0.5 + 0.5*tanh((v(g1) - 0.5)/0.1))*(0.5 - 0.5*tanh((v(g2) - 0.5)/0.1))
Ch h vss 1p
Rh h vss 1meg
Bh vss h I = 0.2*((0.5 + 0.5*tanh((v(rst) - 0.5*v(vdd))/0.02))*(1 - v(h)) - v(p)*v(h))
Bc c0 vss V = v(vdd)*(1 - (1 - v(p))*(0.5 - 0.5*tanh((v(h) - 0.5)/0.15)))
Rc c0 clr 500
Cc clr vss {0.3f*wire_k*kc}
* arm: set once ck (lvlup of a) has fallen in the run, cleared by clr
Cm m vss 1p
Rm m vss 1meg
Bm vss m I = 0.2*((0.5 - 0.5*tanh((v(ck) - 0.5*v(vdd))/0.02))*(0.5 - 0.5*tanh((v(clr) - 0.5*v(vdd))/0.02))*(1 - v(m))
+ - (0.5 + 0.5*tanh((v(clr) - 0.5*v(vdd))/0.02))*v(m))
Bam am0 vss V = v(vdd)*(0.5 + 0.5*tanh((v(m) - 0.5)/0.15))
Ram am0 arm 500
Cam arm vss {0.3f*wire_k*kc}
.ends edgecnt
