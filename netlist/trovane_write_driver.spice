* Trovane write driver, D to BL through two inverters

.subckt trovane_write_driver D BL nBL REF VDD VSS

* nBL and REF only pass through

* PMOS at L = 0.18, since at 0.15 a pfet_01v8 leaks about 200 nA/um at ff_hot

* input stage, one small load on the data pin
XN1 DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BL stage, about 15 fF of transmission gates and wire in 100 ps
XN2 BL DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 BL DB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends trovane_write_driver
