# Constraints of the logic

current_design makfrac_logic
source /opt/signoff/sdc.tcl

# Clocks
# clk_div comes first, because the flow takes the synthesis period from it.
create_clock -name clk_div -period 4.0 [get_ports clk_div]
create_clock -name clk_ref -period 8.0 [get_ports clk_ref]

# Delayed copies of both edges, each clocking one sampler of the lock detector
create_clock -name ref_late -period 8.0 [get_ports ref_late]
create_clock -name div_late -period 4.0 [get_ports div_late]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set derate 0.05
set_timing_derate -early -cell_delay [expr {1.0 - $derate}]
set_timing_derate -late  -cell_delay [expr {1.0 + $derate}]
set_timing_derate -early -net_delay  [expr {1.0 - $derate}]
set_timing_derate -late  -net_delay  [expr {1.0 + $derate}]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Fabric bus, reset and analog controls, a quarter period each side
set fabric [at_mean_arrival clk_ref]
set fabric_inputs [get_ports {rst reg_write reg_addr[*] reg_wdata[*]}]
set fabric_outputs [get_ports {reg_rdata[*] osc_en osc_fast pump_en pre_en sel_lo sel_hi c2_on
                               band[*] trim[*] rst_div rst_pfd en_out}]
set_input_delay {*}$fabric -max 2.0 $fabric_inputs
set_input_delay {*}$fabric -min 0.0 $fabric_inputs
set_output_delay {*}$fabric -max 2.0 $fabric_outputs
set_output_delay {*}$fabric -min 0.0 $fabric_outputs

# Modulus to the sync
# The sync's first rank loads P on the falling edge of div, taken straight from
# the divider, so P counts from the port's edge and the tree's latency is spent
# inside the half period. The 0.5 ns covers the rank's setup and the route.
set p_budget 0.5
set_output_delay -clock clk_div -clock_fall -max $p_budget [get_ports {P[*]}]
set_output_delay -clock clk_div -clock_fall -min 0.0 [get_ports {P[*]}]

# Detector pulses, sampled as levels by the delayed edges
# The sampling window is the delay cell's 1 ns or more, so each pin reaches
# its sampler within 0.3 ns. The pulses have no hold relation to the edges.
set_input_delay -clock ref_late 0.0 [get_ports up]
set_input_delay -clock div_late 0.0 [get_ports dn]
set_max_delay 0.3 -from [get_ports {up dn}]
set_false_path -hold -from [get_ports {up dn}]

# The restart trial's sample of dnb enters the reference domain through two flops
set_false_path -from [get_ports dnb]

# Window comparators, through two-flop synchronizers into the reference domain
# They are also read back on the bus as they stand.
set_false_path -from [get_ports {below above}]

# Clock domain crossings
# Every crossing goes through a synchronizer or a word held still while its
# toggle crosses, so each keeps a bound of one divider period and no hold check.
foreach {launch capture} {clk_ref clk_div clk_div clk_ref ref_late clk_ref div_late clk_ref} {
  set_max_delay 4.0 -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture]
  set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}
