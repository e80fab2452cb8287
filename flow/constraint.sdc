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
# gray_q counts fb edges in a two-bit Gray code, so exactly one bit changes on each edge and a
# ref_clk sample taken during the change reads the old count or the new one. That holds only while
# the two bits reach their synchronisers within a fraction of an fb period. Clock groups would drop
# that bound, so the crossing keeps a max delay of half a period and loses only its hold check. The
# watchdog's stop toggle crosses the same way, a single bit into two flops on ref_clk.
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# The reverse paths are single bits, each into two flops on fb: the reset of the fb side, asserted at
# once and released through its synchroniser, and the watchdog's ref_clk toggle and lock. A sample
# taken while one of them switches reads its old or its new value one fb edge late at most, which the
# watchdog's limit of three quiet edges allows for. One fb period bounds each path, and neither hold
# nor removal is checked.
set_max_delay 5 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]

# The lock pin is a flop on cfg_clk, cleared at once by the watchdog's flop on fb, because cfg_clk
# stops with the reference, and by the frequency meter's flag on ref_clk. Both clears release only
# once the sequencer's lock is low, so D is 0 at release and the flop keeps 0 whichever way a late
# release resolves. Recovery from ref_clk is a same-source check like any ref_clk to cfg_clk path. The
# flag can release on the edge where cfg_clk rises, which the removal check one edge late does not
# see, and D being 0 makes that harmless. From fb one fb period bounds the recovery, and removal is
# not checked.
set_max_delay 5 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks cfg_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks cfg_clk]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl

set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set control_outputs [get_ports {en band[*] trim[*] force_en force_sel[*] dcc_on lock reg_rdata[*]}]
set cfg_outside [at_mean_arrival cfg_clk]
set_input_delay {*}$cfg_outside -max 4 $register_inputs
set_input_delay {*}$cfg_outside -min 0 $register_inputs
set_output_delay {*}$cfg_outside -max 4 $control_outputs
set_output_delay {*}$cfg_outside -min 0 $control_outputs

# cfg_clk port
# The budgets above count from the registers' mean arrival of cfg_clk, and the outside times the port
# from the pin, so the pin's rising edge must not come later than that mean. The slow corner's mean
# bounds both corners, since the fast corner's clock arrives earlier. Before the tree the mean is not
# known, and the bound waits for the second reading.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_max_delay [mean_clock_arrival cfg_clk slow] -from [get_clocks cfg_clk] -rise_to [get_ports cfg_clk]
}

# asynchronous reset
# rst_n meets a two-flop synchroniser. Its setup check bounds the wire to the first stage, and a
# hold check has no meaning for it.
set ref_outside [at_mean_arrival ref_clk]
set_input_delay {*}$ref_outside 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# divider phases
# fb_phase is the divider's Johnson state, sampled bit by bit through two-flop synchronisers on
# ref_clk. The Johnson code changes one bit at a time, so a sample taken while a bit switches is
# wrong by one state at most. That is true only while the four bits reach their first flops
# together, because at lock the sample sits on the fb edge. A max and a min delay hold every bit's
# path from its pin, setup and hold of the flop included, in one window at both corners. The input
# delay has no reference pin, so that the window counts from the pin and not from the clock tree.
# One window spans both corners' delays, so the flow bench reads the spread itself from the layout.
set phase_inputs [get_ports {fb_phase[*]}]
set_input_delay -clock ref_clk 0 $phase_inputs
set_max_delay 0.4 -ignore_clock_latency -from $phase_inputs
set_min_delay 0.02 -ignore_clock_latency -from $phase_inputs
