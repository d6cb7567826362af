# ctrl_ticks_slow: the row was never judged in the first CI run

## Symptom

The first clean-clone CI run with the SLOW controller bench printed `error ctrl_ticks_slow: the deck
of bench ctrl_tran_slow never uses {vdd}`, and the table showed the row as not measured at every
corner, tt included. The pending row for it hid the error behind SIGNOFF OPEN.

## Cause

The deck takes its supply from vdd_slow alone, and a row on such a deck needs a reason that says so.
read_margin_slow had it and ctrl_ticks_slow did not.

## Fix

The row now carries the reason that SLOW runs from vdd_slow. The next clean-clone CI run judged it:
0 edges off at tt, ff_hot and fs_hot, and no figure at ss_cold and sf_cold, which the pending row
covers.
