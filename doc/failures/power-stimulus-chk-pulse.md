# Power bench: a short chk pulse at tick 0 counted reads twice

After the controller split, the power bench counted 40 failing bits in its six reads, in reads 1,
3 and 5, while the figures of the macro looked right.

## Cause

The stimulus marks the last tick of each read cycle with chk = `last` and cyc_read, and the bench
samples Q 1.25 ns after each rise of chk. cyc_read changes at the tick-0 edge, and in the
replayed RTL `last` now falls about 1 ns after that edge, behind the step gate and a kit cell. So
chk pulsed for 1 ns at the start of every read cycle, and every other sample of Q was taken at the
start of a read, before SAE. A pulse of the old controller's `last` was too short to reach the
stimulus file.

## Fix

chk is held low while the stimulus's tick count is 0, so it rises only in the last tick. The
pattern sequencer takes over each read when `last` falls instead, for the same reason. The shared
check now also counts all 16 bits of a read whose chk edge never comes, where it used to re-use
the previous sample. The power bench reads back its checkerboard with 0 errors in the clean-clone
CI run.
