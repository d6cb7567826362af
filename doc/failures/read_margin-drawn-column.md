# Read margin: the drawn column lost a quarter of it

## Symptom

The first read_access run with the drawn bitcell, precharge, REF dummy and write driver
extracted (`signoff sim` at tt, sense amplifier still on the schematic) printed
read_margin_mv = 78.2, where the schematic had given 104.7 at tt. Both nodes rose more when
precharge ended and the read wordlines rose: at the instant SAE crossed 10 % of VDD, nBL stood
38 mV above VDD and REF 60 mV above VREF (16 and 11 mV on the schematic).

## Cause

Two differences between the lines, both in the wiring that the schematic had as one equal
estimate on each:

- REF ran through the cells as a bare met2 track, 0.60 fF a cell, while nBL also has its met1
  stub to the read drain, 1.07 fF a cell. Over 16 cells REF had about 7 fF less, so every
  common kick moved it further. A trial with 5.3 fF added on REF in the deck gave 86.0 mV.
- In the REF dummy, a met1 strap joined the third row's REF drains right beside the RWLR line,
  0.37 fF between them, against 0.06 fF from nBL to the selected RWL. RWLR rises with the
  selected row, so REF took a larger step.

## Fix

The third row's REF drains now drop on li to the drains of the row below, which took REF to
RWLR from 0.37 to 0.21 fF (read_margin_mv 87.4 at tt). Each cell gives REF a met1 stub of the
same length as nBL's, tied to nothing, which brings REF to 1.05 fF a cell against nBL's 1.09
(89.9 mV at tt, read access 3.54 ns). REF still couples about 0.27 fF more than nBL to the
rising read wordlines (the stub lies nearer RWL than the track did), which is worth about
11 mV. Moving the RWLR line 0.25 um further from the dummy's drains changed that coupling by
only 0.015 fF and was not kept.
