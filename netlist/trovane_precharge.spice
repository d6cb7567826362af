* Trovane nBL precharge and matched VREF sampler onto REF

.subckt trovane_precharge nBL REF VREF PCH_B VDD

* PMOS at L = 0.18, since at 0.15 a pfet_01v8 leaks about 200 nA/um at ff_hot

* nBL precharge, recovers 25 fF from a full '0' read within one tick
XPN nBL PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REF sampler, same device and same gate so both nodes see the same injection
XPR REF PCH_B VREF VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends trovane_precharge
