# power_fast: the drawn column's wiring takes the macro over 0.5 mW

## Symptom

`signoff sim signoff/trovane.toml power --corner tt` with the five drawn cells extracted printed
p_total_mw = 0.542 (macro 0.201, controller 0.341, read_errors 0), against the limit of 0.5 mW.
The last schematic run, with estimated column wires, gave 0.491 (macro 0.149).

## Cause

The schematic's estimate of 0.12 fF per um put 6.1 fF on each column line. Extracted, a cell
carries 1.24 fF of BL, 1.09 fF of nBL and 1.4 to 1.6 fF on each word line, about twice the
estimate, and the sense amplifier's wiring adds 2.4 to 2.9 fF on each of its internal nodes and
4.5 fF on SAE. Runs of the same bench with one block back on its schematic split the rise:

| run (tt) | macro (mW) | total (mW) |
|---|---|---|
| every drawn cell extracted | 0.201 | 0.542 |
| bitcell on its schematic | 0.166 | 0.507 |
| sense amplifier on its schematic | 0.184 | 0.525 |

## Where the power goes

A copy of the power bench with each kind of block on its own supply (tt, drawn cells extracted,
same stimulus, run outside CI) split the macro's 0.201 mW, and a controller-only transient with
each kit cell on its own supply probe split the controller's:

| block | uW | what it charges |
|---|---|---|
| 16 sense amplifiers | 83.4 | XN, XP, OUTN, OUTP, the pair's channels and the hold latch, every read |
| control drivers | 39.8 | SAE, PCH_B, RWLE and WLE lines across 16 columns and 17 row drivers |
| 16 write drivers | 30.2 | BL of every column, which follows D once in two cycles in this pattern |
| 16 precharge blocks | 21.7 | nBL of the eight '0' columns back from 0 V after every read |
| 17 row drivers | 17.7 | WL and nWL in writes, RWL in reads, the PCH_B and enable inputs |
| REF dummies, predecoders, cells | 7.9 | |
| controller, before the first attempt | 341 | 15 free-clock flip-flops at 17 to 24 uW each, two clock gates at 11 and 14 uW |

About three quarters of the controller's power is the clock inside its flip-flops, paid on every
edge whatever the data. The sense amplifier's energy, about 170 fJ a decision in its core, is set
by the input pair (2 um2 a side) and the cross-coupled NMOS (1 um2 a side), which hold the offset
sigma at 9 to 10 mV. The BL and nBL swings follow from the checkerboard data and a full '0'
discharge, which is complete at tt within a tick.

## Attempts

1. The reset pair on its own clock gate (doc/failures/power_fast-reset-pair-gate.md): 24 uW less
   in the controller. Kept.
2. Half the sense amplifier's cross-coupled NMOS
   (doc/failures/power_fast-sense-amp-latch-halved.md): about 10 uW less, offset sigma 13.3 mV at
   ff_hot on the schematic. Not kept.
3. Half the sense amplifier's input pair and tail
   (doc/failures/power_fast-sense-amp-pair-halved.md): 13 uW less in the whole bench, offset
   sigma 12.7 mV at ff_hot on the schematic. Not kept.

## Analysis

With the first attempt the row needs about 20 uW more. The candidates left that keep the offset
were each estimated from block runs on the schematic, and they sum to about that with no margin.
The third attempt realised only about 60 % of its block estimate in the whole bench.

| candidate | saving (uW) | cost |
|---|---|---|
| the block counter and the reset pair on one shared clock gate | 11 | the block counter is clocked at the release edge, so its removal check becomes a real path |
| input pair at W = 1.0, L = 1.0 (same area) | 5 | 0.1 ns more decision time; the common-centroid pair redrawn |
| tail at half width | 3 | 0.05 ns more decision time |
| RWL interlock with PCH_B in the control driver instead of 17 NAND3 inputs | 3 | the replica row must follow |
| control drivers tapered | 2 | slower SAE edge |

The plan's split of the 0.5 mW (controller 0.36 mW at most, macro 0.13 mW) does not hold with the
extracted column: the macro's floor at the plan's offset aim is about 0.19 mW, and the controller's
thirteen free-clock flip-flops and three clock gates take about 0.32 mW. Meeting the row needs a
decision at review: a larger offset budget for the sense amplifier, or a controller with fewer
registers on the 400 MHz clock than its timing rules allow today.
