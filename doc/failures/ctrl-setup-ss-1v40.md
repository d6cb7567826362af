# Controller: setup at ss_n40C_1v40 misses by more than a nanosecond

## Symptom

OpenSTA on the synthesised controller (`make sta`, 2.5 ns clock, 5 % derate, clock
propagated through both gates) gives these worst setup slacks at ss_n40C_1v40, against a
bar of 0.1 ns:

| endpoint | slack (ns) |
|---|---|
| `pch_b` | -1.18 |
| `sae` | -1.16 |
| `rwle`, `wle` | -0.67 |
| `fast_read` | -0.36 |
| block gate enable | -0.12 |
| Johnson bit 0 | -0.08 |
| `last` | -0.07 |

The worst paths of that run at the two corners of `make sta`:

| corner | check | slack (ns) | worst path |
|---|---|---|---|
| ss_n40C_1v40 | setup | -1.180 | Johnson bit 1 (`j1_reg`) to `pch_b` |
| ss_n40C_1v40 | hold | 0.183 | reset release to `fast_read` (removal) |
| ff_n40C_1v95 | setup | 1.427 | pin `en` to its sample |
| ff_n40C_1v95 | hold | 0.149 | `spd_sample` to the gated `slow` register |

Inputs are driven by a buf_2 and arrive 1.0 ns after the clock at most and 0.3 ns at least,
and the outputs carry 10 fF and 0.5 ns of output delay. At ss_n40C_1v60 the worst setup slack
of the same netlist is 0.485 ns.

## Cause

At ss_n40C_1v40 a flip-flop alone takes most of the tick: a dfrtp_1 needs 1.29 to 1.40 ns
clock to Q and 0.81 to 0.84 ns setup, so about 0.3 ns is left for logic and margin. Only one
single-stage gate fits, which is what the plan asks for. The outputs do not reduce to one
gate each with the flip-flops that the budget allows.

A gate has one inversion, so a register can hold its own value only through a partner
register of the opposite polarity, and a read start (EN and not WE) needs the two samples in
opposite polarities. With the fifteen free-clock registers (two for reset, four Johnson bits,
three samples, `last` and the four outputs, plus one helper) every output still needs a
start term, a hold term and a window of two Johnson bits. A search over the NAND, NOR, AOI
and OAI cells of sky130_fd_sc_hd with up to five inputs (a2111oi and o2111ai aside), every
register polarity, up to two arbitrary block-register functions and three extra helper
registers (one high in phase 7, one in phase 0, an EN sample that is high only in the last
tick) found no single-gate form of `rwle`, `pch_b` or `sae`. It found none even when the
block registers were allowed to hold the new cycle's mode and operation from tick 0, with
only phase 7 left unknown. Synthesis therefore maps these outputs to two or three levels.

Holding the samples on the free clock was tried too. An edfxtp_1 needs 1.4 ns setup on DE,
and a mux2_1 in front of a dfxtp_1 leaves -1.2 ns, so the samples follow the pins and a
gated register copies the mode at tick 0.

## Fix

Not found within the plan's rules. The netlist meets its ticks at 1.62 V and above and is
functionally checked in Icarus. The choices left are more free-clock registers (about
24 uW each against power_fast) or a longer SLOW tick, and both need a change to the plan.
