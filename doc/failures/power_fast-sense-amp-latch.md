# Power: the larger sense-amplifier latch pushed power_fast over 0.5 mW

## Symptom

After the read-margin changes (VREF decoupling, replica RWL row, sense amplifier with 2 um2 a side
in both the input pair and the cross-coupled NMOS) and the repaired controller, the power bench at
tt printed p_total_mw = 0.510 against the 0.5 mW row (p_macro_mw 0.169, p_ctrl_mw 0.341, read_errors
0; `signoff sim signoff/trovane.toml power --corner tt`, schematic). The macro had taken 0.129 mW
before the read-margin changes.

## Cause

Every read resets OUTN, OUTP, XN and XP of all 16 sense amplifiers to VDD and discharges them again.
The cross-coupled NMOS had gone to two fingers of W = 4.0, L = 0.25 a side, so each output node
carried about 17 fF of gate and 2.3 um2 of drain where the first cut had 8 fF and 0.6 um2. The
offset sigma had come out at 5.9 to 6.6 mV, well inside the 10 mV design aim.

## Fix

One finger of W = 4.0, L = 0.25 a side (1 um2). The same bench then printed p_total_mw = 0.491
(p_macro_mw 0.149, p_ctrl_mw 0.341, read_errors 0). sa_offset (30 samples) printed a sigma of 8.0 mV
at tt, 7.3 at ss_cold, 8.7 at ff_hot, 7.3 at sf_cold and 8.1 at fs_hot, sa_decide 0.62 ns at
ss_cold, and read_access 4.17 ns with a read margin of 110.3 mV at ss_cold. The row is met with
9 uW to spare, and the controller's 15 free-clock flip-flops take 0.341 mW of it.
