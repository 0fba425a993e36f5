* ghalf (behavioural stand-in): a gated-oscillator half as a phase integrator
* phi in half periods, growing at 1/Th(vctrl) while g is high; Th = th0*exp(-gline*(vctrl - v0))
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
