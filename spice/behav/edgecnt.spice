* edgecnt (behavioural stand-in): Johnson counter on ck's rises, arm at the 7th state
.subckt edgecnt ck g rst arm clr vdd vss
.model ec_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model ec_dac dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.model ec_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1e-13 fall_delay=1e-13)
.model ec_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model ec_dly d_buffer(rise_delay=25p fall_delay=25p)
.model ec_and d_and(rise_delay=3p fall_delay=3p)
.model ec_or d_or(rise_delay=1e-13 fall_delay=1e-13)
.model ec_lo d_pulldown(load=1e-15)
Aadc [ck g rst] [dck dg drst] ec_adc
Alo zero ec_lo
Ainv3 q3 nq3x ec_inv
Af0 nq3x dck zero dclr q0 nq0 ec_ff
Af1 q0 dck zero dclr q1 nq1 ec_ff
Af2 q1 dck zero dclr q2 nq2 ec_ff
Af3 q2 dck zero dclr q3 nq3 ec_ff
Aarm [q3 nq2] darm ec_and
Adly dg dgd ec_dly
Agdn dgd ngd ec_inv
Apul [dg ngd] pulse ec_and
Ahold zero zero drst pulse hold nhold ec_ff
Aclr [drst pulse hold] dclr ec_or
Adac [darm dclr] [arm clr] ec_dac
.ends edgecnt
