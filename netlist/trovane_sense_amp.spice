* Trovane column sense amplifier, StrongARM latch with NAND2 hold latch

.subckt trovane_sense_amp INP INN SAE Q VDD VSS

* PMOS at L = 0.18, since at 0.15 a pfet_01v8 leaks about 200 nA/um at ff_hot

* tail
* pair's width at minimum length, sized for 0.7 ns at ss_cold with 100 mV in
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, two fingers a side
* 2 um2 of gate a side, twice the first cut, for an offset sigma of 8 to 9 mV with the latch below.
* The kick on nBL and REF grows with it and stays common mode, because REF carries nBL's load.
* Fingers let the pair be drawn common-centroid (ABBA).
XINP1 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINP2 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINN1 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINN2 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled NMOS
* Their Vt difference reaches the input almost unattenuated at a VDD common mode. 1 um2 a side at
* L = 0.25 decides in 0.62 ns at ss_cold with 100 mV in. Two fingers of twice the width took
* 0.02 mW more in the power bench, because every read charges their gates and drains again.
XLN OUTN OUTP XN VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP OUTP OUTN XP VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled PMOS
* 0.3 um2, they switch on only after the NMOS pair has split the outputs
XUN OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUP OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while SAE is low
* small, they only restore a few fF in the low half of the cycle
XRON OUTN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
XROP OUTP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRXN XN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRXP XP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffers
* The NAND latch must not load OUTN and OUTP directly, because its load changes with the stored
* state and shifts the offset by tens of mV.
XANN SETX OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XANP SETX OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBNN SETB SETX VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBNP SETB SETX VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XANR RSTX OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAPR RSTX OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBNR RSTB RSTX VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBPR RSTB RSTX VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold latch, set by OUTN low
* set and reset gates identical, 2x stack
XSN1 LQ SETB SN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN2 SN LQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP1 LQ SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP2 LQ LQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold latch, reset by OUTP low
* mirror of the set gate
XRN1 LQB RSTB RN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRN2 RN LQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRP1 LQB RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRP2 LQB LQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverter, Q high when INP stayed above INN
* 2:1 PMOS to balance edges into the output wire
XON Q LQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOP Q LQB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends trovane_sense_amp
