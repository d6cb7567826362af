# OpenSTA on the synthesised controller at one corner, run by scripts/sta_ctrl.py
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
read_liberty $lib_dir/sky130_fd_sc_hd__$::env(STA_CORNER).lib
read_verilog $::env(STA_NETLIST)
link_design trovane_ctrl
read_sdc $::env(STA_SDC)

puts "mode: $ctrl_mode"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 3 -fields {fanout}
report_checks -path_delay min -digits 3 -fields {fanout}
report_check_types -violators
