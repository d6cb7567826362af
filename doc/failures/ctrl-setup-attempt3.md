# Controller: phase decodes on the outputs, third attempt at ss_n40C_1v40

The third attempt took the phase decode out of the output flip-flops. In FAST each output
was a window register ANDed with a decode of two Johnson bits, the combinational form that
the controller rules of the architecture allow. In SLOW each output had a register of its
own, and one AND-OR cell joined the two terms at each port. The structure was built,
synthesised and simulated as below. It is not used, and the controller is unchanged.

## Structure tried

The reset pair, the Johnson counter, the three samples, `last`, the cycle register and the
block counter were kept. These registers replaced the four outputs and `fast_read`:

| register | high on | set by | held while |
|---|---|---|---|
| `fast_read` | ticks 0 to 3 of a FAST read | `last`, EN, not WE, SPD | `j2_n` |
| `fast_write` | ticks 0 to 3 of a FAST write | `last`, EN, WE, SPD | `j2_n` |
| `slow_pch` | ticks 0 to 9 of a SLOW read | `last`, EN, not WE, not SPD | not (block 1 and phase 1) |
| `slow_rwle` | ticks 0 to 7 of a SLOW read | `last`, EN, not WE, not SPD | not phase 7 |
| `slow_wle` | ticks 0 to 7 of a SLOW write | `last`, EN, WE, not SPD | not phase 7 |
| `slow_sae` | ticks 3 to 9 of a SLOW read | `slow_pch` in block 0, phase 2 | `slow_pch` and not (block 1 and phase 1) |
| `j2_n` | phases 7 to 2 | Q of `j1_reg` (Johnson bit 1 inverted) | |

`j2_n` puts Johnson bit 2 inverted on a Q pin, since the decodes may use Q pins only. The
ports were:

| port | cell | FAST term | SLOW term |
|---|---|---|---|
| `pch_b` | a21o_1 | `fast_read` and `j2_n` | `slow_pch` |
| `rwle` | a31o_1 | `fast_read`, `j1_n` and `j2_n` | `slow_rwle` |
| `sae` | a31o_1 | `fast_read`, `j0` and `j2_n` | `slow_sae` |
| `wle` | a31o_1 | `fast_write`, `j1_n` and `j2_n` | `slow_wle` |

The FAST windows change only at the edges that start phases 0 and 4, where none of their
decodes changes, so the FAST terms cannot glitch. For example, a FAST read raises
`fast_read` at tick 0 while `j2_n` is already high, so `pch_b` rises with the register, and
`pch_b` falls at tick 3 with `j2_n` while `fast_read` stays high until tick 4.

Timing was checked by mode. FAST is not legal below 1.62 V, so at ss_n40C_1v40
`set_case_analysis` held `spd_sample` and both FAST windows at 0 and `slow` at 1.
ss_n40C_1v60 and ff_n40C_1v95 were checked with both modes live. The clock, derate, input
and output delays and loads were those of `make sta`.

## Results

OpenSTA on the synthesised netlist:

| corner | modes | setup (ns) | worst setup path | hold (ns) | worst hold path |
|---|---|---|---|---|---|
| ss_n40C_1v40 | SLOW | -2.156 | `j1_reg` to `slow_pch` | 0.205 | reset release to `fast_read` (removal) |
| ss_n40C_1v60 | both | 0.021 | `j1_reg` to `slow_pch` | 0.267 | reset release to `fast_read` (removal) |
| ff_n40C_1v95 | both | 1.427 | pin `en` to its sample | 0.172 | `spd_sample` to `slow` |

The other failing endpoints at ss_n40C_1v40 in the SLOW case were `slow_sae` (-2.019 ns),
`slow_rwle` and `slow_wle` (-0.623 ns), the `sae` port (-0.236 ns, with 0.90 ns in the
a31o_1), the Johnson feedback (-0.255 ns), the block gate enable (-0.186 ns) and the
recovery of the reset release (-0.138 ns, thirteen reset pins on the buf_1). With both
modes live at that corner the FAST decodes also missed (-0.422 ns from `j1_reg` to `rwle`).
At ss_n40C_1v60 the same decodes had 0.620 ns.

`make ctrl-synth` counted 17 flip-flops on the free clock (21 in all). The Icarus reset test
gave unknown_outputs = 0. The transistor runs used the extracted kit cells, except that
a21o_1, a31o_1, a31oi_1 and o31ai_1 ran as the kit's schematics, because they have no cell
entry in the configuration:

| bench | corner | result |
|---|---|---|
| ctrl_tran | tt | tick_errors = 0 |
| ctrl_tran_slow | tt | tick_errors = 0 |
| ctrl_tran_slow | ss_cold | tick_errors = 13, no read started and the write's `wle` never fell, so the row read as not measured |
| power | tt | p_total_mw = 0.515 (controller 0.365, macro 0.149), read_errors = 0 |

The logic is right at tt in both modes, and at ss_cold it fails where OpenSTA says it does.
ctrl_tran_slow was not run at sf_cold, nor ctrl_tran at ff_hot.

## Why it fails

A decode of the Johnson bits repeats every eight ticks. In SLOW `pch_b` is high on ticks 0 to
9, and `rwle` and `wle` on ticks 0 to 7, which covers every phase of block 0. Any decode
ANDed with their window must then be 1 on all eight phases, so the window register is the
output itself. `sae` (ticks 3 to 9) could leave out phase 2, but then its register would have
to fall at tick 10 on the same edge as the decode, and the rule asks that the register be
steady there. So all four outputs stay registered in SLOW, and a port with one window
register gets no decode in FAST either. The decode can only shape FAST through an OR with a
separate SLOW register, which is not one of the allowed output forms.

The SLOW registers then keep the terms that defeated the first two attempts. The read start
(EN and not WE) needs the WE sample in both polarities, a single inverting gate can hold a
register only through a partner of the opposite polarity, and the end of `slow_pch` is a block
bit with two Johnson bits. Yosys gave them two or three gate levels. The structure has two
flip-flops more on the free clock than the current controller, which puts power_fast over its
limit, and the AND-OR cell at each port takes more than the output delay leaves.

Mode-based timing does not help the current controller on its own either. With
`spd_sample` held at 0 and `slow` at 1 at ss_n40C_1v40, `pch_b` and `sae` keep their slack
(-1.180 ns from `j1_reg` and -1.162 ns from `j3_reg`), and `rwle` and `wle` only move to
-0.465 ns and -0.418 ns. The FAST terms are not what limits SLOW. With both modes at
ss_n40C_1v60 that netlist has 0.485 ns of setup slack (`j3_reg` to `sae`) and 0.247 ns of
hold.

## Recovery at ss_n40C_1v40

The current netlist also has a recovery check under the bar. The reset release reaches the
reset pins 2.587 ns after the clock through the buf_1 that drives twelve of them, which leaves
0.028 ns at ss_n40C_1v40 against the 0.1 ns that `make sta` asks of its worst max slack. The
setup figure hides it today. A fix with as many reset pins, or more, needs a stronger or
split release driver. A buf_2 now drives the release (doc/failures/power_fast-reset-pair-gate.md),
and the recovery slack is 0.677 ns.

## Fix

None within the architecture's rules. Every SLOW output has to be a register with a
one-gate input, which the search recorded for the second attempt puts beyond fifteen
free-clock flip-flops.
