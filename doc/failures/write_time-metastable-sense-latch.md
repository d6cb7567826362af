# Write-time testbench starts with the sense latch at its metastable point

## Design

The write-time testbench places one full column at the far end of a selected row and starts every cell from an `.ic` state. The column also contains the sense amplifier, whose hold latch is a pair of cross-coupled NAND2 gates with identical set and reset halves.

## Failure

The first run drew 48.6 uA from VDD from the operating point until the first input edge at 1 ns, and then dropped to about 0.1 uA. With SAE low both StrongARM outputs are held high, so the hold latch sees no input and, being exactly symmetric, the operating point settles with LQ and LQB both near mid-rail. The crowbar current stops when coupling from the first edge tips the latch. The write figures were not affected, because the latch resolved before the first write, but any supply or energy figure taken from the same start would be.

## Fix

The testbench gives the hold latch a start state (`.ic` on `xcol.xsa.lq` and `xcol.xsa.lqb`), as it does for the bit cells. The early current then falls to 3 nA at tt. Note that any testbench of the column or the macro that starts from the operating point needs the same `.ic`, or a first sense (one SAE pulse), before it measures supply current.
