# Split controller: stopping the prescaler's clock in FAST

In FAST the prescaler and its marker are held, yet their four flip-flops still see every 400 MHz
edge. With the activity of an Icarus run of alternating FAST writes and reads read into OpenSTA
(tt), they take 66 uW of the controller's 0.26 to 0.28 mW, so stopping their clock in FAST was
the largest saving in sight. It was tried on the controller of the first split, and not kept.

## What was tried

A dlclkp_1 with its enable at NOT FAST fed the prescaler, the marker and the reset pair. The
marker then leaves a gated clock, while the sequencer's gate takes the free clock, so the marker's
path to that gate's enable lost the gate's delay, 0.42 ns at ss_n40C_1v40. A second dlclkp_1,
always open, was put in front of the sequencer's gate to match it.

| figure | before | with the prescaler gate |
|---|---|---|
| controller power, OpenSTA with the Icarus activity, tt (mW) | 0.278 | 0.236 |
| setup slack at ss_n40C_1v40, marker to the sequencer's gate (ns) | 0.369 | 0.056 |
| setup slack at ss_n40C_1v60, state to `rwle` (ns) | 0.118 | -0.154 |
| minimum pulse width at ss_n40C_1v40 | met | marker 0.10 ns short, prescaler and reset pair 0.01 ns short |

## Why it was not kept

The matching gate puts a second gate delay in front of every sequencer register, and the FAST
windows have no 0.27 ns to give at ss_n40C_1v60. Without it, every path from a gated register to
a free one at 1.40 V loses the gate's 0.42 ns, which is more than the prescaler's own 0.27 ns of
slack. The prescaler stays on the free clock, held at 000 in FAST, and the saving was found
elsewhere (doc/failures/ctrl-split-output-windows.md).
