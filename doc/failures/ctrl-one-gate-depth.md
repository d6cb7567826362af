# Controller: output flip-flops with two gates in front

## Symptom

The first controller had eleven flip-flops on the 400 MHz clock (four Johnson bits, five
outputs and two reset stages). After Yosys and ABC, the D inputs of `pch_b`, `rwle`,
`sae` and `last` each sat behind two gates, although every output had been written as
one and-or term.

## Cause

Two things were wrong. First, the function could not be built from one cell. A word line
that ends at SLOW tick 8 (block 1, phase 0) has to drop on phase 7 of block 0, and
phase 7 is the AND of two Johnson bits. Together with the start term (LAST and EN and WE)
and the hold term, no sky130_fd_sc_hd cell is wide enough. We checked this by an
exhaustive search over every cell of the library, with any Johnson bit in either
polarity, any output, the raw pins and up to three block-clock registers on its inputs.
No cell was found for `wle`, `rwle` or `pch_b`.

Second, ABC does not keep a complex gate even where one fits (`last` is a single
`and3b`). It rebuilt it as `nor2` after an inverter, with or without a delay target.

## Fix

Two flip-flops on the fast clock now hold the windows one tick ahead:

| register | high on ticks (FAST) | high on ticks (SLOW) | used by |
|---|---|---|---|
| `word_keep` | 0 | 0 to 6 | `wle`, `rwle` |
| `pch_keep` | 0, 1 | 0 to 8 | `pch_b`, `sae` |

With them every output is one `a22o`, `a32o`, `o311a` or `and3b`. These gates are
placed by name in the RTL, so the mapper cannot split them. The only second gate is the
`and2b` that decodes a read from the raw EN and WE pins. It lies on the input path and
never between two flip-flops. The fast clock now has thirteen flip-flops, and the
block clock has seven.
