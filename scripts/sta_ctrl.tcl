# OpenSTA on the synthesised controller at one corner, run by scripts/sta_ctrl.py
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
read_liberty $lib_dir/sky130_fd_sc_hd__$::env(STA_CORNER).lib
read_verilog $::env(STA_NETLIST)
link_design trovane_ctrl

# Clock and derate
create_clock -name clk -period 2.5 [get_ports clk]
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come from the user's registers on the same clock, and the outputs drive the
# macro's control drivers (an inv_1 and a short wire, as in the transistor bench)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n spd en we}]
set_input_delay -max 1.0 -clock clk [get_ports {spd en we}]
set_input_delay -min 0.3 -clock clk [get_ports {spd en we}]
# Reset is asserted at once and released through the two synchronising flip-flops,
# so the pin has no timing relation to the clock
set_false_path -from [get_ports rst_n]
set_output_delay -max 0.5 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Registers behind the two clock gates
set gated_regs {}
foreach gate {cycle_gate block_gate} {
    set net [get_nets -of_objects [get_pins $gate/GCLK]]
    foreach pin [get_pins -of_objects $net -filter "direction==input"] {
        lappend gated_regs [get_cells -of_objects $pin]
    }
}

# The cycle register changes only at tick 0 and the block counter only at the edge
# that starts phase 7. Every decode that reads them one tick later (at tick 0 or in
# phase 7) is masked by a phase term or has the same value in both states, so a path
# from them to the free-clock registers truly has two ticks.
set_multicycle_path 2 -setup -from $gated_regs
set_multicycle_path 1 -hold -from $gated_regs

# Reset release reaches the gated registers while both gates are shut (last and
# slow are held at 0 by the same reset), so no gated clock edge follows it closely
set_false_path -hold -from [get_cells {rst_release_n*}] -to $gated_regs

puts "gated registers: [llength $gated_regs]"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 3 -fields {fanout}
report_checks -path_delay min -digits 3 -fields {fanout}
