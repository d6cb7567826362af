trovane read access, one column with the controller as transistors

.include $ROOT/netlist/trovane_column.spice
.include $ROOT/build/ctrl/trovane_ctrl.spice
.include $ROOT/build/extracted/sky130_fd_sc_hd__buf_2.spice

* supplies, VREF from outside through a 500 ohm source
VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd-0.1}
RREF VREFS VREF 500

* reset released away from a clock edge, as in the stimulus run
VRST rst_s 0 PWL(0 0 6.1n 0 6.2n {vdd})

* 400 MHz clock and user inputs, run in Icarus at build time against the controller's RTL
asource [clk_d en_d we_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d cyc_d probe_d] drive
.model drive d_source input_file="$ROOT/build/stim/drive_read_access.txt"
abridge [clk_d en_d we_d a1_d a0_d d0_d cyc_d probe_d] [clk_s en_s we_s a1_s a0_s d0_s cyc probe] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* kit buffers into the controller and the column
XBclk clk_s 0 0 VDD VDD clk sky130_fd_sc_hd__buf_2
XBrst rst_s 0 0 VDD VDD rst_n sky130_fd_sc_hd__buf_2
XBen en_s 0 0 VDD VDD en sky130_fd_sc_hd__buf_2
XBwe we_s 0 0 VDD VDD we sky130_fd_sc_hd__buf_2
XBa0 a0_s 0 0 VDD VDD sel0_n sky130_fd_sc_hd__buf_2
XBa1 a1_s 0 0 VDD VDD sel1_n sky130_fd_sc_hd__buf_2
XBd0 d0_s 0 0 VDD VDD d sky130_fd_sc_hd__buf_2
RSPD VDD spd 10k

* controller and control drivers
XCTRL clk rst_n spd en we pch_b_c wle_c rwle_c sae_c last VDD 0 trovane_ctrl
XCD pch_b_c sae_c wle_c rwle_c PCH_B SAE WLE RWLE VDD 0 trovane_ctrl_driver

* row 0 and one driver standing for rows 1 to 15 of this column
XRD0 sel0_n 0 WLE RWLE PCH_B WL0 nWL0 RWL0 VDD 0 trovane_row_driver
XRDO sel1_n 0 WLE RWLE PCH_B WLO nWLO RWLO VDD 0 trovane_row_driver

* replica row, as the top level places it
XRDR 0 0 0 RWLE PCH_B WLR nWLR RWLR VDD 0 trovane_row_driver

* the other 14 row drivers, unselected, on WLE, RWLE and PCH_B
XRDU2 VDD VDD WLE RWLE PCH_B WLU2 nWLU2 RWLU2 VDD 0 trovane_row_driver
XRDU3 VDD VDD WLE RWLE PCH_B WLU3 nWLU3 RWLU3 VDD 0 trovane_row_driver
XRDU4 VDD VDD WLE RWLE PCH_B WLU4 nWLU4 RWLU4 VDD 0 trovane_row_driver
XRDU5 VDD VDD WLE RWLE PCH_B WLU5 nWLU5 RWLU5 VDD 0 trovane_row_driver
XRDU6 VDD VDD WLE RWLE PCH_B WLU6 nWLU6 RWLU6 VDD 0 trovane_row_driver
XRDU7 VDD VDD WLE RWLE PCH_B WLU7 nWLU7 RWLU7 VDD 0 trovane_row_driver
XRDU8 VDD VDD WLE RWLE PCH_B WLU8 nWLU8 RWLU8 VDD 0 trovane_row_driver
XRDU9 VDD VDD WLE RWLE PCH_B WLU9 nWLU9 RWLU9 VDD 0 trovane_row_driver
XRDU10 VDD VDD WLE RWLE PCH_B WLU10 nWLU10 RWLU10 VDD 0 trovane_row_driver
XRDU11 VDD VDD WLE RWLE PCH_B WLU11 nWLU11 RWLU11 VDD 0 trovane_row_driver
XRDU12 VDD VDD WLE RWLE PCH_B WLU12 nWLU12 RWLU12 VDD 0 trovane_row_driver
XRDU13 VDD VDD WLE RWLE PCH_B WLU13 nWLU13 RWLU13 VDD 0 trovane_row_driver
XRDU14 VDD VDD WLE RWLE PCH_B WLU14 nWLU14 RWLU14 VDD 0 trovane_row_driver
XRDU15 VDD VDD WLE RWLE PCH_B WLU15 nWLU15 RWLU15 VDD 0 trovane_row_driver

* measured column
XCOL d q nBL REF BL WL0 WLO WLO WLO WLO WLO WLO WLO WLO WLO WLO WLO WLO WLO WLO WLO
+ nWL0 nWLO nWLO nWLO nWLO nWLO nWLO nWLO nWLO nWLO nWLO nWLO nWLO nWLO nWLO nWLO
+ RWL0 RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO RWLO
+ RWLR PCH_B SAE VREF VDD 0 trovane_column
CQ q 0 5f

* the other 15 columns' cells on row 0
XLC1 BLL nBLL WL0 nWL0 RWL0 SL1 SBL1 VDD 0 trovane_bitcell
XLC2 BLL nBLL WL0 nWL0 RWL0 SL2 SBL2 VDD 0 trovane_bitcell
XLC3 BLL nBLL WL0 nWL0 RWL0 SL3 SBL3 VDD 0 trovane_bitcell
XLC4 BLL nBLL WL0 nWL0 RWL0 SL4 SBL4 VDD 0 trovane_bitcell
XLC5 BLL nBLL WL0 nWL0 RWL0 SL5 SBL5 VDD 0 trovane_bitcell
XLC6 BLL nBLL WL0 nWL0 RWL0 SL6 SBL6 VDD 0 trovane_bitcell
XLC7 BLL nBLL WL0 nWL0 RWL0 SL7 SBL7 VDD 0 trovane_bitcell
XLC8 BLL nBLL WL0 nWL0 RWL0 SL8 SBL8 VDD 0 trovane_bitcell
XLC9 BLL nBLL WL0 nWL0 RWL0 SL9 SBL9 VDD 0 trovane_bitcell
XLC10 BLL nBLL WL0 nWL0 RWL0 SL10 SBL10 VDD 0 trovane_bitcell
XLC11 BLL nBLL WL0 nWL0 RWL0 SL11 SBL11 VDD 0 trovane_bitcell
XLC12 BLL nBLL WL0 nWL0 RWL0 SL12 SBL12 VDD 0 trovane_bitcell
XLC13 BLL nBLL WL0 nWL0 RWL0 SL13 SBL13 VDD 0 trovane_bitcell
XLC14 BLL nBLL WL0 nWL0 RWL0 SL14 SBL14 VDD 0 trovane_bitcell
XLC15 BLL nBLL WL0 nWL0 RWL0 SL15 SBL15 VDD 0 trovane_bitcell
CBLL BLL 0 90f
CNBLL nBLL 0 90f
RNBLL nBLL VDD 10k

* the other 15 columns' precharge, VREF decoupling, REF dummies and sense amplifiers
XLP1 nBLP1 REFP1 VREF PCH_B VDD 0 trovane_precharge
XLD1 REFP1 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS1 nBLP1 REFP1 SAE QL1 VDD 0 trovane_sense_amp
CLN1 nBLP1 0 25f
CLR1 REFP1 0 25f
XLP2 nBLP2 REFP2 VREF PCH_B VDD 0 trovane_precharge
XLD2 REFP2 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS2 nBLP2 REFP2 SAE QL2 VDD 0 trovane_sense_amp
CLN2 nBLP2 0 25f
CLR2 REFP2 0 25f
XLP3 nBLP3 REFP3 VREF PCH_B VDD 0 trovane_precharge
XLD3 REFP3 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS3 nBLP3 REFP3 SAE QL3 VDD 0 trovane_sense_amp
CLN3 nBLP3 0 25f
CLR3 REFP3 0 25f
XLP4 nBLP4 REFP4 VREF PCH_B VDD 0 trovane_precharge
XLD4 REFP4 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS4 nBLP4 REFP4 SAE QL4 VDD 0 trovane_sense_amp
CLN4 nBLP4 0 25f
CLR4 REFP4 0 25f
XLP5 nBLP5 REFP5 VREF PCH_B VDD 0 trovane_precharge
XLD5 REFP5 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS5 nBLP5 REFP5 SAE QL5 VDD 0 trovane_sense_amp
CLN5 nBLP5 0 25f
CLR5 REFP5 0 25f
XLP6 nBLP6 REFP6 VREF PCH_B VDD 0 trovane_precharge
XLD6 REFP6 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS6 nBLP6 REFP6 SAE QL6 VDD 0 trovane_sense_amp
CLN6 nBLP6 0 25f
CLR6 REFP6 0 25f
XLP7 nBLP7 REFP7 VREF PCH_B VDD 0 trovane_precharge
XLD7 REFP7 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS7 nBLP7 REFP7 SAE QL7 VDD 0 trovane_sense_amp
CLN7 nBLP7 0 25f
CLR7 REFP7 0 25f
XLP8 nBLP8 REFP8 VREF PCH_B VDD 0 trovane_precharge
XLD8 REFP8 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS8 nBLP8 REFP8 SAE QL8 VDD 0 trovane_sense_amp
CLN8 nBLP8 0 25f
CLR8 REFP8 0 25f
XLP9 nBLP9 REFP9 VREF PCH_B VDD 0 trovane_precharge
XLD9 REFP9 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS9 nBLP9 REFP9 SAE QL9 VDD 0 trovane_sense_amp
CLN9 nBLP9 0 25f
CLR9 REFP9 0 25f
XLP10 nBLP10 REFP10 VREF PCH_B VDD 0 trovane_precharge
XLD10 REFP10 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS10 nBLP10 REFP10 SAE QL10 VDD 0 trovane_sense_amp
CLN10 nBLP10 0 25f
CLR10 REFP10 0 25f
XLP11 nBLP11 REFP11 VREF PCH_B VDD 0 trovane_precharge
XLD11 REFP11 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS11 nBLP11 REFP11 SAE QL11 VDD 0 trovane_sense_amp
CLN11 nBLP11 0 25f
CLR11 REFP11 0 25f
XLP12 nBLP12 REFP12 VREF PCH_B VDD 0 trovane_precharge
XLD12 REFP12 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS12 nBLP12 REFP12 SAE QL12 VDD 0 trovane_sense_amp
CLN12 nBLP12 0 25f
CLR12 REFP12 0 25f
XLP13 nBLP13 REFP13 VREF PCH_B VDD 0 trovane_precharge
XLD13 REFP13 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS13 nBLP13 REFP13 SAE QL13 VDD 0 trovane_sense_amp
CLN13 nBLP13 0 25f
CLR13 REFP13 0 25f
XLP14 nBLP14 REFP14 VREF PCH_B VDD 0 trovane_precharge
XLD14 REFP14 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS14 nBLP14 REFP14 SAE QL14 VDD 0 trovane_sense_amp
CLN14 nBLP14 0 25f
CLR14 REFP14 0 25f
XLP15 nBLP15 REFP15 VREF PCH_B VDD 0 trovane_precharge
XLD15 REFP15 RWLR PCH_B VDD 0 trovane_ref_dummy
XLS15 nBLP15 REFP15 SAE QL15 VDD 0 trovane_sense_amp
CLN15 nBLP15 0 25f
CLR15 REFP15 0 25f

* row and control wires as the top level carries them
CWL0 WL0 0 8.83f
CNWL0 nWL0 0 8.83f
CRWL0 RWL0 0 8.83f
CWLO WLO 0 8.83f
CNWLO nWLO 0 8.83f
CRWLO RWLO 0 8.83f
CRWLR RWLR 0 8.83f
CPCH PCH_B 0 14.98f
CSAE SAE 0 8.83f
CWLE WLE 0 6.14f
CRWLE RWLE 0 6.14f

.ic v(xcol.s0)={vdd} v(xcol.sb0)=0
.ic v(xcol.s1)=0 v(xcol.sb1)={vdd}
.ic v(xcol.s2)=0 v(xcol.sb2)={vdd}
.ic v(xcol.s3)=0 v(xcol.sb3)={vdd}
.ic v(xcol.s4)=0 v(xcol.sb4)={vdd}
.ic v(xcol.s5)=0 v(xcol.sb5)={vdd}
.ic v(xcol.s6)=0 v(xcol.sb6)={vdd}
.ic v(xcol.s7)=0 v(xcol.sb7)={vdd}
.ic v(xcol.s8)=0 v(xcol.sb8)={vdd}
.ic v(xcol.s9)=0 v(xcol.sb9)={vdd}
.ic v(xcol.s10)=0 v(xcol.sb10)={vdd}
.ic v(xcol.s11)=0 v(xcol.sb11)={vdd}
.ic v(xcol.s12)=0 v(xcol.sb12)={vdd}
.ic v(xcol.s13)=0 v(xcol.sb13)={vdd}
.ic v(xcol.s14)=0 v(xcol.sb14)={vdd}
.ic v(xcol.s15)=0 v(xcol.sb15)={vdd}

.option klu
.tran 50p 160n

.control
set num_threads=1
save v(VDD) v(clk) v(last) v(probe) v(q) v(SAE) v(PCH_B) v(nBL) v(REF) v(VREF) v(WL0) v(RWL0) v(RWLR)
+ v(xcol.s0) v(xcol.sb0) v(xcol.xc0.rd) v(xcol.xdum.rd)
run
wrdata read_access_waves.txt v(clk) v(SAE) v(RWL0) v(nBL) v(REF) v(xcol.s0) v(xcol.sb0) v(q) v(VREF) v(RWLR)
+ v(PCH_B) v(xcol.xc0.rd) v(xcol.xdum.rd)
let supply = v(VDD)[0]
let half = supply / 2
let sense = supply / 10

* every measure starts at -1, so one that fails shows
let tp1 = -1
let tp2 = -1
let tclk1 = -1
let tclk2 = -1
let tq1 = -1
let tq2 = -1
let tsae1 = -1
let tsae2 = -1
let tpch1 = -1
let nbl1 = -1
let ref1 = -1
let nbl2 = -1
let ref2 = -1
let vref0 = -1
let vrefmax = -1
let s0min = -1

* '1' read, row 0 holding 1 and the others 0, just after a read of the others
meas tran tp1 when v(probe)=half rise=1
let from1 = tp1 - 0.3n
meas tran tclk1 when v(clk)=half rise=1 from=$&from1
meas tran tq1 when v(q)=half rise=1 from=$&tclk1
meas tran tsae1 when v(SAE)=sense rise=1 from=$&tclk1
meas tran nbl1 find v(nBL) at=$&tsae1
meas tran ref1 find v(REF) at=$&tsae1
meas tran s0min min v(xcol.s0) from=$&tclk1 to=$&tq1

* VREF bump as PCH_B rises, peak over the tick from the clock edge
* The peak bounds the level that each REF keeps when its sampler turns off.
meas tran tpch1 when v(PCH_B)=sense rise=1 from=$&tclk1
meas tran vref0 find v(VREF) at=$&tpch1
let tpch_end = tpch1 + 2.5n
meas tran vrefmax max v(VREF) from=$&tpch1 to=$&tpch_end

* '0' read, row 0 holding 0 and the others 1
meas tran tp2 when v(probe)=half rise=2
let from2 = tp2 - 0.3n
meas tran tclk2 when v(clk)=half rise=1 from=$&from2
meas tran tq2 when v(q)=half fall=1 from=$&tclk2
meas tran tsae2 when v(SAE)=sense rise=1 from=$&tclk2
meas tran nbl2 find v(nBL) at=$&tsae2
meas tran ref2 find v(REF) at=$&tsae2

let ok = 1
if tp1 < 0 | tp2 < 0 | tclk1 < 0 | tclk2 < 0 | tq1 < 0 | tq2 < 0 | tsae1 < 0 | tsae2 < 0
  let ok = 0
end
if tpch1 < 0 | nbl1 < 0 | ref1 < 0 | nbl2 < 0 | ref2 < 0 | vref0 < 0 | vrefmax < 0 | s0min < 0
  let ok = 0
end

if ok > 0
  let access1 = (tq1 - tclk1) * 1e9
  let access0 = (tq2 - tclk2) * 1e9
  let worst = max(access1, access0)
  let margin1 = (nbl1 - ref1) * 1000
  let margin0 = (ref2 - nbl2) * 1000
  let swing = (supply - nbl2) * 1000
  let bump = (vrefmax - vref0) * 1000
  let disturb = (supply - s0min) * 1000
  echo t_access_one_ns = $&access1
  echo t_access_zero_ns = $&access0
  echo t_access_ns = $&worst
  echo read_margin_mv = $&margin1
  echo zero_margin_mv = $&margin0
  echo zero_swing_mv = $&swing
  echo vref_bump_mv = $&bump
  echo read_disturb_mv = $&disturb
else
  echo "read_access: a read did not complete, no figure"
end
.endc

.end
