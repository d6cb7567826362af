# Crossings

The five sign-off corners tie each process corner to one supply and one temperature. The
specification's ranges allow two more combinations that can break a block: slow and cold at the
lowest supply of each mode, and fast and hot at the lowest supply, where the ff_hot corner runs at
1.98 V. We ran each block's shortest bench once at each crossing, outside CI, with `make crossings`
(scripts/run_crossings.py), on the schematic with the kit's cells extracted. The logs are in
build/crossings/. These runs were made before the column was drawn, with its cells on the
schematic and estimated column wires, and have not been repeated on the extracted cells.

| crossing | corner | supply moved |
|---|---|---|
| slow and cold, FAST | ss, -40 C | vdd = 1.62 V |
| slow and cold, SLOW | ss, -40 C | vdd_slow = 1.40 V |
| fast and hot at low supply, FAST | ff, 125 C | vdd = 1.62 V |
| fast and hot at low supply, SLOW | ff, 125 C | vdd_slow = 1.40 V |
| hold at 1.40 V in both mismatch extremes | ss, -40 C and ff, 125 C | vdd = 1.40 V |

The VREF decoupling is gate oxide of nfet_01v8, and the macro has no kit resistor or capacitor, so
no crossing of passives against transistors applies.

## Results

| bench (blocks it covers) | figure | ss, -40 C | ff, 125 C |
|---|---|---|---|
| read_access at 1.62 V (precharge, REF dummy, sense amplifier, row driver's RWL stage, replica row, control drivers, controller) | t_access_ns | 4.17 | 3.56 |
| | read_margin_mv | 110.3 | 112.1 |
| | zero_margin_mv | 1487 | 1479 |
| | vref_bump_mv | 1.5 | 2.9 |
| write_time at 1.62 V (write driver, cell write, row driver's WL and nWL) | t_write_ns | 0.339 | 0.242 |
| | wl_skew_ps | 68.7 | 54.9 |
| sa_decide at 1.62 V (sense amplifier, 100 mV either way) | t_decide_ns | 0.617 | 0.471 |
| | decide_errors | 0 | 0 |
| ctrl_tran at 1.62 V (controller, FAST) | tick_errors | 0 | 0 |
| read_slow at 1.40 V (read path in SLOW, controller) | t_access_ns | 7.06 | 8.95 |
| | read_margin_mv | 122.2 | 106.5 |
| | zero_margin_mv | 1277 | 1275 |
| ctrl_tran_slow at 1.40 V (controller, SLOW) | tick_errors | not measured | 0 |
| pattern_slow at 1.40 V (whole macro with predecoders, SLOW, controller RTL) | errors | 0 of 8 reads | 0 of 8 reads |
| snm at 1.40 V, 30 samples (cell hold) | hold_snm_mv, mean - 3 sigma | 504.5 | 493.6 |

The snm and ctrl_tran runs were made before the sense amplifier's latch went back to 1 um2 a side,
and neither bench contains a sense amplifier. Every other run is of the final netlists.

## What failed

Every block works at every crossing except the controller in SLOW at 1.40 V and -40 C on the slow
corner. There, ctrl_tran_slow finds no second PCH_B edge, so its row ctrl_ticks_slow is not
measured. The cause is the controller's setup at ss_n40C_1v40 (-1.18 ns in `make sta`), and the
row stands in signoff/pending with it. read_slow still reads correctly there, but its SAE rises
5.0 ns after the tick-0 clock edge instead of the 8.2 ns seen at the fast and hot crossing, so its
122 mV is the margin of an early sense, not of the table's tick 3. The '1' margin in SLOW at the
fast and hot crossing, where nBL floats longest while 15 read ports leak, is 106.5 mV against the
75 mV of read_margin_slow.
