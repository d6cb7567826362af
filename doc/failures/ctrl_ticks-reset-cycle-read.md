# Controller: the cycle after reset reads or writes when EN is high through reset

## Symptom

The rewritten controller benches (scripts/gen_ctrl_tran.py) hold EN high, and SPD at its plan's
value, through reset, and count any move of PCH_B, WLE, RWLE or SAE before the first fall of `last`.
On the controller of 594ee7e and c83e649 both benches printed tick_errors = 3 at all five corners:
`pch_b`, `rwle` and `sae: high in the reset cycle`. All the other edges were on their ticks, and
every cycle was 8 or 40 ticks. The same runs in Icarus (`icarus_bench` in the generator,
tests/test_ctrl_benches.py::test_rtl_reset_cycle_is_idle) show a SLOW read in the reset cycle:
RWLE and PCH_B rise at clock edge 17, SAE at 22, RWLE falls at 27, and SAE and PCH_B fall at 32.
`last` stays low until edge 52, so nothing marks that cycle's tick 0. With WE high as well, the
reset cycle writes instead: WLE from edge 17 to 27. In Icarus RWLE and PCH_B also pulse for zero
time at edge 17.

## Cause

Since 594ee7e the samples of EN, WE and SPD sit behind the cycle gate, which is open in states 6
and 7, and they load at every edge that the gate passes while `last` is low. Reset leaves the
sequencer in state 7 with `last` low, so the first step after the release (7 to 0, edge 17) loads
EN and WE from the pins, and state 0 opens the windows at that same edge. Before 594ee7e the
samples had a gate of their own that opened only in state 6, so the reset cycle was idle.

Loading the samples at the step into state 0 breaks two rules: read and write change only at the
step into state 7, where every window is shut, and each cycle's tick 0 is a fall of `last`. The
zero-time RWLE pulse in Icarus is the first rule breaking: en_sample and we_sample load at the
edge where state 0 opens the windows.

## Fix

Reset now puts the sequencer in state 6, between cycles, and the state is re-coded so that
state 6 is 000 (states 6, 7, 0 to 5 are 000, 001, 011, 010, 110, 111, 101, 100). Bit 0 tells the
cycle gate's two edges apart: the step out of state 6 loads EN, WE and SPD and raises `last`, and
the step out of state 7 loads the mode. So the first step after reset samples the pins like any
cycle's sampling edge, `last` rises there, and the first tick 0 follows five ticks later (clock
edges 7 and 12 in both benches). The reset cycle is that last state alone, with every window
shut, and tests/test_ctrl_benches.py::test_rtl_reset_cycle_is_idle passes on the RTL.
