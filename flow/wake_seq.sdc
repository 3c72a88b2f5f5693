current_design wake_seq

# 200 MHz sequencer clock
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# PD, MODE and the power-on reset are asynchronous to the clock. PD enters the logic
# only through its synchroniser, the clock gate's latch and the park flops' asynchronous
# set, and MODE only through its own synchroniser. On the first edge after por_n rises
# every flop but the synchronisers' first stages loads its own reset value, so the
# release needs no recovery timing.
set_false_path -from [get_ports {pd por_n mode}]

# The outputs drive the buffers in pd_ctl, which act asynchronously.
set_load 0.01 [all_outputs]
set_false_path -to [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {pd por_n mode}]
