* ghalf, stand-in for run 1 of the loop: one rise of a a run, at the restart law's t8
* fitted by benches/settle.py (.param h_*): ln t8 = h_lna + h_b*vctrl + h_b2*vctrl^2 + h_s*x + h_s2*x^2, x = ln(vreg/h_vr0)
* Its timing is step-independent within 0.2 ps from 1 to 5 ps steps: no edge inside is faster than
* about 10 ps, and g enters linearly (a threshold on g's own edge would land on a time point).
.subckt ghalf g vctrl b2 b1 b0 a gi vreg vss
* lsff's input inverter, three gate fins; the line's vctrl gates, 32 fins of 40 nm
Cg g vss 0.2f
Cv vctrl vss 3f
* gi: g delayed by the fitted RC, then restored into vreg
Bgt gt vss V = v(g)/{vdd}
Rgd gt gd 10
Cgd gd vss {h_tau/10}
Bgi gi0 vss V = v(vreg)*(0.5 + 0.5*tanh((v(gd) - 0.5)/0.1))
Rgi gi0 gi 500
Cgi gi vss {0.15f*wire_k*kc}
* run latch: set by gi rising with phi cleared, cleared once phi passes 1 (the 8th rise)
Cr r vss 1p
* a leak holds it at 0 while stopped: set's tail (tanh's remainder) stays 100 times under it
Rr r vss 1meg
* (the clear holds on with gi low once r is under 0.3, so that phi's clearing cannot stop it)
Br vss r I = 0.2*((0.5 + 0.5*tanh((v(gd) - 0.5)/0.05))*(0.5 + 0.5*tanh((0.5 - v(phi))/0.05))*(1 - v(r))
+ - (1 - (0.5 - 0.5*tanh((v(phi) - 1.006)/1m))*(1 - (0.5 - 0.5*tanh((v(gd) - 0.5)/0.1))*(0.5 + 0.5*tanh((0.3 - v(r))/0.03))))*v(r))
* phase, 1 V = t8: integrates while running, cleared while stopped with gi low; held at the op
* a late 8th rise comes at its own time after g falls, as the flip-flop's AND stops the next edge only
Cph phi vss 1p
Bph vss phi I = time > 0 ? 1p*((0.5 + 0.5*tanh((v(r) - 0.5)/0.15))/(exp(h_lna + (h_b + h_b2*v(vctrl))*v(vctrl) + (h_s + h_s2*ln(max(v(vreg), 0.1)/h_vr0))*ln(max(v(vreg), 0.1)/h_vr0)) - h_dt)
+ - (0.5 + 0.5*tanh((0.2 - v(r))/0.03))*(0.5 - 0.5*tanh((v(gd) - 0.5)/0.1))*v(phi)/50p) : -1m*v(phi)
* a: high while stopped, low from phi = h_fl (start latency) to phi = 1 (the 8th rise); edges
* about 9 ps at t8 = 2 ns
Ba a0 vss V = v(vreg)*(1 - (0.5 + 0.5*tanh((v(r) - 0.5)/0.15))*(0.5 + 0.5*tanh((v(phi) - h_fl)/2m))
+ *(0.5 + 0.5*tanh((1 - v(phi))/2m)))
Ra a0 a 500
Ca a vss {0.15f*wire_k*kc}
* the line's mean supply current, running and stopped
Bi vreg vss I = h_istop + (h_irun - h_istop)*(0.5 + 0.5*tanh((v(r) - 0.5)/0.15))
.ends ghalf
