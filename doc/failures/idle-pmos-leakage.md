# Idle current: PMOS at minimum length leak at ff_hot

The first idle run (schematic, ff_hot, clock stopped after 16 writes and 2 reads) drew 41.9 uA
against the 15 uA limit: 41.8 uA in the macro and 0.07 uA in the controller.

A leakage deck of one block each at ff_hot found the periphery, not the array: 1.07 uA a row
driver, 0.58 uA a sense amplifier, 0.37 uA a write driver and 2.8 uA in the control drivers. A
single device at 1.98 V and 125 C showed the cause: an off pfet_01v8 of L = 0.15 leaks 206 nA/um,
at L = 0.18 it leaks 12 nA/um, and at L = 0.25 35 pA/um. The NMOS leaks 0.2 nA/um at L = 0.15.

Fix (first attempt): every PMOS of the macro is now 0.18 long. The same block deck then gives
30 nA a row driver, 44 nA a sense amplifier, 9 nA a write driver and 34 nA in the control
drivers.
