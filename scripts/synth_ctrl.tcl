# Trovane controller synthesis to sky130_fd_sc_hd, run as yosys -c
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(CTRL_OUT)

yosys read_liberty -lib $lib
yosys read_verilog -sv rtl/trovane_ctrl.sv
yosys hierarchy -check -top trovane_ctrl
yosys synth -top trovane_ctrl -flatten

# Flip-flops keep their RTL names
yosys splitnets
yosys rename -wire t:*DFF*
yosys dfflibmap -liberty $lib
yosys abc -dont_use *lpflow* -liberty $lib
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys opt_clean -purge
yosys check -assert
yosys tee -o $out/trovane_ctrl_stat.txt stat -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $out/trovane_ctrl_synth.v
