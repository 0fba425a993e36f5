* ocomb and lvlup: combiner delays, match, edge, duty, power; level-up delays and leakage
.param vrg=0.55
.subckt drv in out vp vss
* stimulus inverter of the vreg domain, 3 fins (as the lsff's output stage)
N1 out in vp vp pmos_lvt nfin=3 l=20n asej=714e-18 adej=714e-18 psej=246e-9 pdej=246e-9
N2 out in vss vss nmos_lvt nfin=3 l=20n asej=714e-18 adej=714e-18 psej=246e-9 pdej=246e-9
.ends

* ---- combiner: a_u toggles at 4 GHz for 8 periods with a_l = 1, then a_l toggles with a_u = 1.
* The driver inputs are a inverted (high = a low). Edges 10 ps; a_l starts T/2 after a_u's last rise
* (the handover at lock), so ckout runs on at 4 GHz through the swap.
Vdd vdd 0 {vdd}
Vreg vreg 0 {vrg}
Vdrv vdrv 0 {vrg}
Vbuf vbuf 0 {vdd}
Vsu su 0 pwl(0 0 500p 0 510p {vrg} 625p {vrg} 635p 0 750p 0 760p {vrg} 875p {vrg} 885p 0 1000p 0
+ 1010p {vrg} 1125p {vrg} 1135p 0 1250p 0 1260p {vrg} 1375p {vrg} 1385p 0 1500p 0
+ 1510p {vrg} 1625p {vrg} 1635p 0 1750p 0 1760p {vrg} 1875p {vrg} 1885p 0 2000p 0
+ 2010p {vrg} 2125p {vrg} 2135p 0 2250p 0 2260p {vrg} 2375p {vrg} 2385p 0)
Vsl sl 0 pwl(0 0 2500p 0 2510p {vrg} 2625p {vrg} 2635p 0 2750p 0 2760p {vrg} 2875p {vrg} 2885p 0
+ 3000p 0 3010p {vrg} 3125p {vrg} 3135p 0 3250p 0 3260p {vrg} 3375p {vrg} 3385p 0 3500p 0
+ 3510p {vrg} 3625p {vrg} 3635p 0 3750p 0 3760p {vrg} 3875p {vrg} 3885p 0 4000p 0
+ 4010p {vrg} 4125p {vrg} 4135p 0 4250p 0 4260p {vrg} 4375p {vrg} 4385p 0)
Xdu su a_u vdrv 0 drv
Xdl sl a_l vdrv 0 drv
Xdut a_u a_l ckout vreg vdd 0 ocomb
Xclk 0 vbuf ckout ckd BUFx12f_ASAP7_75t_L
Cck ckd 0 {20f*kc}

* ---- level-up alone: two instances from equal drivers, into 1 fF and 3 fF (kit gate loads stated as C).
Vddl vddl 0 {vdd}
Vregl vregl 0 {vrg}
Vslv slv 0 pwl(0 0 300p 0 310p {vrg} 600p {vrg} 610p 0 900p 0 910p {vrg} 1200p {vrg} 1210p 0)
Xd1 slv lin1 vdrv 0 drv
Xd3 slv lin3 vdrv 0 drv
Xlv1 lin1 lo1 vregl vddl 0 lvlup
Xlv3 lin3 lo3 vregl vddl 0 lvlup
Clo1 lo1 0 {1f*kc}
Clo3 lo3 0 {3f*kc}

* ---- level-up leakage: inputs held at vreg (high) and at 0 (low), each on its own vdd source.
Vlkh vlkh 0 {vdd}
Vlkl vlkl 0 {vdd}
Vinh inh 0 {vrg}
Xlkh inh okh vregl vlkh 0 lvlup
Xlkl 0 okl vregl vlkl 0 lvlup
Clkh okh 0 {1f*kc}
Clkl okl 0 {1f*kc}

.tran 0.5p 4600p 0 0.5p

* level-up delays: in at vreg/2 to out at vdd/2, second edges (first cycle discarded)
.meas tran tr1 trig v(lin1) val={vrg/2} rise=1 td=1150p targ v(lo1) val={vdd/2} rise=1 td=1150p
.meas tran tf1 trig v(lin1) val={vrg/2} fall=1 td=850p targ v(lo1) val={vdd/2} fall=1 td=850p
.meas tran tr3 trig v(lin3) val={vrg/2} rise=1 td=1150p targ v(lo3) val={vdd/2} rise=1 td=1150p
.meas tran tf3 trig v(lin3) val={vrg/2} fall=1 td=850p targ v(lo3) val={vdd/2} fall=1 td=850p
.meas tran lvlup_tr_ps param='tr1*1e12'
.meas tran lvlup_tf_ps param='tf1*1e12'
.meas tran lvlup_tr_3f_ps param='tr3*1e12'
.meas tran lvlup_tf_3f_ps param='tf3*1e12'
.meas tran lvlup_skew_ps param='(tr1-tf1)*1e12'
.meas tran lvlup_load_ps_per_ff param='max(tr3-tr1,tf3-tf1)*1e12/2'
* static current of a held level-up (vdd and vreg pins), worse of the two input levels
.meas tran ilkh avg i(vlkh) from=4000p to=4600p
.meas tran ilkl avg i(vlkl) from=4000p to=4600p
.meas tran lvlup_leak_hi_na param='-ilkh*1e9'
.meas tran lvlup_leak_lo_na param='-ilkl*1e9'
.meas tran lvlup_leak_na param='max(-ilkh,-ilkl)*1e9'

* combiner delays, 4th period of each burst: a at vreg/2 to ckout at vdd/2
.meas tran dru trig v(a_u) val={vrg/2} fall=1 td=1240p targ v(ckout) val={vdd/2} rise=1 td=1240p
.meas tran dfu trig v(a_u) val={vrg/2} rise=1 td=1365p targ v(ckout) val={vdd/2} fall=1 td=1365p
.meas tran drl trig v(a_l) val={vrg/2} fall=1 td=3240p targ v(ckout) val={vdd/2} rise=1 td=3240p
.meas tran dfl trig v(a_l) val={vrg/2} rise=1 td=3365p targ v(ckout) val={vdd/2} fall=1 td=3365p
.meas tran ocomb_delay_u_ps param='(dru+dfu)/2*1e12'
.meas tran ocomb_delay_l_ps param='(drl+dfl)/2*1e12'
.meas tran ocomb_match_ps param='max(abs(dru-drl),abs(dfu-dfl))*1e12'
* ckout edge 20-80 %, worse of rise and fall
.meas tran er trig v(ckout) val={0.2*vdd} rise=1 td=1240p targ v(ckout) val={0.8*vdd} rise=1 td=1240p
.meas tran ef trig v(ckout) val={0.8*vdd} fall=1 td=1365p targ v(ckout) val={0.2*vdd} fall=1 td=1365p
.meas tran ckout_edge_ps param='max(er,ef)*1e12'
* duty: high time over the period, one period in each burst (rise to rise)
.meas tran hiu trig v(ckout) val={vdd/2} rise=1 td=1240p targ v(ckout) val={vdd/2} fall=1 td=1240p
.meas tran peu trig v(ckout) val={vdd/2} rise=1 td=1240p targ v(ckout) val={vdd/2} rise=2 td=1240p
.meas tran hil trig v(ckout) val={vdd/2} rise=1 td=3240p targ v(ckout) val={vdd/2} fall=1 td=3240p
.meas tran pel trig v(ckout) val={vdd/2} rise=1 td=3240p targ v(ckout) val={vdd/2} rise=2 td=3240p
.meas tran ckout_duty_u_pct param='hiu/peu*100'
.meas tran ckout_duty_l_pct param='hil/pel*100'
.meas tran ckout_duty_pct param='(hiu/peu+hil/pel)*50'
* period through the swap: last rise of the a_u burst to first rise of the a_l burst
.meas tran pswap trig v(ckout) val={vdd/2} rise=1 td=2240p targ v(ckout) val={vdd/2} rise=2 td=2240p
.meas tran ckout_swap_period_ps param='pswap*1e12'
* IP power over 12 whole periods (swap included): the combiner's vdd and vreg, not the BUFx12f's
.meas tran ivdd avg i(vdd) from=1000p to=4000p
.meas tran ivreg avg i(vreg) from=1000p to=4000p
.meas tran power_uw param='-(vdd*ivdd+vrg*ivreg)*1e6'
.end
