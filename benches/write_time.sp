trovane write time, one column at the far end of a written row

.include $ROOT/netlist/trovane_column.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0

* control inputs, 150 ps edges through 1k
* row 15 selected from 1 ns, two writes: D = 1 with WLE high over 3 to 7 ns, D = 0 over 11 to 15 ns
Vpa PAD 0 pwl(0 {vdd} 1n {vdd} 1.15n 0 17n 0 17.15n {vdd})
Rpa PAD PA 1k
Vpb PBD 0 pwl(0 {vdd} 1n {vdd} 1.15n 0 17n 0 17.15n {vdd})
Rpb PBD PB 1k
Vwle WLED 0 pwl(0 0 3n 0 3.15n {vdd} 7n {vdd} 7.15n 0 11n 0 11.15n {vdd} 15n {vdd} 15.15n 0)
Rwle WLED WLE 1k
Vd DD 0 pwl(0 0 1n 0 1.15n {vdd} 9n {vdd} 9.15n 0)
Rd DD D 1k

* precharge on, sense and read off
Vpch PCHD 0 0
Rpch PCHD PCH_B 1k
Vsae SAED 0 0
Rsae SAED SAE 1k
Vrwle RWLED 0 0
Rrwle RWLED RWLE 1k
* any level will do, the sense amplifier stays off
Vref VREFD 0 {vdd - 0.15}
Rref VREFD VREF 1k

* unselected rows held in hold
Rwl0 WL0 VSS 1k
Rnwl0 nWL0 VDD 1k
Rrwl0 RWL0 VSS 1k
Rwl1 WL1 VSS 1k
Rnwl1 nWL1 VDD 1k
Rrwl1 RWL1 VSS 1k
Rwl2 WL2 VSS 1k
Rnwl2 nWL2 VDD 1k
Rrwl2 RWL2 VSS 1k
Rwl3 WL3 VSS 1k
Rnwl3 nWL3 VDD 1k
Rrwl3 RWL3 VSS 1k
Rwl4 WL4 VSS 1k
Rnwl4 nWL4 VDD 1k
Rrwl4 RWL4 VSS 1k
Rwl5 WL5 VSS 1k
Rnwl5 nWL5 VDD 1k
Rrwl5 RWL5 VSS 1k
Rwl6 WL6 VSS 1k
Rnwl6 nWL6 VDD 1k
Rrwl6 RWL6 VSS 1k
Rwl7 WL7 VSS 1k
Rnwl7 nWL7 VDD 1k
Rrwl7 RWL7 VSS 1k
Rwl8 WL8 VSS 1k
Rnwl8 nWL8 VDD 1k
Rrwl8 RWL8 VSS 1k
Rwl9 WL9 VSS 1k
Rnwl9 nWL9 VDD 1k
Rrwl9 RWL9 VSS 1k
Rwl10 WL10 VSS 1k
Rnwl10 nWL10 VDD 1k
Rrwl10 RWL10 VSS 1k
Rwl11 WL11 VSS 1k
Rnwl11 nWL11 VDD 1k
Rrwl11 RWL11 VSS 1k
Rwl12 WL12 VSS 1k
Rnwl12 nWL12 VDD 1k
Rrwl12 RWL12 VSS 1k
Rwl13 WL13 VSS 1k
Rnwl13 nWL13 VDD 1k
Rrwl13 RWL13 VSS 1k
Rwl14 WL14 VSS 1k
Rnwl14 nWL14 VDD 1k
Rrwl14 RWL14 VSS 1k
Rrwlr RWLR VSS 1k

* selected row
XRD PA PB WLE RWLE PCH_B WL15 nWL15 RWL15 VDD VSS trovane_row_driver

* the other 15 columns on the row
* their BL is held at their stored 0, so both transmission-gate channels form under WL, the larger gate load
XL1 LBL1 LNBL1 LREF1 WL15 nWL15 RWL15 LQ1 LQB1 VDD VSS trovane_bitcell
Rlbl1 LBL1 VSS 1k
Rlnbl1 LNBL1 VDD 1k
Rlref1 LREF1 VDD 1k
XL2 LBL2 LNBL2 LREF2 WL15 nWL15 RWL15 LQ2 LQB2 VDD VSS trovane_bitcell
Rlbl2 LBL2 VSS 1k
Rlnbl2 LNBL2 VDD 1k
Rlref2 LREF2 VDD 1k
XL3 LBL3 LNBL3 LREF3 WL15 nWL15 RWL15 LQ3 LQB3 VDD VSS trovane_bitcell
Rlbl3 LBL3 VSS 1k
Rlnbl3 LNBL3 VDD 1k
Rlref3 LREF3 VDD 1k
XL4 LBL4 LNBL4 LREF4 WL15 nWL15 RWL15 LQ4 LQB4 VDD VSS trovane_bitcell
Rlbl4 LBL4 VSS 1k
Rlnbl4 LNBL4 VDD 1k
Rlref4 LREF4 VDD 1k
XL5 LBL5 LNBL5 LREF5 WL15 nWL15 RWL15 LQ5 LQB5 VDD VSS trovane_bitcell
Rlbl5 LBL5 VSS 1k
Rlnbl5 LNBL5 VDD 1k
Rlref5 LREF5 VDD 1k
XL6 LBL6 LNBL6 LREF6 WL15 nWL15 RWL15 LQ6 LQB6 VDD VSS trovane_bitcell
Rlbl6 LBL6 VSS 1k
Rlnbl6 LNBL6 VDD 1k
Rlref6 LREF6 VDD 1k
XL7 LBL7 LNBL7 LREF7 WL15 nWL15 RWL15 LQ7 LQB7 VDD VSS trovane_bitcell
Rlbl7 LBL7 VSS 1k
Rlnbl7 LNBL7 VDD 1k
Rlref7 LREF7 VDD 1k
XL8 LBL8 LNBL8 LREF8 WL15 nWL15 RWL15 LQ8 LQB8 VDD VSS trovane_bitcell
Rlbl8 LBL8 VSS 1k
Rlnbl8 LNBL8 VDD 1k
Rlref8 LREF8 VDD 1k
XL9 LBL9 LNBL9 LREF9 WL15 nWL15 RWL15 LQ9 LQB9 VDD VSS trovane_bitcell
Rlbl9 LBL9 VSS 1k
Rlnbl9 LNBL9 VDD 1k
Rlref9 LREF9 VDD 1k
XL10 LBL10 LNBL10 LREF10 WL15 nWL15 RWL15 LQ10 LQB10 VDD VSS trovane_bitcell
Rlbl10 LBL10 VSS 1k
Rlnbl10 LNBL10 VDD 1k
Rlref10 LREF10 VDD 1k
XL11 LBL11 LNBL11 LREF11 WL15 nWL15 RWL15 LQ11 LQB11 VDD VSS trovane_bitcell
Rlbl11 LBL11 VSS 1k
Rlnbl11 LNBL11 VDD 1k
Rlref11 LREF11 VDD 1k
XL12 LBL12 LNBL12 LREF12 WL15 nWL15 RWL15 LQ12 LQB12 VDD VSS trovane_bitcell
Rlbl12 LBL12 VSS 1k
Rlnbl12 LNBL12 VDD 1k
Rlref12 LREF12 VDD 1k
XL13 LBL13 LNBL13 LREF13 WL15 nWL15 RWL15 LQ13 LQB13 VDD VSS trovane_bitcell
Rlbl13 LBL13 VSS 1k
Rlnbl13 LNBL13 VDD 1k
Rlref13 LREF13 VDD 1k
XL14 LBL14 LNBL14 LREF14 WL15 nWL15 RWL15 LQ14 LQB14 VDD VSS trovane_bitcell
Rlbl14 LBL14 VSS 1k
Rlnbl14 LNBL14 VDD 1k
Rlref14 LREF14 VDD 1k
XL15 LBL15 LNBL15 LREF15 WL15 nWL15 RWL15 LQ15 LQB15 VDD VSS trovane_bitcell
Rlbl15 LBL15 VSS 1k
Rlnbl15 LNBL15 VDD 1k
Rlref15 LREF15 VDD 1k

* measured column at the far end
XCOL D DOUT nBL REF BL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 nWL0 nWL1 nWL2 nWL3 nWL4 nWL5 nWL6 nWL7 nWL8 nWL9 nWL10 nWL11 nWL12 nWL13 nWL14 nWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLR PCH_B SAE VREF VDD VSS trovane_column

* start states
* Every latch, the sense amplifier's hold latch too, gets a state, because a symmetric
* latch can settle at its metastable point in the operating point and draw crowbar current.
.ic v(xcol.s0)=0 v(xcol.sb0)={vdd}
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
.ic v(xcol.xsa.lq)=0 v(xcol.xsa.lqb)={vdd}
.ic v(LQ1)=0 v(LQB1)={vdd}
.ic v(LQ2)=0 v(LQB2)={vdd}
.ic v(LQ3)=0 v(LQB3)={vdd}
.ic v(LQ4)=0 v(LQB4)={vdd}
.ic v(LQ5)=0 v(LQB5)={vdd}
.ic v(LQ6)=0 v(LQB6)={vdd}
.ic v(LQ7)=0 v(LQB7)={vdd}
.ic v(LQ8)=0 v(LQB8)={vdd}
.ic v(LQ9)=0 v(LQB9)={vdd}
.ic v(LQ10)=0 v(LQB10)={vdd}
.ic v(LQ11)=0 v(LQB11)={vdd}
.ic v(LQ12)=0 v(LQB12)={vdd}
.ic v(LQ13)=0 v(LQB13)={vdd}
.ic v(LQ14)=0 v(LQB14)={vdd}
.ic v(LQ15)=0 v(LQB15)={vdd}

.save v(VDD) v(WL15) v(nWL15) v(WLE) v(D) v(BL) v(xcol.s15) v(xcol.sb15) v(xcol.xc15.nb) v(xcol.xc15.pb)

.control
tran 2p 18n
wrdata write_time_waves.txt v(wl15) v(nwl15) v(bl) v(xcol.s15) v(xcol.sb15) v(xcol.xc15.nb) v(xcol.xc15.pb)

let supply = v(vdd)[0]
let half = supply / 2
set half = "$&half"

* WL and nWL at the far column
let wl_up1 = -1
let wl_up2 = -1
let wl_down1 = -1
let wl_down2 = -1
let nwl_down1 = -1
let nwl_down2 = -1
let nwl_up1 = -1
let nwl_up2 = -1
meas tran wl_up1 when v(wl15) = $half rise = 1
meas tran wl_up2 when v(wl15) = $half rise = 2
meas tran wl_down1 when v(wl15) = $half fall = 1
meas tran wl_down2 when v(wl15) = $half fall = 2
meas tran nwl_down1 when v(nwl15) = $half fall = 1
meas tran nwl_down2 when v(nwl15) = $half fall = 2
meas tran nwl_up1 when v(nwl15) = $half rise = 1
meas tran nwl_up2 when v(nwl15) = $half rise = 2

* Q before each write and settled after it
let q_start1 = -1
let q_end1 = -1
let q_start2 = -1
let q_end2 = -1
meas tran q_start1 find v(xcol.s15) at = 2.9n
meas tran q_end1 find v(xcol.s15) at = 10.9n
meas tran q_start2 find v(xcol.s15) at = 10.9n
meas tran q_end2 find v(xcol.s15) at = 18n

* cut nodes at the end of each write
meas tran nb_write1 find v(xcol.xc15.nb) at = 6.9n
meas tran pb_write2 find v(xcol.xc15.pb) at = 14.9n

let ok = 1
if wl_up1 < 0 | wl_up2 < 0 | wl_down1 < 0 | wl_down2 < 0
  let ok = 0
end
if nwl_down1 < 0 | nwl_down2 < 0 | nwl_up1 < 0 | nwl_up2 < 0
  let ok = 0
end

* each write must leave Q at the other rail
* A cell left unwritten prints as its figure the time it was watched after WL rose,
* which its write time exceeds, so the row fails on a number.
let unwritten = 0
if q_start1 > 0.1 * supply | q_end1 < 0.9 * supply
  echo "write 0 to 1 did not flip the cell"
  let unwritten = (10.9n - wl_up1) * 1e9
  let ok = 0
end
if q_start2 < 0.9 * supply | q_end2 > 0.1 * supply
  echo "write 1 to 0 did not flip the cell"
  let unwritten = max(unwritten, (18n - wl_up2) * 1e9)
  let ok = 0
end

let q_mark1 = q_start1 + 0.9 * (q_end1 - q_start1)
let q_mark2 = q_start2 + 0.9 * (q_end2 - q_start2)
set q_mark1 = "$&q_mark1"
set q_mark2 = "$&q_mark2"
set from1 = "$&wl_up1"
set from2 = "$&wl_up2"
let q_up = -1
let q_down = -1
meas tran q_up when v(xcol.s15) = $q_mark1 rise = 1 td = $from1
meas tran q_down when v(xcol.s15) = $q_mark2 fall = 1 td = $from2
if q_up < 0 | q_down < 0
  let ok = 0
end

if ok > 0
  let write_up = (q_up - wl_up1) * 1e9
  let write_down = (q_down - wl_up2) * 1e9
  let t_write = max(write_up, write_down)
  let skew = vector(4)
  let skew[0] = abs(nwl_down1 - wl_up1)
  let skew[1] = abs(nwl_down2 - wl_up2)
  let skew[2] = abs(nwl_up1 - wl_down1)
  let skew[3] = abs(nwl_up2 - wl_down2)
  let wl_skew = vecmax(skew) * 1e12
  echo "t_write_up_ns = $&write_up"
  echo "t_write_down_ns = $&write_down"
  echo "t_write_ns = $&t_write"
  echo "wl_skew_ps = $&wl_skew"
  echo "nb_cut_v = $&nb_write1"
  echo "pb_cut_v = $&pb_write2"
else
  if unwritten > 0 & wl_up1 > 0 & wl_up2 > 0
    echo "t_write_ns = $&unwritten"
  else
    echo "write measurement incomplete, no figure"
  end
end
.endc
.end
