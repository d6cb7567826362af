# Trovane controller constraints, read by `make sta` and by the controller's flow.
# ctrl_mode is "slow" at ss_n40C_1v40, where FAST is illegal, and "both" elsewhere.
if {![info exists ctrl_mode]} {
    set ctrl_mode [expr {[info exists ::env(CTRL_MODE)] ? $::env(CTRL_MODE) : "both"}]
}

# EN, WE and SPD setup and hold around the sampling edge, as the user rule gives them
set input_setup 1.0
set input_hold 1.0

create_clock -name clk -period 2.5 [get_ports clk]
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# In SLOW the step clock has one edge in five, and only the prescaler and the gate's
# enable see every 400 MHz edge
if {$ctrl_mode eq "slow"} {
    set_case_analysis 0 [get_pins -of_objects [get_nets fast] -filter "direction==output"]
    create_generated_clock -name step -source [get_ports clk] -edges {1 2 11} \
        [get_pins step_clock_gate/GCLK]
    set_propagated_clock [get_clocks step]
    set output_clock step
} else {
    set output_clock clk
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n spd en we}]
set_input_delay -max [expr {2.5 - $input_setup}] -clock clk [get_ports {spd en we}]
set_input_delay -min $input_hold -clock clk [get_ports {spd en we}]

# rst_n is released while the sequencer's gate is shut (reset forces SLOW and holds the
# prescaler), so the first register edge after it is at least four ticks away. Only the
# prescaler's first bit can change at the first edge, and a late change shifts its phase.
set_false_path -from [get_ports rst_n]

# Read and write change only at the step into state 7, where every window is closed,
# and the first edge that reads them is the step into state 0, one tick later
set_multicycle_path 2 -setup -from [get_cells -of_objects \
    [get_pins -of_objects [get_nets {en_sample we_sample}] -filter "direction==output"]]
set_multicycle_path 1 -hold -from [get_cells -of_objects \
    [get_pins -of_objects [get_nets {en_sample we_sample}] -filter "direction==output"]]

# Bit 2 of the state falls only in the step from state 5 to 6, where bit 1 is low and
# holds every window shut, so the rise of its inverse never opens a window
set_false_path -rise_through [get_pins {rwle_gate/B wle_gate/B read_window_gate/B}]

# `last` rises only with bit 0 (state 6 to 7) and falls only with bit 1 (7 to 0). The
# other edges of its inputs come in steps where another input already holds it low.
# Bit 2 falls only into state 6, with bit 0 low, and bit 1 only into state 4 and bit 0
# only into state 5, both with bit 2 high.
set_false_path -rise_through [get_pins {last_gate/A last_gate/B}]
set_false_path -fall_through [get_pins last_gate/C]

# The outputs drive the macro's control drivers, an inverter and a short wire each
set_output_delay -max 0.5 -clock $output_clock [all_outputs]
set_output_delay -min 0.0 -clock $output_clock [all_outputs]
set_load 0.01 [all_outputs]
