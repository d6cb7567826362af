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
# Logic maps to single-stage gates only (the two-level cells and nor4 are slow at
# ss_n40C_1v40), with inverters where a polarity is missing
set single_stage {nand2_1 nand3_1 nor2_1 nor3_1 a21oi_1 a22oi_1 a31oi_1 a211oi_1
                  o21ai_0 o22ai_1 o31ai_1 o211ai_1 inv_1 clkinv_1}
set fh [open $lib]
set cells [regexp -all -inline {cell \("sky130_fd_sc_hd__(\w+)"\)} [read $fh]]
close $fh
set dont_use {}
foreach {match cell} $cells {
    if {[lsearch -exact $single_stage $cell] < 0 && ![string match {d[fl]*} $cell] && ![string match {s[de]*} $cell] && ![string match edf* $cell] && $cell ne "conb_1"} {
        lappend dont_use -dont_use sky130_fd_sc_hd__$cell
    }
}
yosys abc -D 1000 -liberty $lib {*}$dont_use
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys opt_clean -purge
yosys check -assert
yosys tee -o $out/trovane_ctrl_stat.txt stat -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $out/trovane_ctrl_synth.v
