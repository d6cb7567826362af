# Sense amplifier: decision time at ss_cold

## Symptom

With a W = 1.0 tail, 1 um2 cross-coupled NMOS and skewed first buffers (PMOS 0.42 um), sa_decide measured 0.80 ns from SAE to Q with 100 mV in at ss_cold, 1.62 V, -40 C, against a design budget of 0.3 to 0.7 ns.

## Cause

The larger NMOS latch adds capacitance on OUTN and OUTP, and the weak tail and the minimum buffer devices added about 0.1 ns between them.

## Fix

The tail went back to W = 2.0 and the buffer inverters to 0.84 um devices on both sides. The decision time at ss_cold is now 0.69 ns (0.45 ns at tt). At 1.40 V it is 1.08 ns at ss_cold, and every read still decides correctly.
