# Sense amplifier: slow resolution near the flip at ss_cold

## Symptom

On sa_offset at ss_cold, 9 of 30 mismatch samples printed no offset. In the last bisection steps OUTN and OUTP were still both near 0.65 V when the bench read them 2 ns after SAE, and Q disagreed with them.

## Cause

At 1.62 V and -40 C the supply is close to Vtn + |Vtp|, so when the input is within a few mV of the offset both latch pairs sit near threshold and regeneration takes several ns. The amplifier itself is not wrong here. Its outputs already have the right sign, but the hold latch has not followed them yet.

## Fix

The offset bench now reads the decision at the end of the SAE window (4.5 ns after SAE at 9.0 ns, and Q at 9.4 ns). Each step follows the sign of OUTP - OUTN, and Q must agree only when the outputs have split by 90% of the supply. All 30 samples then gave a figure. A read of a real cell has about 100 mV of input and resolves in 0.69 ns at ss_cold, but an input within a few mV of the offset can still resolve late.
