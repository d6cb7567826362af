# power_fast, third attempt: half the sense amplifier's input pair and tail

## Change

On the schematic, the four input fingers went from W = 2.0 to W = 1.0 at L = 0.5 (1 um2 a side,
still two fingers a side for the common-centroid pair), and the tail from W = 2.0 to W = 1.0,
which also takes load off SAE. The pair's channels and drains are charged and emptied on XN, XP
and TAIL in every read.

## Result

The energy run of the sense amplifier alone (as in the second attempt) took 340 fJ for two
decisions against 436 fJ, and the decision time at tt grew from 0.36 to 0.41 ns.

The whole power bench at tt with the sense amplifier on this schematic (`signoff sim` with its
layout key removed, every other drawn cell extracted) printed p_total_mw = 0.513 (macro 0.171,
controller 0.342, read_errors 0). The same bench with the present sizes on the schematic gave
0.525 (macro 0.184), so the change saves about 13 uW, about 60 % of what the energy run promised.

sa_offset at ff_hot on the schematic (30 samples) printed a sigma of 12.7 mV (13.1 mV with the
tail left at 2.0) against 9.6 mV with the present sizes.

## Outcome

Not kept. Together with the first attempt it would leave the row about 5 uW over the limit, and it
gives back the offset that the design review asked for before the column was drawn.
