* sky130_fd_sc_hd__nand2_1 stand-in written for the generator test, ports in a shuffled order
.subckt sky130_fd_sc_hd__nand2_1 B VGND
+ Y VNB A VPB VPWR
X0 Y A a_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a_1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
