# times in ps, loads in fF (the kit's Liberty units)
current_design cmu_ctrl

# reference at the top of its range
create_clock -name ref_clk -period 3636 [get_ports ref_clk]
# prescaler clock at 1 GHz, above the 0.9 GHz that div16 gives at 1.2 x the fastest band's top at ff
create_clock -name pclk -period 1000 [get_ports pclk]
set_clock_uncertainty 20 [all_clocks]
# two-flop synchronisers or a held handshake at every crossing
set_clock_groups -asynchronous -group {ref_clk} -group {pclk}

# on-chip variation, 5 % each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# analog flags and comparators settle within a fifth of the reference cycle
set ref_in [get_ports {rst_n late_u early_u late_l early_l cmp_u cmp_l addr[*] wdata[*] we}]
set_input_delay 727 -clock ref_clk $ref_in
set_input_transition 20 [all_inputs]

# controls reach the analog top within 80 % of the cycle
set_output_delay 727 -clock ref_clk [all_outputs]
set_load 2 [all_outputs]
