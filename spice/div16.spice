* div16: prescaler for the band search
* ripple chain: only the first stage sees the full rate; pclk is counted, never compared
.subckt div16 ck rst pclk vdd vss
X0 ck rst qb0 q0 qb0 vdd vss tspc
X1 q0 rst qb1 q1 qb1 vdd vss tspc
X2 q1 rst qb2 q2 qb2 vdd vss tspc
X3 q2 rst qb3 q3 qb3 vdd vss tspc
Xb1 vss vdd q3 pn INVx1_ASAP7_75t_L
Xb2 vss vdd pn pclk INVx2_ASAP7_75t_L
* wire loads: 2 units on each net between cells
Cw0 q0 vss {0.3f*wire_k*kc}
Cw1 q1 vss {0.3f*wire_k*kc}
Cw2 q2 vss {0.3f*wire_k*kc}
Cw3 q3 vss {0.3f*wire_k*kc}
Cw4 pn vss {0.3f*wire_k*kc}
Cw5 pclk vss {0.3f*wire_k*kc}
.ends div16
