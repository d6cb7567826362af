# Controller: reset release inside the removal window at ss_n40C_1v40

## Symptom

The first `make sta` of the repaired controller showed hold (removal) slack of -0.128 ns at
ss_n40C_1v40 from the second reset flip-flop to the RESET_B pin of `fast_read`, and 0.000 ns
to the block counter at ff_n40C_1v95.

## Cause

The second reset flip-flop drove the fourteen other reset pins directly, so the release
reached the nearest of them before the removal time of a dfrtp_1 at ss_n40C_1v40 had passed.
The gated registers saw the same edge 0.6 ns late because of their clock gates.

## Fix

A buf_1 now drives the release. Both gates are shut while reset is released (`last` and
`slow` are held at 0 by the same reset), so the removal check to the gated registers is
dropped with that reason in scripts/sta_ctrl.tcl. Hold is then 0.183 ns at ss_n40C_1v40 and
0.149 ns at ff_n40C_1v95.

The reset pair later moved behind a clock gate of its own and the buffer became a buf_2
(doc/failures/power_fast-reset-pair-gate.md). The gate delays the release, so removal is
0.539 ns at ss_n40C_1v40 and 0.201 ns at ff_n40C_1v95 with the faster buffer.
