# Controller: SLOW ticks still move at ss_cold and sf_cold, 1.40 V

## Symptom

`signoff sim signoff/trovane.toml ctrl_tran_slow --corner ss_cold` (the repaired controller on
extracted kit cells, SLOW cycles at vdd_slow = 1.40 V) printed tick_errors = 12. The cycle
ends stayed on tick 39, and the block counter and the samples acted on the right cycles, but
the output edges that depend on a phase decode moved:

| edge | table tick | ss_cold tick | sf_cold tick |
|---|---|---|---|
| `rwle` and `wle` off | 8 | 9 | 8 |
| `sae` on | 3 | 4 | 3 |
| `pch_b` off | 10 | never, until the next read | never, until the next read |

At sf_cold (the same bench and netlist) tick_errors was 7, and in both runs the row reads as
not measured, because the second read's `pch_b` edges were never found. SLOW at 1.40 V met
every tick at tt and fs_hot, and at ff_hot at its 1.98 V. The FAST bench met every tick at all
five corners.

## Cause

These are the endpoints that OpenSTA shows 0.67 to 1.18 ns short at ss_n40C_1v40: a Johnson
bit through two or three gate levels into the output register. At the edge that should end
the hold, the register still takes the old value, so the output moves one tick late, and
`pch_b` keeps holding itself. Why these paths have more than one gate is in the note on
setup at ss_n40C_1v40.

## Fix

None yet. The same netlist keeps its ticks in FAST at 1.62 V and above.

## SLOW at 1.30 V

The same bench run once at each corner with `--at vdd_slow=1.30` met every tick at tt, ff_hot
and fs_hot. At ss_cold and sf_cold `last` rose once, at the end of the cycle before the first
read, and never fell again, so no cycle started and the row reads as not measured. No design
attempt is spent there, because no sky130_fd_sc_hd flip-flop runs at 400 MHz at that supply
and temperature.
