# Split controller: output windows too late at ss_n40C_1v60

The first cut of the split controller decoded every output window from the Gray-coded state
of the sequencer, with `last` and SAE as the only registered outputs planned. OpenSTA
(`make sta`, clock propagated through the gates, 5 % derate, 0.5 ns output delay) put the
windows on their pins too late at ss_n40C_1v60, where FAST must still close.

## What the timing showed

The sequencer's registers sit behind the step clock gate, which adds 0.33 to 0.43 ns to the
clock, and a dfrtp_1 with five loads takes about 1.0 ns from clock to Q. That leaves about
0.6 ns for the decode before the 2.0 ns that the output delay allows.

| output | decode tried | arrival at ss_n40C_1v60 (ns) | slack (ns) |
|---|---|---|---|
| `last` | nor3_1 of the three state bits | 2.21 | -0.21 |
| `rwle` | inverter, nand3_1, nor2_1 (abc) | 2.21 | -0.21 |
| `pch_b` | state 7 shared with `last`, then nor3_1 | 2.87 | -0.87 |
| `pch_b` | o21a_1 of the word-line window and SAE | 1.94 | 0.06 |

A nor3 that rises through three PMOS in series into 10 fF takes 0.84 ns, which alone uses
the whole budget.

## Registered windows, and why they were dropped

Registering every window (word line, precharge, SAE and `last`, each from the state one
step earlier) met timing with 0.18 ns to spare, but put seven registers on the step clock,
which sees every 400 MHz edge in FAST. With the activity of an Icarus run of alternating
FAST writes and reads read into OpenSTA (tt), the controller came to 0.346 mW, more than the
controller it replaces, so power_fast would miss by about 0.07 mW.

## What was kept

The state registers are dfrbp_1, so each bit also has its inverse. The word-line windows
(`rwle`, `wle`) are an and3 of the read or write sample, bit 2 inverted and bit 0, and the
precharge window a nand2 of the same decode (as a nand3) and SAE inverted. Each window rises
and falls with bit 0 or SAE. Bit 2 changes only in the steps from state 2 to 3 and from 6 to
7, where bit 0 is already low, so its inverse never moves a window, and the constraint file
excepts that path with this reason. SAE and `last` stay registered, `last` behind the cycle
gate, which passes only the steps into and out of state 7. The next state reads bit 0
inverted, which keeps the load on bit 0's Q to the three windows.

`make sta` now gives 0.19 ns of setup slack at ss_n40C_1v60 (`state0_reg` to `rwle`), with no
pulse width, clock gating, recovery or removal violation at the three corners.

## Reset pair behind its own gate

The reset pair had a clock gate of its own, as in the controller before the split. At
ss_n40C_1v40 the gate's output had a low phase 0.04 ns shorter than the minimum pulse width
of the dfrtp_1 behind it (1.17 against 1.21 ns), and a dlclkp_2 or dfrtp_4 made it no
better. The pair now sits behind the cycle gate, which is open while reset holds the
sequencer in state 7, and the prescaler starts from rst_n itself, so the pair clocks at the
prescaler's steps. A bench must therefore release rst_n away from a clock edge, because a
release that the RTL sees before an edge and the transistors see after it shifts every tick
by one.
