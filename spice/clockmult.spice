* clockmult: 16x forwarded-clock multiplier, top level
.subckt clockmult ref ckout frun cpen preset prelo prehi cal cmpclk band2 band1 band0
+ trim_u4 trim_u3 trim_u2 trim_u1 trim_u0 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0
+ ldo_en pclk late_u early_u late_l early_l cmp_u cmp_l vdd vss

* regulator and preset level
Xldo ldo_en vreg vmid vlo vhi vdd vss ldo
Xvps vlo vmid vhi prelo prehi vp vdd vss vpsel

* reference gate, the two halves
Xrg ref frun g_u g_l vdd vss refgate
Xhu g_u vctrl_u band2 band1 band0 a_u gi_u vreg vss ghalf
Xhl g_l vctrl_l band2 band1 band0 a_l gi_l vreg vss ghalf

* output combiner, and its input load replicated on each gi (the other detector side)
Xoc a_u a_l ckout vreg vdd vss ocomb
Xocr_u gi_u vreg ocr_u vreg vdd vss ocomb
Xocr_l gi_l vreg ocr_l vreg vdd vss ocomb

* the pumps' current reference, clocked by ref: Icp = 8 C vdd/2 fref with C and the loop
* capacitors both x kc, so K holds over kc, kr and fref
Xsc ref cpen ib_u ib_l vdd vss scref
Cwb1 ib_u vss {0.6f*wire_k*kc}
Cwb2 ib_l vss {0.6f*wire_k*kc}

* prescaler: counted, never compared, so no reset
Xdiv ckout vss pclk vdd vss div16

* arming and detector reset
Xor vss vdd preset frun rstp OR2x2_ASAP7_75t_L

* ---- upper loop (fb: a_u, ref: gi_l) ----
* cal mux ahead of the level-ups (cal = 1: both sides take gi_l); the ref side's copy passes gi_l
Xmfu a_u gi_l cal mf_u vreg vdd vss calmux
Xmru gi_l a_u vss mr_u vreg vdd vss calmux
Cmfu mf_u vss {0.6f*wire_k*kc}
Cmru mr_u vss {0.6f*wire_k*kc}
Xlfu mf_u fb_u vreg vdd vss lvlup
Xlru mr_u rf_u vreg vdd vss lvlup
Xecu fb_u g_u rstp arm_u clr_u vdd vss edgecnt
Xpfu rf_u fb_u arm_u clr_u cal trim_u4 trim_u3 trim_u2 trim_u1 trim_u0
+ up_u dn_u upb_u dnb_u late_u early_u vdd vss pfd
Xcpu up_u dn_u upb_u dnb_u cpen preset vp ib_u vctrl_u vdd vss cp
* loop capacitor: K about 0.23 at ss, where 600 fF left 0.18 and the step half corrected only by the fifth cycle
Cu vctrl_u vss {450f*kc}
Xcmu cmpclk vctrl_u vmid cmp_u vdd vss cmp
* ref-side copy of the arming counter's clock load on the fb side
Xcr_u rf_u vdd vss ckrep

* ---- lower loop (fb: a_l, ref: gi_u) ----
Xmfl a_l gi_u cal mf_l vreg vdd vss calmux
Xmrl gi_u a_l vss mr_l vreg vdd vss calmux
Cmfl mf_l vss {0.6f*wire_k*kc}
Cmrl mr_l vss {0.6f*wire_k*kc}
Xlfl mf_l fb_l vreg vdd vss lvlup
Xlrl mr_l rf_l vreg vdd vss lvlup
Xecl fb_l g_l rstp arm_l clr_l vdd vss edgecnt
Xpfl rf_l fb_l arm_l clr_l cal trim_l4 trim_l3 trim_l2 trim_l1 trim_l0
+ up_l dn_l upb_l dnb_l late_l early_l vdd vss pfd
Xcpl up_l dn_l upb_l dnb_l cpen preset vp ib_l vctrl_l vdd vss cp
Cl vctrl_l vss {450f*kc}
Xcml cmpclk vctrl_l vmid cmp_l vdd vss cmp
Xcr_l rf_l vdd vss ckrep

* wire loads, 4 units a net between blocks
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
Cw23 upb_u vss {0.6f*wire_k*kc}
Cw24 dnb_u vss {0.6f*wire_k*kc}
Cw25 upb_l vss {0.6f*wire_k*kc}
Cw26 dnb_l vss {0.6f*wire_k*kc}
Cw27 late_u vss {0.6f*wire_k*kc}
Cw28 early_u vss {0.6f*wire_k*kc}
Cw29 late_l vss {0.6f*wire_k*kc}
Cw30 early_l vss {0.6f*wire_k*kc}
Cw31 vmid vss {0.6f*wire_k*kc}
Cw32 vlo vss {0.6f*wire_k*kc}
Cw33 vhi vss {0.6f*wire_k*kc}
Cw34 vp vss {0.6f*wire_k*kc}
Cw35 vreg vss {0.6f*wire_k*kc}
Cw36 cmp_u vss {0.6f*wire_k*kc}
Cw37 cmp_l vss {0.6f*wire_k*kc}
Cw38 pclk vss {0.6f*wire_k*kc}
Cw39 ocr_u vss {0.6f*wire_k*kc}
Cw40 ocr_l vss {0.6f*wire_k*kc}
.ends clockmult

* ckrep: the arming counter's clock load, copied on the detector's ref side: the four flops'
* clock gates (tspc N2, N5: 1 fin p each; N7 2, N10 1 fin n) as capacitors on the rails, so
* that it follows the flops' gates over the corners, as no ideal capacitor does
.subckt ckrep ck vdd vss
N1 vdd ck vdd vdd pmos_lvt nfin=8 l=20n asej=1904e-18 adej=1904e-18 psej=656e-9 pdej=656e-9
N2 vss ck vss vss nmos_lvt nfin=12 l=20n asej=2856e-18 adej=2856e-18 psej=984e-9 pdej=984e-9
.ends ckrep
