# Sense amplifier: cross-coupled NMOS mismatch

## Symptom

After the hold latch was buffered, the offset was still estimated at about 18 mV sigma with the cross-coupled NMOS at W = 1.0, L = 0.3 (0.3 um2).

## Cause

With nBL and REF near VDD, the input pair has about 1 V of overdrive and little gain before the latch takes over. A 20 mV Vt shift on one cross-coupled NMOS moved the offset by 24 mV, as much as the same shift on an input device. Weakening the tail (W = 0.5 or L = 0.5) only brought that ratio to about 0.9, and a wider input pair at L = 0.25 did not help either.

## Fix

The cross-coupled NMOS were made as large as the input pair (W = 2.0, L = 0.5, 1 um2 each). With a W = 1.0 tail, ten mismatch samples at tt gave 8.9 mV sigma. The extra capacitance on OUTN and OUTP slowed the decision, and the faster tail that fixed it raised the sigma to 12.5 mV over 30 samples at tt (10.7 mV at ss_cold). That is inside the 15 mV limit but above the 10 mV budget, and the next step would be more area on both pairs.
