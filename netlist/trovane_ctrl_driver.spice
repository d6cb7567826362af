* Trovane control drivers, controller outputs to the array's control lines

.subckt trovane_ctrl_driver PCH_B_IN SAE_IN WLE_IN RWLE_IN PCH_B SAE WLE RWLE VDD VSS

* PMOS at L = 0.18, since at 0.15 a pfet_01v8 leaks about 200 nA/um at ff_hot

* PCH_B, 32 precharge gates, 16 NAND3 inputs and wire, about 65 fF
XNP1 PCHN PCH_B_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPP1 PCHN PCH_B_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP2 PCH_B PCHN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP2 PCH_B PCHN VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SAE, 16 sense amplifiers and wire, 110 to 140 fF
XNS1 SAEN SAE_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1 SAEN SAE_IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2 SAE SAEN VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS2 SAE SAEN VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WLE, 16 row-driver NAND2 inputs and wire, about 25 fF
XNW1 WLEN WLE_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPW1 WLEN WLE_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNW2 WLE WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPW2 WLE WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RWLE, 16 row-driver NAND3 inputs and wire, about 25 fF
XNR1 RWLEN RWLE_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR1 RWLEN RWLE_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR2 RWLE RWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR2 RWLE RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends trovane_ctrl_driver
