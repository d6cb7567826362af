# power_fast, first attempt: the reset pair on its own clock gate

## Change

The two flip-flops that release reset ran on the free 400 MHz clock although their inputs settle
once after reset. They now run behind their own sky130_fd_sc_hd__dlclkp_1, whose GATE is the
inverted release, so the gate passes edges only until the release has reached the second flip-flop.
A buf_2 instead of the buf_1 drives the release to the twelve other reset pins, because the gate
delays the release by its insertion delay.

## Result

A controller-only transient at tt (extracted kit cells, FAST writes and reads alternating, each
instance on its own supply probe; a run outside the project's benches) put 17.4 uW on each
flip-flop of the pair, with its input and output steady, and 10.7 uW on a closed dlclkp_1. The
controller took 354.1 uW before the change and 330.1 uW after it.

`make sta` on the new netlist: setup and hold unchanged (-1.180 ns and 0.418 ns at ss_n40C_1v40,
1.427 ns and 0.149 ns at ff_n40C_1v95). Reset recovery went from 0.028 ns to 0.677 ns at
ss_n40C_1v40, because the buf_2 drives the twelve pins 0.74 ns faster than the buf_1 did, more than
the gate adds, and removal is 0.539 ns at ss_n40C_1v40 and 0.201 ns at ff_n40C_1v95. ctrl_reset
prints 0 unknown outputs, and ctrl_tran at tt and ff_hot and ctrl_tran_slow at tt print 0 tick
errors.

The power bench at tt (`signoff sim signoff/trovane.toml power --corner tt`, drawn cells
extracted) then printed p_total_mw = 0.518 (macro 0.201, controller 0.318, read_errors 0), 24 uW
less than the 0.542 before the change.

The change is kept. The row is still missed.
