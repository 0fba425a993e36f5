* refgate (behavioural stand-in): g_u = ref + frun, g_l = !ref & !frun, RC delay about 10 ps each.
.subckt refgate ref frun g_u g_l vdd vss
Bu u0 vss V = v(vdd)*(1 - (0.5 - 0.5*tanh(40*(v(ref) - 0.5*v(vdd))))*(0.5 - 0.5*tanh(40*(v(frun) - 0.5*v(vdd)))))
Bl l0 vss V = v(vdd)*(0.5 - 0.5*tanh(40*(v(ref) - 0.5*v(vdd))))*(0.5 - 0.5*tanh(40*(v(frun) - 0.5*v(vdd))))
Ru u0 g_u 1k
Cu g_u vss 14.4f
Rl l0 g_l 1k
Cl g_l vss 14.4f
.ends refgate
