# read_slow: the complement column read its first read as 0 at ff_hot

read_slow reads two columns that hold complementary data, so one SLOW read of row 0 gives the
'1' read in one and the '0' read in the other. Its first read, which sets Q before the measured
one, selects rows 1 to 15 at once through the one row driver that stands for them. In the first
full sign-off run of the split controller, read_slow printed no figure at ff_hot and fs_hot: the
complement column's Q never fell in the measured '0' read, because it was already 0.

## Cause

In the complement column rows 1 to 15 hold 1, so the first read should leave Q at 1. With fifteen
read ports selected together, nBL shares its charge with fifteen RD nodes, and the REF dummy copies
only one. At ff_hot, 1.98 V, nBL sat at 2.01 V and REF at 2.04 V when SAE fired, and the column
read 0. A real read never selects more than one row.

## Fix

The complement column's rows 1 to 15 are tied off (WL and RWL low, nWL high), so its first read
senses an empty nBL against REF and leaves Q at 1. The measured '0' read of row 0 then falls from
1, with rows 1 to 15 deselected as in any read. read_slow at ff_hot gives 89.2 mV for the '1' read
and a full '0' read (clean-clone CI run). The measured column keeps the fifteen-row first read,
which is a '0' there and sets up its '1' read after a read of other rows.
