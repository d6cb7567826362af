* Trovane drawn column: sense amplifier, write driver, REF dummy, precharge and four cells

.subckt trovane_core D Q BL nBL REF WL0 WL1 WL2 WL3 nWL0 nWL1 nWL2 nWL3 RWL0 RWL1 RWL2 RWL3 RWLR PCH_B SAE VREF VDD VSS

* cells, row 0 next to the precharge
XC0 BL nBL REF WL0 nWL0 RWL0 S0 SB0 VDD VSS trovane_bitcell
XC1 BL nBL REF WL1 nWL1 RWL1 S1 SB1 VDD VSS trovane_bitcell
XC2 BL nBL REF WL2 nWL2 RWL2 S2 SB2 VDD VSS trovane_bitcell
XC3 BL nBL REF WL3 nWL3 RWL3 S3 SB3 VDD VSS trovane_bitcell

* periphery
XPRE nBL REF BL VREF PCH_B VDD VSS trovane_precharge
XDUM REF BL nBL RWLR PCH_B VDD VSS trovane_ref_dummy
XWD D BL nBL REF VDD VSS trovane_write_driver
XSA nBL REF SAE Q VDD VSS trovane_sense_amp

.ends trovane_core
