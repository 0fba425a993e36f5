* div16, stand-in for run 1 of the loop: pclk held low (nothing counts in run 1)
.subckt div16 ck rst pclk vdd vss
* the first flop's clock input, five gate fins
Cck ck vss 0.25f
Rp pclk vss 1k
.ends div16
