trovane sense amplifier input offset
* Bisects VREF until the decision flips and reports nBL - REF at the start of SAE's rising edge.

.param vref_shift=0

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
Xcell0 bl nbl ref wl nwl rwl q0 qb0 VDD 0 trovane_bitcell
Xcell1 bl nbl ref wl nwl rwl q1 qb1 VDD 0 trovane_bitcell
Xcell2 bl nbl ref wl nwl rwl q2 qb2 VDD 0 trovane_bitcell
Xcell3 bl nbl ref wl nwl rwl q3 qb3 VDD 0 trovane_bitcell
Xcell4 bl nbl ref wl nwl rwl q4 qb4 VDD 0 trovane_bitcell
Xcell5 bl nbl ref wl nwl rwl q5 qb5 VDD 0 trovane_bitcell
Xcell6 bl nbl ref wl nwl rwl q6 qb6 VDD 0 trovane_bitcell
Xcell7 bl nbl ref wl nwl rwl q7 qb7 VDD 0 trovane_bitcell
Xcell8 bl nbl ref wl nwl rwl q8 qb8 VDD 0 trovane_bitcell
Xcell9 bl nbl ref wl nwl rwl q9 qb9 VDD 0 trovane_bitcell
Xcell10 bl nbl ref wl nwl rwl q10 qb10 VDD 0 trovane_bitcell
Xcell11 bl nbl ref wl nwl rwl q11 qb11 VDD 0 trovane_bitcell
Xcell12 bl nbl ref wl nwl rwl q12 qb12 VDD 0 trovane_bitcell
Xcell13 bl nbl ref wl nwl rwl q13 qb13 VDD 0 trovane_bitcell
Xcell14 bl nbl ref wl nwl rwl q14 qb14 VDD 0 trovane_bitcell
Xcell15 bl nbl ref wl nwl rwl q15 qb15 VDD 0 trovane_bitcell

* alternate stored states, so half the read stacks leak with the lower device on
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

* precharge and reference sampler
* the replica RWL stays low, as nBL's read ports do
Vref vref_drive 0 {vdd + vref_shift}
Rref vref_drive vref 1k
Xpch nbl ref bl vref pch_b VDD 0 trovane_precharge
Vrwlr rwlr_drive 0 0
Rrwlr rwlr_drive rwlr 1k
Xdummy ref bl nbl rwlr pch_b VDD 0 trovane_ref_dummy

* PCH_B rises at 0.5 ns, SAE one tick later, decision read 4.5 ns after SAE
* The operating point already holds the precharged state, so the run starts just before PCH_B rises.
Vpch pch_drive 0 pwl(0 0 0.5n 0 0.65n {vdd})
Rpch pch_drive pch_b 500
Vsae sae_drive 0 pwl(0 0 3n 0 3.15n {vdd})
Rsae sae_drive sae 500

* sense amplifier with its output wire
Xsa nbl ref sae q VDD 0 trovane_sense_amp
Cq q 0 10f

* a 25 ps step ceiling, the step control resolves the edges
.tran 5p 8n 0 25p

.control
* bracket edges, decision must be 1 at the low end and 0 at the high end
set shift_lo = -0.1
set shift_hi = 0.1
set found = 1

alterparam vref_shift = $shift_lo
reset
run
meas tran vsup find v(VDD) at=7.9n
meas tran qv find v(q) at=7.9n
meas tran outn find v(xsa.outn) at=7.5n
meas tran outp find v(xsa.outp) at=7.5n
let sae_start = 0.1 * vsup
meas tran t_edge when v(sae)=sae_start rise=1
meas tran vinp find v(nbl) at=t_edge
meas tran vinn find v(ref) at=t_edge
let dv = vinp - vinn
set dv_lo = "$&dv"
if qv < vsup/2
  set found = 0
end
if outn > outp
  set found = 0
end

alterparam vref_shift = $shift_hi
reset
run
meas tran vsup find v(VDD) at=7.9n
meas tran qv find v(q) at=7.9n
meas tran outn find v(xsa.outn) at=7.5n
meas tran outp find v(xsa.outp) at=7.5n
let sae_start = 0.1 * vsup
meas tran t_edge when v(sae)=sae_start rise=1
meas tran vinp find v(nbl) at=t_edge
meas tran vinn find v(ref) at=t_edge
let dv = vinp - vinn
set dv_hi = "$&dv"
if qv > vsup/2
  set found = 0
end
if outp > outn
  set found = 0
end

* bisection, 10 steps over 200 mV
* Near the flip the latch can take longer than the SAE window to resolve at ss_cold, so each step
* follows the sign of OUTP - OUTN and holds Q to it only if the outputs had split 0.4 ns earlier.
if $found = 1
  let step = 0
  set step = 0
  while $step < 10
    let mid = ($shift_lo + $shift_hi) / 2
    set shift_mid = "$&mid"
    alterparam vref_shift = $shift_mid
    reset
    run
    meas tran vsup find v(VDD) at=7.9n
    meas tran qv find v(q) at=7.9n
    meas tran outn find v(xsa.outn) at=7.5n
    meas tran outp find v(xsa.outp) at=7.5n
    let sae_start = 0.1 * vsup
    meas tran t_edge when v(sae)=sae_start rise=1
    meas tran vinp find v(nbl) at=t_edge
    meas tran vinn find v(ref) at=t_edge
    let dv = vinp - vinn
    let out_high = outp gt outn
    let resolved = abs(outp - outn) gt 0.9 * vsup
    let q_high = qv gt vsup/2
    if resolved and (q_high ne out_high)
      set found = 0
    end
    if out_high
      set shift_lo = $shift_mid
      set dv_lo = "$&dv"
    else
      set shift_hi = $shift_mid
      set dv_hi = "$&dv"
    end
    let step = $step + 1
    set step = "$&step"
    destroy
  end
end

if $found = 1
  let offset = 500 * ($dv_lo + $dv_hi)
  echo "offset_mv = $&offset"
  let flip_shift = 1000 * $shift_lo
  echo "vref_flip_shift_mv = $&flip_shift"
else
  echo "sa_offset: no clean decision flip within +-100 mV, no figure"
end
.endc

.end
