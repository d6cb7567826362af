# CPU time of the benches

CI runs `signoff run` with six simulations at a time on 8 cores. The clean-clone CI run of this
revision took 3,092 s (52 minutes) from `make all` to the verdict, against the specification's aim
of 30 minutes. The table gives each bench's time summed over its runs, taken from the start and end
of each run's files in build/signoff/trovane/spec/, so it includes the slowing from runs that share
the cores.

| bench | runs | minutes, all runs | longest run, minutes |
|---|---|---|---|
| pattern_fast | 5 | 67.5 | 14.7 |
| pattern_slow (vdd_slow and 1.30 V) | 10 | 48.2 | 5.3 |
| read_slow | 5 | 43.6 | 9.7 |
| ctrl_tran_slow | 5 | 35.4 | 7.3 |
| power | 1 | 19.1 | 19.1 |
| idle | 1 | 17.3 | 17.3 |
| read_access | 5 | 16.2 | 3.4 |
| ctrl_tran | 5 | 15.9 | 3.3 |
| sa_offset (30 samples) | 150 | 15.5 | 0.1 |
| snm (30 samples) | 150 | 2.2 | 0.0 |
| write_time | 5 | 1.2 | 0.3 |

That is about 280 minutes of simulation. sa_offset dropped from 71 to 16 minutes because each run
now starts 0.5 ns before PCH_B rises, from a precharged operating point, with a 25 ps step ceiling
in place of 5 ps. The same sample read -6.50 mV against -6.32 mV with the old timing, inside the
old bench's 0.2 mV final bracket. read_slow and ctrl_tran_slow are new and took most of that gain.

The FAST pattern run is the longest, at about 13 CPU-minutes a corner. Each of its 1,120 clock
edges is a breakpoint at which ngspice restarts with a small step, and a time point costs about
60 ms on the 20,000 equations of the macro. The KLU solver halved the cost of a time point. A
whole-macro run holds about 3 GB, which limits CI to six runs at a time.
