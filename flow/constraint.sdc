# clocks
create_clock -name ref_clk -period 5 [get_ports ref_clk]
create_clock -name fb -period 5 [get_ports fb]

# divide-by-4 of ref_clk, on the buffer behind the divider's msb
create_generated_clock -name cfg_clk -source [get_ports ref_clk] -divide_by 4 [get_pins u_cfg_clk_root/X]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ref_clk to cfg_clk
# Hold is checked one ref_clk edge late, because no register that cfg_clk reads on the ref_clk side
# changes on the edge where cfg_clk rises. The published count, its flags and its answer id wait for
# another edge, and the reset is released while the divider is still held.
set_multicycle_path -hold 1 -from [get_clocks ref_clk] -to [get_clocks cfg_clk]

# fb crossings
# fb has no phase relation to ref_clk, but clock groups would drop the bound on the gray count's path
# to its synchroniser, and the two bits could then arrive a count apart. Half a period keeps them
# together. The reverse path is the reset release of the gray counter.
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
set_max_delay 5 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl

set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set control_outputs [get_ports {en band[*] trim[*] force_en force_sel[*] lock reg_rdata[*]}]
set cfg_outside [at_mean_arrival cfg_clk]
set_input_delay {*}$cfg_outside -max 4 $register_inputs
set_input_delay {*}$cfg_outside -min 0 $register_inputs
set_output_delay {*}$cfg_outside -max 4 $control_outputs
set_output_delay {*}$cfg_outside -min 0 $control_outputs

# asynchronous inputs
# The reset and the divider phases each meet a two-flop synchroniser. Their setup check bounds the
# wire to the first stage, and a hold check has no meaning for them.
set async_inputs [get_ports {rst_n fb_phase[*]}]
set ref_outside [at_mean_arrival ref_clk]
set_input_delay {*}$ref_outside 0 $async_inputs
set_false_path -hold -from $async_inputs
