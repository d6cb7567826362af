# Sense amplifier layout: XP heavier than XN

## Symptom

The first drawn sense amplifier passed DRC and LVS. But sa_offset without mismatch on its extracted netlist at tt printed an offset of -46.4 mV, where the schematic gives +1.0 mV. These runs were `signoff sim` on sa_offset with a layout key for trovane_sense_amp added to a scratch copy of the configuration.

## Cause

The input pair is drawn ABBA in one strip, so XP has the two end regions and XN the one middle region. XN's middle region had half the junction area of XP's two ends together. XP also crosses from the left end to the right on a met1 run over the pair, and it passes close to the REF track. Both add capacitance on XP only, and the StrongARM turns that imbalance into offset, because its inputs sit near VDD with about 1 V of overdrive.

Trial capacitors added to the extracted netlist measured the sensitivity (sa_offset, tt, no mismatch, starting from -27.5 mV):

| 0.5 fF added on | offset (mV) | sensitivity (mV per fF) |
|---|---|---|
| XN | -6.8 | +41 |
| XP | -47.3 | -40 |
| OUTN | -10.3 | +34 |
| INP | -36.6 | -18 |

So XN and XP must match to about 0.05 fF for a 2 mV offset, and OUTN and OUTP nearly as well.

## Fix

XN was loaded until it matched XP, and each step was checked by sa_offset at tt without mismatch:

| layout | offset at tt (mV) |
|---|---|
| first cut, middle region 0.28 um wide | -46.4 |
| middle region 0.53 um wide (the area of XP's two ends) | -27.5 |
| plus an XN met1 run over the latch's lower edge, 0.23 um high | -16.3 |
| that run 0.45 um high | -12.6 |
| middle region 0.79 um wide | +4.8 |
| middle region 0.73 um wide (kept) | +0.8 |

The middle region is drawn as two half strips with a filler between them and one contact column on the axis. Junction area was used for the trim because metal added in the latch area gave little capacitance per step.

The kept layout gave these results on its extracted netlist (sa_offset, the offset without mismatch, then the sigma and mean of 30 mismatch samples):

| corner | offset without mismatch (mV) | sigma (mV) | mean (mV) |
|---|---|---|---|
| tt | +0.8 | 5.35 | +2.8 |
| ss_cold | +1.9 | 4.77 | +3.8 |
| ff_hot | -1.0 | 5.91 | +1.0 |
| sf_cold | -0.5 | 5.09 | +1.3 |
| fs_hot | +2.9 | 5.36 | +4.7 |

The schematic gave a sigma of 8.0 mV and a mean of +1.5 mV at tt, over 30 samples. The extra capacitance on XN and XP lengthens the integrating phase, and that probably accounts for the lower sigma. It also slows the decision. sa_decide gave 0.516 ns at tt and 0.762 ns at ss_cold on the extracted netlist, against 0.433 ns and 0.617 ns on the schematic.
