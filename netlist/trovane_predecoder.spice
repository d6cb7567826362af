* Trovane 2-to-4 predecoder, active-low outputs

.subckt trovane_predecoder A1 A0 P3 P2 P1 P0 VDD VSS

* PMOS at L = 0.18, since at 0.15 a pfet_01v8 leaks about 200 nA/um at ff_hot

* address complements
XN1 A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 A1B A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN0 A0B A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0 A0B A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* four NAND2, each drives four row-driver NOR inputs and the vertical wire
* series NMOS at twice the width to match the pull-up
XN0A P0 A1B N0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN0B N0 A0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP0A P0 A1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP0B P0 A0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XN1A P1 A1B N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1B N1 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1A P1 A1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1B P1 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XN2A P2 A1 N2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2B N2 A0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2A P2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2B P2 A0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XN3A P3 A1 N3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3B N3 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3A P3 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3B P3 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends trovane_predecoder
