# CPU time of the benches

CI runs `signoff run` with six simulations at a time on 8 cores. The clean-clone CI run of this
revision took 3,446 s (57 minutes) from `make all` to the verdict, against the specification's aim
of 30 minutes. signoff/core.toml (DRC, LVS and extraction of the drawn cells, core_read at three
corners and the layout fault) takes under a minute of it. The table gives each bench's time summed
over its runs, taken from the start and end of each run's files in build/signoff/trovane/spec/, so
it includes the slowing from runs that share the cores.

| bench | runs | minutes, all runs | longest run, minutes |
|---|---|---|---|
| pattern_fast | 5 | 89.5 | 19.2 |
| pattern_slow (vdd_slow and 1.30 V) | 10 | 65.2 | 7.1 |
| read_slow | 5 | 50.3 | 11.6 |
| power | 1 | 23.5 | 23.5 |
| idle | 1 | 22.0 | 22.0 |
| sa_offset (30 samples) | 150 | 18.9 | 0.1 |
| read_access | 5 | 18.3 | 4.0 |
| ctrl_tran_slow | 5 | 9.2 | 1.9 |
| ctrl_tran | 5 | 5.6 | 1.3 |
| snm (30 samples) | 150 | 2.5 | 0.0 |
| write_time | 5 | 2.1 | 0.5 |

That is about 307 minutes of simulation. The drawn cells, simulated extracted, made the
whole-macro runs about a quarter slower (pattern_fast 67.5 to 87 minutes). The controller's
benches took that back: at a 50 ps step ceiling in place of 10 ps, ctrl_tran_slow fell from 35.4
to under 10 minutes with the same tick_errors.

A FAST pattern run alone takes 16.8 minutes at tt with four of the five drawn cells extracted
(`signoff sim`, /usr/bin/time). The KLU solver halved the cost of a time point. A
whole-macro run holds about 3 GB, which limits CI to six runs at a time.
