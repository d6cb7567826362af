# read_slow: no SLOW cycle from the transistor controller at 1.40 V cold

## Symptom

read_slow at ss_cold and sf_cold (schematic, vdd_slow = 1.40 V) printed no figure. Every measure of
the '1' read found nothing, because PCH_B, RWL0 and SAE never moved in the 545 ns run. At tt,
ff_hot and fs_hot the same deck read normally.

## Cause

The controller on extracted kit cells loses its SLOW ticks at 1.40 V at the cold corners, the
controller timing fault that its own rework covers. The read path is not involved.

## Check of the read path

A one-off copy of the deck, not kept in benches/, fed the controller and its input buffers from
1.62 V while the macro stayed at 1.40 V. It gave these figures in SLOW:

| corner | read_margin_mv | zero_margin_mv | t_access_ns |
|---|---|---|---|
| ss_cold | 108.9 | 1277.9 | 9.90 |
| sf_cold | 108.4 | 1272.4 | 9.61 |

## Fix

None in the read path. read_slow is run again at ss_cold and sf_cold once the controller holds its
SLOW ticks at 1.40 V.

## With the repaired controller

The repaired controller still misses setup at ss_n40C_1v40 (see the notes on its setup and its
SLOW ticks). With it, read_slow at sf_cold again finds no complete read cycle, so read_margin_slow
prints no figure there. At ss_cold it now reads, but SAE rises 5.0 ns after the tick-0 clock edge,
where the fast and hot crossing at the same 1.40 V shows 8.2 ns, so its 122 mV is the margin of an
early sense (`make crossings`, schematic). read_margin_slow stays in signoff/pending until the
controller keeps its SLOW ticks at 1.40 V cold.
