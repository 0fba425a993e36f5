* div16 (behavioural stand-in): divide by 16.
.subckt div16 ck rst pclk vdd vss
.model dv_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model dv_dac dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.model dv_div d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=20p fall_delay=20p)
Aadc [ck] [dck] dv_adc
Adiv dck dq dv_div
Adac [dq] [pclk] dv_dac
.ends div16
