# Sense amplifier: decision time with the larger pair

## Symptom

To bring the offset sigma from 13.5 mV to about 10 mV, the input pair and the cross-coupled NMOS
were doubled to two fingers of W = 2.0, L = 0.5 a side. sa_offset at ff_hot (30 samples, schematic)
then gave 7.6 mV, but sa_decide at ss_cold rose from 0.69 ns to 0.86 ns (0.55 ns at tt).

## Cause

The decision time is set by the latch's regeneration on OUTN and OUTP, and the doubled NMOS latch
doubled the capacitance there at the same gm. A tail of W = 4.0 in place of 2.0 left it at 0.86 ns,
so the tail current was not the limit.

## Fix

The latch NMOS keep their 2 um2 a side at a shorter length, two fingers of W = 4.0, L = 0.25. At
the same area their Vt mismatch is unchanged, while gm over gate capacitance grows as 1/L2.

| latch NMOS, each finger | sa_decide at ss_cold (ns) | sa_offset sigma at ff_hot (mV) |
|---|---|---|
| W = 2.0, L = 0.5 | 0.857 | 7.59 |
| W = 2.8, L = 0.36 | 0.733 | 6.78 |
| W = 4.0, L = 0.25 | 0.690 | 6.63 |
