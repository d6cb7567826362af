# Benches: Icarus inside ngspice ran ahead of rejected time steps

The first pattern and read-access decks ran the controller's RTL and the sequencer in Icarus
through XSPICE d_cosim. One of four runs (pattern_slow at tt, schematic) stopped with
`Error: time reversal (2.875e-08->2.852e-08) in Icarus Shim VPI!`, and a one-column read-access
deck whose sequencer read the transistor controller's `last` did the same at 1.25 ns and 6.25 ns.

Cause: Icarus is advanced to the next event it asks for, here a clock edge at 28.75 ns. When
ngspice then rejects the analog step that ends there and retries a shorter one, Icarus can't go
back. Its outputs for that edge have already been delivered, so a lost or early edge is possible,
and the sign-off voids the run on the error line. Whether it happens depends on the step sizes
near each edge, so it comes and goes with corner and supply.

Fix: the RTL and the sequencer now run in Icarus at build time, against the controller's RTL, and
write their outputs as XSPICE d_source files (build/stim/), which ngspice can back up through.
The sequencers still take their timing from the controller's `last` marker. The benches that run
the controller as transistors start it from the same reset edge, and ctrl_tran holds the
transistor controller's edges to the same ticks.
