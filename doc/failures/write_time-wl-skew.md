# Write time: WL to nWL skew at ss_cold

## Symptom

write_time at ss_cold (schematic) printed wl_skew_ps = 140.6 against the design budget of 100 ps.
The write itself was fine (t_write_ns = 0.353).

## Cause

The whole skew sat on the edge that ends a write. WL falls through its NMOS one stage after WA,
while nWL rises two stages after WA: the small first inverter (0.42/0.84) falls first, and then
nWL's 3.0 um PMOS pulls the line up, slowest at ss_cold. The opening edge, where WL rises and nWL
falls, showed 86 ps.

## Fix

A sweep of the nWL path on the same ss_cold deck gave these skews:

| first stage (NMOS/PMOS, um) | nWL pull-up (um) | wl_skew_ps | t_write_ns |
|---|---|---|---|
| 0.42/0.84 (first cut) | 3.0 | 140.6 | 0.353 |
| 0.84/0.84 | 3.0 | 96.4 | 0.361 |
| 0.84/1.68 | 3.0 | 84.2 | 0.315 |
| 0.42/0.84 | 4.5 | 134.3 | 0.386 |
| 0.84/1.26 | 4.0 | 68.7 | 0.339 |
| 1.26/1.26 | 4.5 | 79.7 | 0.349 |

A larger pull-up alone only loads the weak first stage. The row driver now has a first stage of
0.84/1.26 and a 4.0 um pull-up, and write_time printed 49.7 ps at tt, 68.7 at ss_cold, 42.3 at
ff_hot, 68.5 at sf_cold and 73.2 at fs_hot. The RWL stage is unchanged.
