* sky130_fd_sc_hd__conb_1 stand-in written for the generator test
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
R0 VPWR HI 0.01
R1 LO VGND 0.01
.ends
