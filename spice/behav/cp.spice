* cp (behavioural stand-in): ideal 50 uA pump; preset pulls out to vp through 1 kohm.
.subckt cp up dn upb dnb en preset vp out vdd vss icp=50u
Bp vss out I = (0.5 + 0.5*tanh(40*(v(en) - 0.5*v(vdd))))*icp*(tanh(40*(v(up) - 0.5*v(vdd))) - tanh(40*(v(dn) - 0.5*v(vdd))))*0.5
+ + (0.5 + 0.5*tanh(40*(v(preset) - 0.5*v(vdd))))*(v(vp) - v(out))*1m
.ends cp
