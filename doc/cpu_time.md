# CPU time of the benches

CI runs `signoff run` with six simulations at a time on 8 cores. The clean-clone CI run of
revision 8f8a220, from which the table below comes, took 44 minutes from `make all` to the
verdict, against the specification's aim of 30 minutes and the 45 minutes set for this stage. The
clean-clone CI run of revision 9b073da, which changed only the README and the design review, took
78 minutes with the same decks and the same figures: each bench took 1.5 to 2.6 times as long
(435 minutes of simulation in all), so the difference lies in the machine's speed during that run,
not in the design. signoff/core.toml (DRC, LVS and extraction of the drawn cells, core_read at
three corners and the layout fault) takes under a minute of either run. The table gives each
bench's time summed over its runs, taken from the first and last write of each run's files in
build/signoff/trovane/spec/, so it includes the slowing from runs that share the cores.

| bench | runs | minutes, all runs | longest run, minutes |
|---|---|---|---|
| pattern_fast | 5 | 86.5 | 18.4 |
| pattern_slow | 10 | 59.5 | 6.4 |
| read_slow | 5 | 24.8 | 5.8 |
| sa_offset | 150 | 22.8 | 0.2 |
| read_access | 5 | 16.8 | 3.9 |
| power | 1 | 10.6 | 10.6 |
| idle | 1 | 7.2 | 7.2 |
| ctrl_tran_slow | 5 | 4.8 | 1.1 |
| ctrl_tran | 5 | 4.4 | 1.1 |
| snm | 150 | 3.3 | 0.0 |
| write_time | 5 | 2.3 | 0.5 |
| ctrl_reset | 1 | 0.0 | 0.0 |

That is about 243 minutes of simulation. signoff starts the benches in the order of the
locked rows, so the power bench, the longest single run after the pattern benches, starts only
when the runs of the rows before it have been handed out, about 33 minutes in, and its
run ends the sign-off.

The split controller and the shorter benches took about 60 CPU-minutes out of the previous
landing's 307. idle stores its checkerboard by initial conditions and writes and reads one row
before the clock stops (22 CPU-minutes before). read_slow senses two complementary columns in one
SLOW read (50 before). The controller's benches start from a reset that lasts one state, and the
power bench averages over one period of the pattern, one write and read of each parity. The
whole-macro pattern benches still take about 60 % of the time. A whole-macro run holds about
3.7 GB, which limits CI to six runs at a time.
