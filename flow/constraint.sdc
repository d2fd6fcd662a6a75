current_design brefab_ctrl

# clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name fb_clk -period 5.0 [get_ports fb_clk]
set_clock_uncertainty 0.2 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# ports against the reference
# the samplers' latches resolve within 2 ns of the reference edge
set samplers [get_ports {bb_late win_early win_late}]
set_input_delay -max 2.0 -clock ref_clk $samplers
set_input_delay -min 0.2 -clock ref_clk $samplers
set register_port [get_ports {rst_n addr* wdata* we}]
set_input_delay -max 6.0 -clock ref_clk $register_port
set_input_delay -min 0.5 -clock ref_clk $register_port
set_output_delay -max 4.0 -clock ref_clk [all_outputs]
set_output_delay -min 0.0 -clock ref_clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# rst_n clears only the reset synchroniser, whose second stage samples the first, so its release needs no timing
set_false_path -from [get_ports rst_n]

# reference to fb crossings
# the gate enters the fb domain through the two-flop synchroniser gate_sync
set_false_path -from [get_cells {counter.gate$*}] -to [get_cells {counter.gate_sync[0]*}]
# the fb registers' reset state is their next state while the gate is shut, so a late release is harmless
set_false_path -from [get_cells {reset_sync[1]*}] -to [get_clocks fb_clk]

# fb to reference crossings
# counting returns through the two-flop synchroniser acknowledge_sync
set_false_path -from [get_cells {counter.counting*}] -to [get_cells {counter.acknowledge_sync[0]*}]
# fb_count holds still for two reference cycles after counting falls before count takes it, so one cycle bounds it
set_max_delay 20.0 -ignore_clock_latency -from [get_cells {counter.fb_count*}] -to [get_cells {counter.count[*}]
set_false_path -hold -from [get_cells {counter.fb_count*}] -to [get_cells {counter.count[*}]

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
