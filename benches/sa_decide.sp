trovane sense amplifier decision time
* Two reads on the column loads, +100 mV then -100 mV around the reference level.

* supply
Vdd VDD 0 {vdd}

* column, 16 cells in hold on nBL
Vbl bl_drive 0 0
Rbl bl_drive bl 1k
Vwl wl_drive 0 0
Rwl wl_drive wl 1k
Vnwl nwl_drive 0 {vdd}
Rnwl nwl_drive nwl 1k
Vrwl rwl_drive 0 0
Rrwl rwl_drive rwl 1k
Xcell0 bl inp inn wl nwl rwl q0 qb0 VDD 0 trovane_bitcell
Xcell1 bl inp inn wl nwl rwl q1 qb1 VDD 0 trovane_bitcell
Xcell2 bl inp inn wl nwl rwl q2 qb2 VDD 0 trovane_bitcell
Xcell3 bl inp inn wl nwl rwl q3 qb3 VDD 0 trovane_bitcell
Xcell4 bl inp inn wl nwl rwl q4 qb4 VDD 0 trovane_bitcell
Xcell5 bl inp inn wl nwl rwl q5 qb5 VDD 0 trovane_bitcell
Xcell6 bl inp inn wl nwl rwl q6 qb6 VDD 0 trovane_bitcell
Xcell7 bl inp inn wl nwl rwl q7 qb7 VDD 0 trovane_bitcell
Xcell8 bl inp inn wl nwl rwl q8 qb8 VDD 0 trovane_bitcell
Xcell9 bl inp inn wl nwl rwl q9 qb9 VDD 0 trovane_bitcell
Xcell10 bl inp inn wl nwl rwl q10 qb10 VDD 0 trovane_bitcell
Xcell11 bl inp inn wl nwl rwl q11 qb11 VDD 0 trovane_bitcell
Xcell12 bl inp inn wl nwl rwl q12 qb12 VDD 0 trovane_bitcell
Xcell13 bl inp inn wl nwl rwl q13 qb13 VDD 0 trovane_bitcell
Xcell14 bl inp inn wl nwl rwl q14 qb14 VDD 0 trovane_bitcell
Xcell15 bl inp inn wl nwl rwl q15 qb15 VDD 0 trovane_bitcell
.ic v(q0)=0 v(qb0)={vdd}
.ic v(q1)={vdd} v(qb1)=0
.ic v(q2)=0 v(qb2)={vdd}
.ic v(q3)={vdd} v(qb3)=0
.ic v(q4)=0 v(qb4)={vdd}
.ic v(q5)={vdd} v(qb5)=0
.ic v(q6)=0 v(qb6)={vdd}
.ic v(q7)={vdd} v(qb7)=0
.ic v(q8)=0 v(qb8)={vdd}
.ic v(q9)={vdd} v(qb9)=0
.ic v(q10)=0 v(qb10)={vdd}
.ic v(q11)={vdd} v(qb11)=0
.ic v(q12)=0 v(qb12)={vdd}
.ic v(q13)={vdd} v(qb13)=0
.ic v(q14)=0 v(qb14)={vdd}
.ic v(q15)={vdd} v(qb15)=0

* precharge held off, reference dummy with the replica RWL low
Vpch pch_drive 0 {vdd}
Rpch pch_drive pch_b 500
Vvref vref_drive 0 {vdd - 0.1}
Rvref vref_drive vref 500
Xpch inp inn bl vref pch_b VDD 0 trovane_precharge
Vrwlr rwlr_drive 0 0
Rrwlr rwlr_drive rwlr 1k
Xdummy inn bl inp rwlr pch_b VDD 0 trovane_ref_dummy

* inputs, nBL steps from VDD to VDD - 0.2 V while SAE is low
Vinp inp_drive 0 pwl(0 {vdd} 8.5n {vdd} 8.7n {vdd - 0.2})
Rinp inp_drive inp 1k
Vinn inn_drive 0 {vdd - 0.1}
Rinn inn_drive inn 1k

* SAE, one tick after the start of each read, low again two ticks later
Vsae sae_drive 0 pwl(0 0 2.5n 0 2.65n {vdd} 7.5n {vdd} 7.65n 0 12.5n 0 12.65n {vdd} 17.5n {vdd} 17.65n 0)
Rsae sae_drive sae 500

* sense amplifier with its output wire, starting from Q = 0
Xsa inp inn sae q VDD 0 trovane_sense_amp
Cq q 0 10f
.ic v(xsa.lq)=0 v(xsa.lqb)={vdd}

.tran 5p 18n

.control
run
meas tran vsup find v(VDD) at=1n
let half = vsup / 2
meas tran t_q1 when v(q)=half rise=1
meas tran t_q2 when v(q)=half fall=1 td=10n
meas tran q_start find v(q) at=2.4n
meas tran q_hold1 find v(q) at=12.4n
meas tran q_hold2 find v(q) at=18n
meas tran t_sae1 when v(sae)=half rise=1
meas tran t_sae2 when v(sae)=half rise=2
let errors = 0
if q_start gt 0.1 * vsup
  let errors = errors + 1
end
if q_hold1 lt 0.9 * vsup
  let errors = errors + 1
end
if q_hold2 gt 0.1 * vsup
  let errors = errors + 1
end
if t_q1 lt t_sae1
  let errors = errors + 1
end
if t_q2 lt t_sae2
  let errors = errors + 1
end
let delay1 = (t_q1 - t_sae1) * 1e9
let delay2 = (t_q2 - t_sae2) * 1e9
let t_decide = delay1
if delay2 gt delay1
  let t_decide = delay2
end
echo "t_decide_rise_ns = $&delay1"
echo "t_decide_fall_ns = $&delay2"
echo "t_decide_ns = $&t_decide"
echo "decide_errors = $&errors"
.endc

.end
