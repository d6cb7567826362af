# Sense amplifier: hold latch loading the StrongARM outputs

## Symptom

The first netlist drove the NAND2 hold latch straight from OUTN and OUTP. On sa_offset at tt, 3 of 10 mismatch samples found no decision flip within +-100 mV of VREF, and the other seven read between -92 and +73 mV. Without mismatch the offset was only -1.2 mV.

## Cause

Both outputs fall together to about 0.9 V before the latch splits them, which is right at the NAND inputs' switching point. The NAND gates then feed charge back onto OUTN and OUTP through their gate-drain capacitance, and how much depends on the stored state (the lower device of each stack is either on or off). A 20 mV Vt shift in one NAND input PMOS moved the offset by 63 mV. The initial operating point also picks the stored state more or less at random, so each bisection step saw a different amplifier.

## Fix

Two inverters per side were placed between the StrongARM outputs and the NAND latch. With that change a 20 mV shift on a buffer, reset or PMOS latch device moves the offset by less than 1 mV, and the input pair and the cross-coupled NMOS are the only significant contributors.
