# ZAPCAP sequencer constraints
current_design zapcap_sequencer

set period 30517.578
set external [expr {0.2 * $period}]
set data_inputs [get_ports {settle_count[*]}]
set asynchronous_inputs [get_ports {restore out_high out_low}]
set outputs [get_ports {pd_b park_b settle_b ready}]

create_clock -name CLK -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_clock_transition 0.15 [get_clocks CLK]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en settle_count[*] restore out_high out_low}]
set_load 0.01 $outputs
set_input_delay -clock CLK -max $external $data_inputs
set_input_delay -clock CLK -min 0 $data_inputs
set_output_delay -clock CLK -max $external $outputs
set_output_delay -clock CLK -min 0 $outputs

# EN
# EN is asynchronous to CLK and clears every flop. We bound its release to one period rather
# than time its recovery against CLK, because only the first synchroniser stage sees a D other
# than its reset value, and that stage is there to go metastable. Removal is not checked.
set_max_delay $period -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# RESTORE and the window detector
# RESTORE, OUT_HIGH and OUT_LOW are asynchronous too and reach only the first stage of their
# own synchronisers, which may go metastable, so they take the same bound as EN.
set_max_delay $period -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
