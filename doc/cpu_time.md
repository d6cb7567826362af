# CPU time of the benches

The plan budgets 5 CPU-minutes for a whole-macro pattern run and 30 minutes on 8 cores for CI.
Each figure below is the `real` time of one `signoff sim` run on this machine, on the schematic,
with other runs sharing the cores.

| run | corner | CPU time | notes |
|---|---|---|---|
| pattern_fast, first run, 20 ps step ceiling | tt | stopped after 20 min | over 70,000 time points |
| pattern_fast, KLU, 1 ns step ceiling, controller RTL through d_cosim | tt | 12 min 5 s | 0 errors, 32 reads |
| pattern_slow, same set-up | tt, 1.40 V and 1.30 V | 4 min 41 s for both | 0 errors |
| pattern_fast, stimulus from a d_source file, every PMOS at L = 0.18 | tt | 12 min | 0 errors; 3 GB of memory |
| read_access, controller as extracted cells | tt | 3 min | one column; 1.4 GB |
| power, controller as extracted cells and the macro | tt | 20 min | 22 cycles of 400 MHz clock on transistors |
| idle, same | ff_hot | 20 min | |
| write_time | tt | 15 s | |

The FAST pattern run is 2.4 times the plan's budget. Two causes were found: each of the 1,120
clock edges is a breakpoint at which ngspice restarts with a small step, and a time point costs
about 60 ms on the 20,000 equations of the macro. The KLU solver halved the cost of a time point.
The SKY130 models' expansion, which takes 345 s for the macro without the compatibility mode
`hsa`, is not a cost here, because the sign-off runs ngspice in that mode.

A whole-macro run holds 3 GB, so CI runs `signoff run -j 5`, and `patience = 2` in
signoff/trovane.toml doubles each bench's `minutes` for runs slowed by the shared cores. At five
runs at a time the whole sign-off is expected to take about 50 minutes, over the 30-minute aim; the
CI run's report gives the real times.
