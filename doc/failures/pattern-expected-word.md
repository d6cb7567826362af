# Pattern bench: first read of each row expected the inverse

The first FAST pattern run at tt (schematic, stand-in controller) printed 256 errors: all 16 bits of
reads 1 to 16, none of reads 17 to 32.

Cause: the sequencer takes a read's expected word from D as it stands at tick 0, and the operation
list gave the first read of each row the inverse word, copied from the write that follows it. The
macro had returned the checkerboard, which was right.

Fix: the first read of each row carries the checkerboard on D. The rule is now stated in the
sequencer's header.
