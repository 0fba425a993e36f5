* ocomb (behavioural stand-in): ckout = NAND(a_u, a_l) at vdd level, RC delay about 10 ps.
.subckt ocomb a_u a_l ckout vreg vdd vss
Bo o0 vss V = v(vdd)*(1 - (0.5 + 0.5*tanh(40*(v(a_u) - 0.5*v(vreg))))*(0.5 + 0.5*tanh(40*(v(a_l) - 0.5*v(vreg)))))
Ro o0 ckout 1k
Co ckout vss 14.4f
.ends ocomb
