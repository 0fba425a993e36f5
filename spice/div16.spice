* div16: prescaler, ck/16 for the band-search counter (vdd domain).
* Ports: ck rst pclk vdd vss. rst = 1 holds every stage at q = 0.
* Four tspc in a ripple divide-by-2 chain: each stage toggles (d = qb) and its q clocks the
* next stage. Only the first stage runs at the full rate (up to 1.2 x the fastest band's top
* at ff); each later stage has twice the time. The chain's delay does not matter: pclk is
* counted, not compared. pclk = q3 through two kit inverters (INVx1 then INVx2) to drive the
* logic's counter and the pclk-domain watchdog. 52 + 4 kit inverter devices.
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
