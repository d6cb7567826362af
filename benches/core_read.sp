trovane drawn column, write and read back
* The drawn column extracted, with the other twelve cells of the column as extracted loads.
* Row 0 is written 1 and row 1 written 0, then both are read with D driving the complement.

* supply and reference
Vdd VDD 0 {vdd}
Vvref vref_drive 0 {vdd - 0.1}
Rvref vref_drive vref 500

* rows of the drawn cells, 100 ps edges through 200 ohm
Vwl0 wl0_drive 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
Vnwl0 nwl0_drive 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
Vwl1 wl1_drive 0 pwl(0 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0)
Vnwl1 nwl1_drive 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd})
Vrwl0 rwl0_drive 0 pwl(0 0 7.5n 0 7.6n {vdd} 12.5n {vdd} 12.6n 0)
Vrwl1 rwl1_drive 0 pwl(0 0 17.5n 0 17.6n {vdd} 22.5n {vdd} 22.6n 0)
Vrwlr rwlr_drive 0 pwl(0 0 7.5n 0 7.6n {vdd} 12.5n {vdd} 12.6n 0 17.5n 0 17.6n {vdd} 22.5n {vdd} 22.6n 0)
Rwl0 wl0_drive wl0 200
Rnwl0 nwl0_drive nwl0 200
Rwl1 wl1_drive wl1 200
Rnwl1 nwl1_drive nwl1 200
Rrwl0 rwl0_drive rwl0 200
Rrwl1 rwl1_drive rwl1 200
Rrwlr rwlr_drive rwlr 200
Rwl2 0 wl2 200
Rnwl2 VDD nwl2 200
Rrwl2 0 rwl2 200
Rwl3 0 wl3 200
Rnwl3 VDD nwl3 200
Rrwl3 0 rwl3 200

* precharge off for each read from its tick 0 to its tick 3, SAE from tick 1 to tick 3
Vpch pch_drive 0 pwl(0 0 7.5n 0 7.6n {vdd} 15n {vdd} 15.1n 0 17.5n 0 17.6n {vdd} 25n {vdd} 25.1n 0)
Vsae sae_drive 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0)
Rpch pch_drive pch_b 200
Rsae sae_drive sae 200

* data, 1 then 0 for the writes, the complement of the stored word in each read
Vd d_drive 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0 6.5n 0 6.6n 0 15.5n 0 15.6n {vdd})
Rd d_drive d 200

* drawn column and the rest of its cells, which hold alternating data
Xcore d q bl nbl ref wl0 wl1 wl2 wl3 nwl0 nwl1 nwl2 nwl3 rwl0 rwl1 rwl2 rwl3 rwlr pch_b sae vref VDD 0 trovane_core
Xload4 bl nbl ref 0 VDD 0 s4 sb4 VDD 0 trovane_bitcell
Xload5 bl nbl ref 0 VDD 0 s5 sb5 VDD 0 trovane_bitcell
Xload6 bl nbl ref 0 VDD 0 s6 sb6 VDD 0 trovane_bitcell
Xload7 bl nbl ref 0 VDD 0 s7 sb7 VDD 0 trovane_bitcell
Xload8 bl nbl ref 0 VDD 0 s8 sb8 VDD 0 trovane_bitcell
Xload9 bl nbl ref 0 VDD 0 s9 sb9 VDD 0 trovane_bitcell
Xload10 bl nbl ref 0 VDD 0 s10 sb10 VDD 0 trovane_bitcell
Xload11 bl nbl ref 0 VDD 0 s11 sb11 VDD 0 trovane_bitcell
Xload12 bl nbl ref 0 VDD 0 s12 sb12 VDD 0 trovane_bitcell
Xload13 bl nbl ref 0 VDD 0 s13 sb13 VDD 0 trovane_bitcell
Xload14 bl nbl ref 0 VDD 0 s14 sb14 VDD 0 trovane_bitcell
Xload15 bl nbl ref 0 VDD 0 s15 sb15 VDD 0 trovane_bitcell
.ic v(s4)=0 v(sb4)={vdd} v(s5)={vdd} v(sb5)=0 v(s6)=0 v(sb6)={vdd} v(s7)={vdd} v(sb7)=0
.ic v(s8)=0 v(sb8)={vdd} v(s9)={vdd} v(sb9)=0 v(s10)=0 v(sb10)={vdd} v(s11)={vdd} v(sb11)=0
.ic v(s12)=0 v(sb12)={vdd} v(s13)={vdd} v(sb13)=0 v(s14)=0 v(sb14)={vdd} v(s15)={vdd} v(sb15)=0

* output pin and the wire beyond it
Cq q 0 10f

.tran 5p 27n

.control
run
meas tran vsup find v(VDD) at=1n
let half = vsup / 2
meas tran q_one find v(q) at=14.5n
meas tran q_zero find v(q) at=24.5n
meas tran t_sae when v(sae)=half rise=2
meas tran t_q when v(q)=half fall=1 td=15n
let errors = 0
if q_one lt 0.9 * vsup
  let errors = errors + 1
end
if q_zero gt 0.1 * vsup
  let errors = errors + 1
end
let q_delay = (t_q - t_sae) * 1e9
echo "read_errors = $&errors"
echo "q_delay_ns = $&q_delay"
.endc

.end
