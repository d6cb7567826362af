* Trovane row driver, WL and nWL for writes, RWL for reads

.subckt trovane_row_driver PA PB WLE RWLE PCH_B WL nWL RWL VDD VSS

* PMOS at L = 0.18, since at 0.15 a pfet_01v8 leaks about 200 nA/um at ff_hot

* row select, NOR2 of the two active-low predecoded lines
* series PMOS at twice the width of the NMOS pull-downs
XNSA SEL PA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSB SEL PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSA S1 PA VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPSB SEL PB S1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* write select, NAND2 of SEL and WLE
XNWA WA SEL W1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNWB W1 WLE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPWA WA SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPWB WA WLE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WL, one stage after WA, about 30 fF of gates and wire
XNWL WL WA VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPWL WL WA VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* nWL, two stages after WA
* The extra stage makes nWL trail WL, most when WL falls and nWL rises through a PMOS at ss_cold.
* A first stage of 0.84/1.26 and a 4.0 um pull-up keep that skew under 100 ps.
XNWM WM WA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPWM WM WA VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNNW nWL WM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPNW nWL WM VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* read select, NAND3 of SEL, RWLE and PCH_B, so RWL stays low while precharge is on
XNRA RA SEL R1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNRB R1 RWLE R2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNRC R2 PCH_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPRA RA SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRB RA RWLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPRC RA PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RWL, about 20 fF of read-port gates and wire
XNRL RWL RA VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRL RWL RA VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends trovane_row_driver
