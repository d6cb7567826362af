# power_fast, second attempt: half the sense amplifier's cross-coupled NMOS

## Change

The cross-coupled NMOS of the sense amplifier went from W = 4.0, L = 0.25 to W = 2.0, L = 0.25 a
side (0.5 um2), on the schematic. Every read charges their gates and drains on OUTN, OUTP, XN and
XP in all 16 columns.

## Result

An energy run of the sense amplifier alone on its schematic (tt, 1.8 V, two decisions with nBL
100 mV above and then below REF, 30 fF on each input, outside the project's benches) took 384 fJ
for the two decisions against 436 fJ with the present sizes, 12 % less. Over 16 columns and one
read in two cycles that is about 10 uW less in the power bench.

sa_offset at ff_hot on the schematic (`signoff sim` with the sense amplifier's layout key removed,
30 samples) printed a sigma of 13.3 mV against 9.6 mV with the present sizes. The latch NMOS's Vt
difference reaches the input almost unattenuated at a VDD common mode, so halving their area
costs more than the specification's 15 mV limit can spare once extraction adds its asymmetry.

## Outcome

Not kept. The saving is a fifth of what the row needs, and the offset would lose the margin that
the read-margin work bought.
