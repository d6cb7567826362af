* Trovane nBL precharge, matched VREF sampler onto REF, and this column's share of VREF decoupling

.subckt trovane_precharge nBL REF BL VREF PCH_B VDD VSS

* BL only passes through

* PMOS at L = 0.18, since at 0.15 a pfet_01v8 leaks about 200 nA/um at ff_hot

* nBL precharge, recovers 25 fF from a full '0' read within one tick
XPN nBL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REF sampler, same device and same gate so both nodes see the same injection
XPR REF PCH_B VREF VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF decoupling, NMOS in inversion with the gate on VREF
* When PCH_B rises, the 16 samplers push their channel charge into VREF, and each REF keeps the
* level it sees when its sampler turns off. Behind a 500 ohm source, 16 shares of 32 um2 (about
* 4 pF) hold that bump to 1 to 4 mV. A kit capacitor would need its own corners, so we use gate oxide.
XCD1 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCD2 VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends trovane_precharge
