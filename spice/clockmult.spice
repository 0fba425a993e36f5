* clockmult: the 16x forwarded-clock multiplier, top level (hand-written SPICE).
*
* ref -> refgate -> g_u (runs while ref = 1), g_l (runs while ref = 0)
* ghalf_u/ghalf_l: level-sensitive NAND/AND flip-flop + current-starved line, restarted by g.
* ocomb: ckout = NAND(a_u, a_l), level-up, buffer to the link's clock driver.
* Two loops, one per half. Upper loop: pfd_u compares the lower half's buffered g (gi_l, the
* flip-flop pin) with a_u's 8th rise (armed by edgecnt_u); cp_u pumps C_u = vctrl_u.
* The lower loop is the same with the halves swapped. Both sides of each pfd carry the same
* path: flip-flop pin -> lvlup -> pfd input; the fb side's lvlup also clocks the arming counter,
* so the ref side carries a replica of that load (Cck_*).
* ldo: vreg for the oscillator domain, and the pump presets / comparator reference.
* div16: prescaler for the band search (pclk).
* Wire loads: 4 units ({0.6f*wire_k*kc}) on every net between the top-level blocks.
*
* Ports: ref ckout frun cpen preset cal cmpclk band2 band1 band0 trim_u4..0 trim_l4..0 ldo_en pclk
*        late_u early_u late_l early_l cmp_u cmp_l vdd vss
* The arming counter clocks four tspc flops on the fb side (5 fins of gate each, about
* 0.05 fF a fin: an estimate, not a measurement); the ref side carries that much as a replica.
.param ck_load=1f
.subckt clockmult ref ckout frun cpen preset cal cmpclk band2 band1 band0
+ trim_u4 trim_u3 trim_u2 trim_u1 trim_u0 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0
+ ldo_en pclk late_u early_u late_l early_l cmp_u cmp_l vdd vss

* Regulator: vreg 0.55 V, presets vmid/vlo/vhi.
Xldo ldo_en vreg vmid vlo vhi vdd vss ldo

* Reference gate and the two halves.
Xrg ref frun g_u g_l vdd vss refgate
Xhu g_u vctrl_u band2 band1 band0 a_u gi_u vreg vss ghalf
Xhl g_l vctrl_l band2 band1 band0 a_l gi_l vreg vss ghalf

* Output combiner.
Xoc a_u a_l ckout vreg vdd vss ocomb

* Prescaler: free-running (no reset needed; the band search counts edges, not phase).
Xdiv ckout vss pclk vdd vss div16

* Arming and pfd reset: rst = preset + frun.
Xor vss vdd preset frun rstp OR2x2_ASAP7_75t_L

* ---- upper loop (fb: a_u, ref: gi_l) ----
Xlfu a_u fb_u vreg vdd vss lvlup
Xlru gi_l rf_u vreg vdd vss lvlup
Xecu fb_u g_u rstp arm_u clr_u vdd vss edgecnt
Xpfu rf_u fb_u arm_u clr_u cal trim_u4 trim_u3 trim_u2 trim_u1 trim_u0
+ up_u dn_u upb_u dnb_u late_u early_u vdd vss pfd
Xcpu up_u dn_u upb_u dnb_u cpen preset vmid vctrl_u vdd vss cp
Cu vctrl_u vss {600f*kc}
Xcmu cmpclk vctrl_u vmid cmp_u vdd vss cmp
* ref-side replica of the arming counter's clock load on the fb side
Cck_u rf_u vss {ck_load*kc}

* ---- lower loop (fb: a_l, ref: gi_u) ----
Xlfl a_l fb_l vreg vdd vss lvlup
Xlrl gi_u rf_l vreg vdd vss lvlup
Xecl fb_l g_l rstp arm_l clr_l vdd vss edgecnt
Xpfl rf_l fb_l arm_l clr_l cal trim_l4 trim_l3 trim_l2 trim_l1 trim_l0
+ up_l dn_l upb_l dnb_l late_l early_l vdd vss pfd
Xcpl up_l dn_l upb_l dnb_l cpen preset vmid vctrl_l vdd vss cp
Cl vctrl_l vss {600f*kc}
Xcml cmpclk vctrl_l vmid cmp_l vdd vss cmp
Cck_l rf_l vss {ck_load*kc}

* Top-level wire loads (4 units).
Cw1 g_u vss {0.6f*wire_k*kc}
Cw2 g_l vss {0.6f*wire_k*kc}
Cw3 a_u vss {0.6f*wire_k*kc}
Cw4 a_l vss {0.6f*wire_k*kc}
Cw5 gi_u vss {0.6f*wire_k*kc}
Cw6 gi_l vss {0.6f*wire_k*kc}
Cw7 fb_u vss {0.6f*wire_k*kc}
Cw8 fb_l vss {0.6f*wire_k*kc}
Cw9 rf_u vss {0.6f*wire_k*kc}
Cw10 rf_l vss {0.6f*wire_k*kc}
Cw11 up_u vss {0.6f*wire_k*kc}
Cw12 dn_u vss {0.6f*wire_k*kc}
Cw13 up_l vss {0.6f*wire_k*kc}
Cw14 dn_l vss {0.6f*wire_k*kc}
Cw15 vctrl_u vss {0.6f*wire_k*kc}
Cw16 vctrl_l vss {0.6f*wire_k*kc}
Cw17 arm_u vss {0.6f*wire_k*kc}
Cw18 arm_l vss {0.6f*wire_k*kc}
Cw19 clr_u vss {0.6f*wire_k*kc}
Cw20 clr_l vss {0.6f*wire_k*kc}
Cw21 ckout vss {0.6f*wire_k*kc}
Cw22 rstp vss {0.6f*wire_k*kc}
.ends clockmult
