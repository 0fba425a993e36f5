* cmp (behavioural stand-in): out = vdd when inp > inn, unclocked.
.subckt cmp clk inp inn out vdd vss
Bo out vss V = v(vdd)*(0.5 + 0.5*tanh(1000*(v(inp) - v(inn))))
.ends cmp
