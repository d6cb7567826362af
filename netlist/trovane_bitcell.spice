* Trovane ten-transistor cell, write cuts inverter B's loop in its own row

.subckt trovane_bitcell BL nBL REF WL nWL RWL Q QB VDD VSS

* REF runs through the cell beside nBL and touches no device, so it carries the same wire as nBL

* inverter A (Q to QB), never cut
* L = 0.25 for hold mismatch and leakage
XNA QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inverter B (QB to Q) with its loop cut by WL and nWL
* latch pair sized as inverter A so the butterfly is symmetric
XNB Q QB NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB Q QB PB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cut devices short, on in hold, so they add little series resistance
* every PMOS is 0.18 long: at 0.15 a pfet_01v8 leaks about 200 nA/um at ff_hot
XNC NB nWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC PB WL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write transmission gate BL to Q
* both halves minimum width, Q has no fight to win once B is cut
XNT BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT BL nWL Q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read port, nBL pulled down when QB is high
* minimum stack still gives over 20 uA into nBL at ss_cold
XNR nBL RWL RD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND RD QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trovane_bitcell
