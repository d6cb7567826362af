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

The alternating checkerboard toggles every BL once in two cycles and discharges eight nBL lines in
each read, so the cell's wire costs about 35 uW and the sense amplifier's about 16 uW. Removing the
row and control wire estimates that the drawn cells now carry twice saved about 4 uW.

## Fix

None landed. The row stays in signoff/pending with its extracted figure. The candidates, not yet
tried:

- Gate the clock of the two reset flip-flops once reset is released. The kit's Liberty gives a
  dfrtp_1 0.041 pJ of clock energy a cycle (16 uW at 400 MHz) and a dlclkp_1 0.026 pJ, so this
  saves about 22 uW, but it moves the release 0.58 ns later, where the recovery check at
  ss_n40C_1v40 already has only 0.028 ns.
- Shorter BL and nBL stubs in the cell, by placing the tracks over the drains, and narrower
  tracks.
- A more compact sense amplifier, whose 16.6 um height gives its internal nodes long wires.
