* ldo (behavioural stand-in): vreg = 0.55 V through 0.5 ohm with 1 nF; presets from vreg.
.subckt ldo en vreg vmid vlo vhi vdd vss
Bv v0 vss V = (v(en) > 0.5*v(vdd) ? 0.55 : 0)
Rv v0 vreg 0.5
Cv vreg vss 1n
Bm vmid vss V = 0.35*v(vreg)/0.55
Bl vlo vss V = 0.225*v(vreg)/0.55
Bh vhi vss V = 0.475*v(vreg)/0.55
.ends ldo
