###############################################################################
# Created by write_sdc
###############################################################################
current_design kaurel_logic
create_clock -name ref_clk -period 10.0000 [get_ports {ref_clk}]
set_clock_uncertainty 0.1000 ref_clk
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
