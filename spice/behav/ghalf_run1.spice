* ghalf, stand-in for run 1 of the loop: one rise of a a run, at the restart law's t8
* fitted by benches/settle.py (.param h_*): ln t8 = h_lna + h_b*vctrl + h_s*x + h_s2*x^2, x = ln(vreg/h_vr0)
* Every edge passes a 2 ps RC of 1 pF: the time step floats, and each edge is smooth over a few ps.
.subckt ghalf g vctrl b2 b1 b0 a gi vreg vss
* lsff's input inverter, three gate fins; the line's vctrl gates, 32 fins of 40 nm
Cg g vss 0.2f
Cv vctrl vss 3f
* gi: g at the inverter's threshold, delayed by the fitted RC
Bgt gt vss V = 0.5 + 0.5*tanh((v(g) - 0.5*v(vreg))/0.02)
Rgd gt gd 10
Cgd gd vss {h_tau/10}
Bgi gi0 vss V = v(vreg)*(0.5 + 0.5*tanh((v(gd) - 0.5)/0.06))
Rgi0 gi0 gi1 2
Cgi1 gi1 vss 1p
Rgi gi1 gi 500
Cgi gi vss {0.15f*wire_k*kc}
* run latch: set by gi rising with phi cleared, cleared once phi passes 1 (the 8th rise)
Cr r vss 1p
* a leak holds it at 0 at the operating point, where set and clear are both off
Rr r vss 1meg
Br vss r I = 0.5*((0.5 + 0.5*tanh((v(gd) - 0.5)/0.05))*(0.5 + 0.5*tanh((0.5 - v(phi))/0.05))*(1 - v(r))
+ - (0.5 + 0.5*tanh((v(phi) - 1.002)/5e-4))*v(r))
* phase, 1 V = t8: integrates while running, cleared while stopped with gi low; held at the op
* a late 8th rise comes at its own time after g falls, as the flip-flop's AND stops the next edge only
Cph phi vss 1p
Bph vss phi I = time > 0 ? 1p*((0.5 + 0.5*tanh((v(r) - 0.5)/0.05))/(exp(h_lna + h_b*v(vctrl) + (h_s + h_s2*ln(max(v(vreg), 0.1)/h_vr0))*ln(max(v(vreg), 0.1)/h_vr0)) - h_dt)
+ - (0.5 - 0.5*tanh((v(r) - 0.5)/0.05))*(0.5 - 0.5*tanh((v(gd) - 0.5)/0.06))*v(phi)/50p) : -1m*v(phi)
* a: high while stopped, low from phi = h_fl (start latency) to phi = 1 (the 8th rise)
Ba a0 vss V = v(vreg)*(1 - (0.5 + 0.5*tanh((v(r) - 0.5)/0.05))*(0.5 + 0.5*tanh((v(phi) - h_fl)/1m))
+ *(0.5 + 0.5*tanh((1 - v(phi))/1m)))
Ra0 a0 a1 2
Ca1 a1 vss 1p
Ra a1 a 500
Ca a vss {0.15f*wire_k*kc}
* the line's mean supply current, running and stopped
Bi vreg vss I = h_istop + (h_irun - h_istop)*(0.5 + 0.5*tanh((v(r) - 0.5)/0.05))
.ends ghalf
