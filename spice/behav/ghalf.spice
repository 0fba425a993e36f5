* ghalf (behavioural stand-in): the gated oscillator half as a phase integrator.
* Used only where a bench says so (the loop's settling run of the two-run path, and the first
* closing of the loop); the product's ghalf is spice/ghalf.spice on transistors.
* phi counts half periods from the half's restart: while g is high it grows at 1/Th(vctrl).
* When g falls while a is low, the half finishes its half period (a rises at its natural
* time, as the transistor flip-flop's does: its AND only stops the next edge); then, and at
* the operating point, phi is held at 0 (tau 1 ps). a = 1 for 0 <= phi < 1 + dl/Th, then toggles at
* every further half period: a falls at phi = 1 (+ the start-latency error), rises at 2, ...
* Th(vctrl) = th0 * exp(-gline*(vctrl - v0)): the line's tuning law, fitted to the ghalf bench
* at the corner (th0 at v0, gline = |d ln T/d vctrl|). gi is g buffered into vreg, delay tgi.
* Ports as the product's ghalf: g vctrl b2 b1 b0 a gi vreg vss (band pins unused: th0 is the
* fitted band's).
.subckt ghalf g vctrl b2 b1 b0 a gi vreg vss th0=125p gline=1.5 v0=0.35 dl=0 tgi=8p
* buffered g (vreg level), RC stated delay tgi
Bgi gi0 vss V = v(vreg)*(0.5 + 0.5*tanh(40*(v(g) - 0.35)))
Rgi gi0 gi 1k
Cgi gi vss {tgi/1k/0.69}
* phase integrator on a 1 pF node, in half periods (1 V = one half period)
Cph phi vss 1p
Bph vss phi I = ((v(gi) > 0.5*v(vreg)) || (v(a0) < 0.5*v(vreg))) && (time > 1p) ? 1p/(th0*exp(-gline*(v(vctrl)-v0))) : -v(phi)*1p/1p
* a: 1 before the first crossing, then the sign of sin(pi*phi') with phi' shifted by the
* start-latency error dl (in half periods); tanh makes edges of about 3 ps.
Ba0 a0 vss V = v(vreg)*(v(phi) < 0.5 ? 1 : 0.5 + 0.5*tanh(20*sin(3.14159265*(v(phi) - dl/th0))))
Ra a0 a 1k
Ca a vss 1f
.ends ghalf
