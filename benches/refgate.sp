* refgate: g_u/g_l rising-edge skew, driven through the reference buffer
.param tr=10p
Vdd vdd 0 {vdd}
Vref refs 0 pwl(0 0 1n 0 {1n+tr} {vdd} 3n {vdd} {3n+tr} 0 5n 0 {5n+tr} {vdd} 7n {vdd} {7n+tr} 0)
Vfrun frun 0 0
Xbuf 0 vdd refs ref BUFx4_ASAP7_75t_L
Xdut ref frun gu gl vdd 0 refgate
Cgu gu 0 {1f*kc}
Cgl gl 0 {1f*kc}
.tran 0.5p 8n
.meas tran tu trig v(ref) val={vdd/2} rise=2 targ v(gu) val={vdd/2} rise=2
.meas tran tl trig v(ref) val={vdd/2} fall=2 targ v(gl) val={vdd/2} rise=2
.meas tran skew_ps param='(tu-tl)*1e12'
.end
