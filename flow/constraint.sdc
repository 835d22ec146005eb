# Kaurel logic: clocks, boundary delays and derates

# clocks
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]

# fb is the ring divided by N. The fastest ring (2.54 GHz at ff_cold) over N = 8 gives
# about 320 MHz while the band search counts, so we time the fb side at 3.0 ns.
create_clock -name fb -period 3.0 [get_ports fb]

# pre is the prescaler's output, whose short cycle is four ring cycles. It is counted
# only in the last two search windows and the gain windows, within about a band step of
# the target, where its short cycle is 3.55 ns at the fastest (ss_hot, N = 9, the band
# above the target at mid code), so we time it at 3.0 ns like fb.
create_clock -name pre -period 3.0 [get_ports pre]

set_clock_uncertainty 0.1 [all_clocks]

# The frequency counters' gates and counts cross between ref_clk and fb or pre only
# through two-flop synchronisers and a handshake, so the clocks are never timed together.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb] -group [get_clocks pre]

# analog boundary
# sign comes from the sign flop in the analog core and goes through a two-flop
# synchroniser here. The register port comes from the host's flops on ref_clk. We
# give inputs the first 40 % of the period, so that the combinational read from addr
# to rdata keeps 30 % between the two boundary budgets.
set inputs [list rstb sign we {addr[*]} {wdata[*]}]
set_input_delay -clock ref_clk -max 4.0 [get_ports $inputs]
set_input_delay -clock ref_clk -min 0.0 [get_ports $inputs]

# Controls and status are budgeted as if taken on the next rising edge of ref_clk,
# with the last 30 % of the period left for wiring and the receiving setup.
set controls [list en ring_en pump_en div_rstb {band[*]} {nsel[*]} {icp[*]}]
set status [list {rdata[*]} locked cal_fail err]
set_output_delay -clock ref_clk -max 3.0 [get_ports [concat $controls $status]]
set_output_delay -clock ref_clk -min 0.0 [get_ports [concat $controls $status]]

# The modulator's codes leave on registers. code is launched on the rising edge and
# the DAC's falling bank takes it half a period later, while code_fall is launched on
# the falling edge and the DAC's rising bank takes it on the next rising edge. Each must
# settle 1 ns before its retiming edge for the DAC flops' setup and the wire into the core.
set_output_delay -clock ref_clk -clock_fall -max 1.0 [get_ports {code[*]}]
set_output_delay -clock ref_clk -clock_fall -min 0.0 [get_ports {code[*]}]
set_output_delay -clock ref_clk -max 1.0 [get_ports {code_fall[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {code_fall[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports $inputs]
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
