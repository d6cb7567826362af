# Crossings

The five sign-off corners tie each process corner to one supply and one temperature. The
specification's ranges allow two more combinations that can break a block: slow and cold at the
lowest supply of each mode, and fast and hot at the lowest supply, where the ff_hot corner runs at
1.98 V. We ran each block's shortest bench once at each crossing, outside CI, with `make crossings`
(scripts/run_crossings.py). The runs simulate the five drawn cells as Magic extracts them and the
kit's cells extracted from the kit's layout; the predecoders, row drivers and control drivers are
schematics. The controller is the split one (a divide-by-five prescaler in front of an eight-state
sequencer), as transistors on extracted kit cells in every bench but pattern_slow, which replays
its RTL. The logs are in build/crossings/.

| crossing | corner | supply moved |
|---|---|---|
| slow and cold, FAST | ss, -40 C | vdd = 1.62 V |
| slow and cold, SLOW | ss, -40 C | vdd_slow = 1.40 V |
| fast and hot at low supply, FAST | ff, 125 C | vdd = 1.62 V |
| fast and hot at low supply, SLOW | ff, 125 C | vdd_slow = 1.40 V |
| hold at 1.40 V in both mismatch extremes | ss, -40 C and ff, 125 C | vdd = 1.40 V |

The slow and cold crossings are the ss_cold corner's own supplies, so they repeat its sign-off
runs. The fast and hot ones are new: ff_hot signs off at 1.98 V in both modes. The VREF decoupling
is gate oxide of nfet_01v8, and the macro has no kit resistor or capacitor, so no crossing of
passives against transistors applies.

## Results

| bench (blocks it covers) | figure | ss, -40 C | ff, 125 C |
|---|---|---|---|
| read_access at 1.62 V (precharge, REF dummy, sense amplifier, row driver's RWL stage, replica row, control drivers, controller) | t_access_ns | 4.69 | 3.89 |
| | read_margin_mv | 95.0 | 94.0 |
| | zero_margin_mv | 1252 | 1273 |
| | vref_bump_mv | 2.4 | 4.0 |
| write_time at 1.62 V (write driver, cell write, row driver's WL and nWL) | t_write_ns | 0.432 | 0.319 |
| | wl_skew_ps | 110.2 | 44.1 |
| sa_decide at 1.62 V (sense amplifier, 100 mV either way) | t_decide_ns | 0.761 | 0.551 |
| | decide_errors | 0 | 0 |
| ctrl_tran at 1.62 V (controller, FAST, both mode changes) | tick_errors | 0 | 0 |
| read_slow at 1.40 V (read path in SLOW, controller) | t_access_ns | 16.44 | 14.36 |
| | read_margin_mv | 96.2 | 94.6 |
| | zero_margin_mv | 1095 | 1091 |
| ctrl_tran_slow at 1.40 V (controller, SLOW, reset with SPD low) | tick_errors | 0 | 0 |
| pattern_slow at 1.40 V (whole macro with predecoders, SLOW, controller RTL) | errors | 0 of 8 reads | 0 of 8 reads |
| snm at 1.40 V, 30 samples (cell hold) | hold_snm_mv, mean - 3 sigma | 503.0 | 491.8 |

read_slow's t_access counts from the tick-0 clock edge, and SLOW senses at tick 5, 12.5 ns later.

## What failed

Every block works at every crossing and meets its rows there. The stretch row read_access_4ns
misses at the slow and cold crossing, 4.69 ns, as it does at the ss_cold corner, and is met at the
fast and hot one. write_time's wordline skew of 110 ps at the slow and cold crossing is over the
plan's 100 ps budget for it, which no row holds; the write itself takes 0.43 ns against the 1.5 ns
limit.

The fast and hot SLOW crossing is the case the plan flagged: nBL floats for 12.5 ns before SAE at
125 C while 15 read ports leak. The '1' margin there, 94.6 mV, is within a few mV of the
margin at the ss_cold corner, because the REF dummy leaks through the same 15 off ports, so no new
row is needed for it.

The controller's own SLOW run at vdd_slow = 1.30 V (ctrl_tran_slow with `--at vdd_slow=1.30`,
outside CI) keeps every tick at tt, ff_hot and fs_hot. At ss_cold and sf_cold it completes no
cycle after reset. The waveforms of a run on an earlier netlist with the same prescaler showed why:
a dfrtp_1 there could not capture a 0 within one 2.5 ns tick, so the prescaler stuck and the
sequencer's gate stopped opening. The plan expected this, because no sky130_fd_sc_hd flip-flop closes
a 400 MHz tick at ss_n40C_1v28, and the stretch row pattern_slow_1v30 judges the macro alone
through the controller's RTL.
