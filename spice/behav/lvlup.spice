* lvlup (behavioural stand-in): vreg-level in to vdd-level out, RC delay about 4 ps.
.subckt lvlup in out vreg vdd vss
Bo o0 vss V = v(vdd)*(0.5 + 0.5*tanh(40*(v(in) - 0.5*v(vreg))))
Ro o0 out 1k
Co out vss 5.8f
.ends lvlup
