* pfd (behavioural stand-in): tri-state detector of XSPICE flops, 25 ps reset delay; no trim or window flags
.subckt pfd ref fb arm rst cal trim4 trim3 trim2 trim1 trim0 up dn upb dnb late early vdd vss
.model pfd_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model pfd_dac dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.model pfd_ff d_dff(clk_delay=8p set_delay=8p reset_delay=8p rise_delay=1e-13 fall_delay=1e-13)
.model pfd_and d_and(rise_delay=25p fall_delay=25p)
.model pfd_or d_or(rise_delay=1e-13 fall_delay=1e-13)
.model pfd_hi d_pullup(load=1e-15)
.model pfd_lo d_pulldown(load=1e-15)
Aadc [ref fb arm rst] [dref dfb darm drst] pfd_adc
Ahi one pfd_hi
Alo zero pfd_lo
Aup one dref zero dclr qup nqup pfd_ff
Adn darm dfb zero dclr qdn nqdn pfd_ff
Aand [qup qdn] both pfd_and
Aor [both drst] dclr pfd_or
Adac [qup qdn nqup nqdn zero zero] [up dn upb dnb late early] pfd_dac
.ends pfd
