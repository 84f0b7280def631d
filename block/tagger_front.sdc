# Clock and ports of tagger_front

create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# readout side, synchronous to clk
set_input_delay 0.4 -clock clk [get_ports {clear rst_n}]
set_output_delay 0.4 -clock clk [get_ports {hit[*] coinc[*] any}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clear rst_n hit_n[*]}]
set_load 0.005 [all_outputs]

# Take the hits as asynchronous: a hit sets its latch at any time, and the latch's Q reaches
# clk through a two-flop synchroniser
set_false_path -from [get_ports {hit_n[*]}]
