# Trovane

Trovane is a 256-bit SRAM macro on SKY130 (sky130A), 16 words of 16 bits, for the scratchpad of an
automotive sensor interface. Its cell has ten transistors. A write opens the feedback loop of the
cell's second inverter in the selected row only, so the write driver never fights the cell, and a
separate read port (a read-wordline device stacked on a pull-down gated by the stored node)
discharges the read bitline nBL without touching the cell's nodes. Because a write opens every loop
in its row, a word is a whole row and each column has its own sense amplifier and write driver. A
SystemVerilog controller counts a 400 MHz clock and places precharge, the wordline pulse and sense
enable on its ticks: 8 ticks a cycle in FAST (50 MHz, 1.62 to 1.98 V) and 40 in SLOW (10 MHz, 1.40
to 1.98 V), chosen by the SPD pin.

```
 clk400 rst_n spd en we          A[3:0]            D[15:0]                VREF
     |                              |                  |                    |
 +---v-------------+         +------v------+   +-------v--------------------v-----+
 | trovane_ctrl    |  last   | predecoders |   | 16 columns, each:                |
 | Johnson counter +-------> |  2 x (2->4) |   |  write driver -> BL              |
 | 400 MHz, kit    |         +------+------+   |  16 ten-transistor cells         |
 | cells           |                |          |  precharge on nBL, VREF -> REF,  |
 +--+---+---+---+--+         +------v------+   |  VREF decoupling                 |
    |   |   |   |            | 16 row      |==>|  REF dummy: 15 off read ports    |
    |   |   |   |            | drivers and |   |  and a replica stack on RWLR     |
    |   |   |   +----------->| one replica |   |  StrongARM sense amp nBL vs REF  |
    |   |   +---- WLE ------>| row (RWLR)  |   |  -> Q                            |
    |   +-------- RWLE ----->+-------------+   +----------------+-----------------+
    +--- PCH_B, SAE through the control drivers to the columns  v Q[15:0]
```

## Read path

A read precharges nBL to VDD while PCH_B is low, and at the same time samples VREF onto the
column's own REF node through a matched PMOS. When PCH_B rises, both nodes float on about the
same load, and the selected read port discharges nBL for a '0'. The sense amplifier fires as SAE rises
and compares nBL with REF. Its kick, about 250 mV on each input in schematic runs before the column
was drawn, is common mode because REF carries nBL's load. Two details keep REF following nBL's
edges so that the 100 mV of the reference stays intact until SAE fires:

- VREF is decoupled inside the macro. Every precharge block carries 32 um2 of NMOS gate on VREF,
  about 4 pF over the macro, so the charge that the 16 samplers push into VREF as PCH_B rises
  moves it by only 2.2 to 5.6 mV (read_access in the clean-clone CI run, drawn cells extracted).
  The benches feed VREF from a 500 ohm source.
- A replica row driver, always selected and never writing, drives a dummy read wordline (RWLR)
  across the columns. Each REF dummy has one read stack on RWLR beside 15 off ports, so REF sees
  the same RWL edge, the same charge sharing with an empty RD node, and the same 16 read ports as
  nBL. The stack's lower device empties its RD node while precharge is on.

The own rows read_margin (FAST) and read_margin_slow (SLOW) hold nBL minus REF in a '1' read, at
the instant SAE crosses 10 % of VDD, to at least 75 mV, five times the specification's 15 mV limit
on the sense amplifier's offset sigma. Each '1' read is measured right after a read of another row,
with the other 15 cells of the column at 0.

## Drawn column

The column that the specification names is drawn by one klayout.db script, layout/column.py,
under ordinary logic rules: the sense amplifier at the bottom, then the write driver, the REF
dummy, the precharge with its VREF decoupling, and four cells. Every leaf cell is 4.6 um wide with
its VSS rail on the lower edge and its VDD rail on the upper one, each over its tap, and the cells
are stacked by abutment with every other one mirrored, so neighbours share a rail, a tap and the
n-well. Five met2 tracks (VSS, BL, nBL, REF and VDD) run through the cells that need them. A track
that only crosses a cell is a port of that cell all the same, so each extracted leaf carries its
piece of the line.

| cell | height (um) | what is drawn |
|---|---|---|
| trovane_sense_amp | 16.59 | input pair common-centroid (INN, INP, INP, INN) around one TAIL, cross-coupled pairs mirrored about the column's centre, buffers, hold latch and output inverter |
| trovane_write_driver | 4.80 | two inverters, the BL stage's drains on the BL track |
| trovane_ref_dummy | 5.24 | 15 off read ports and the replica stack on REF, each REF drain drawn like the cell's nBL drain, and the inverter that makes DIS |
| trovane_precharge | 16.10 | the nBL precharge and the REF sampler as a matched pair over three fingers of VREF decoupling (8 um x 4 um of gate) |
| trovane_bitcell | 3.30 | inverter B's stack with its cut devices, inverter A beside it, the read stack on nBL, and a stub on REF |

REF runs through the cells beside nBL, and each cell gives it a met1 stub as long as nBL's, so
both lines carry about 1.1 fF of wire a cell. Without them REF had 7 fF less than nBL over the
column and took a larger step than nBL as precharge ended (doc/failures/read_margin-drawn-column.md).

Every bench of signoff/trovane.toml simulates the five drawn cells as Magic extracts them from
build/gds, capacitance only, through their layout keys. The column's nBL, REF and BL carry no
estimated wire any more. The predecoders, row drivers and control drivers are not drawn and stay
on the schematic. The predecoded lines and the control enables that run along the row drivers are
estimated at 0.12 fF per um over sixteen 3.3 um cells, and the row lines, RWLR, SAE and PCH_B
carry the wire of the drawn cells they cross. signoff/core.toml checks the drawn cells and the column
(trovane_core) with Magic's full DRC, the kit's KLayout deck, netgen LVS and extraction, and
holds the extracted column, with twelve extracted cells as loads on its lines, to a write and
read-back of a 1 and a 0 (core_read, at tt, ss_cold and ff_hot). Its planted fault leaves out
the via from the write driver's BL drains to the BL track, and LVS must find the open.

The picture (doc/plots/column_layout.png, from `make core-plot`) shows the column on its side,
with the four cells at the left and the sense amplifier at the right.

![drawn column](doc/plots/column_layout.png)

## Results

The figures below come from the clean-clone CI run of this revision (`signoff run` on
signoff/core.toml and signoff/trovane.toml, reports in build/signoff/*/report.json with their
spec/table.md). The five drawn cells (bitcell, precharge, REF dummy, write driver and sense
amplifier) are simulated as Magic extracts them, capacitance only. The predecoders, row drivers
and control drivers are still schematics with estimated wires, and the kit's standard cells are
extracted from the kit's layout. Because some blocks are schematics, signoff prints the macro's
rows as "on the schematic".

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| pattern_fast (failing bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| pattern_slow at vdd_slow (failing bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| read_access (ns) | at most 6 | 3.69 | 4.44 | 3.38 | 4.14 | 4.03 |
| read_margin, FAST (mV, own row) | at least 75 | 93.0 | 94.4 | 91.1 | 94.8 | 93.9 |
| read_margin_slow, at vdd_slow (mV, own row) | at least 75 | 95.6 | 96.8, early sense | 91.0 | no figure | 94.6 |
| write_time (ns) | at most 1.5 | 0.311 | 0.432 | 0.252 | 0.393 | 0.389 |
| hold_snm at 1.40 V, mean - 3 sigma (mV) | at least 200 | 511 | 503 | 492 | 396 | 536 |
| sa_offset, sigma (mV) | at most 15 | 9.7 | 8.8 | 10.2 | 8.8 | 9.6 |
| idle_current (uA) | at most 15 | | | 2.38 | | |
| power_fast (mW) | at most 0.5 | 0.518, missed | | | | |
| ctrl_ticks, FAST at vdd (edges, own row) | 0 | 0 | 0 | 0 | 0 | 0 |
| ctrl_ticks_slow, at vdd_slow (edges, own row) | 0 | 0 | 12, no figure | 0 | 7, no figure | 0 |
| core_read, drawn column extracted (failing bits, signoff/core.toml) | 0 | 0 | 0 | 0 | | |

ctrl_reset prints 0 unknown outputs. The planted nWL-polarity fault fails write_time, and the
planted layout fault (the write driver's BL via left out) fails LVS, as they should. The drawn
column passes Magic's and KLayout's DRC, LVS and extraction (signoff/core.toml, SIGNOFF PASS), and
its Q follows SAE by 0.48 ns at tt, 0.74 ns at ss_cold and 0.36 ns at ff_hot in core_read.

The '0' margin (REF minus nBL when SAE fires) is 1270 to 1576 mV in FAST, and the 16 samplers
move VREF by 2.2 to 5.6 mV as PCH_B rises. The stretch row read_access_4ns is met at tt and ff_hot
only; the drawn sense amplifier decides in 0.76 ns at ss_cold against its schematic's 0.62 ns
(sa_decide, `signoff sim` with the sense amplifier extracted, outside CI).
pattern_slow_1v30 is met at every corner on the macro with the controller's RTL. The transistor
controller itself runs no SLOW cycle at 1.30 V at ss_cold and sf_cold, which no sky130_fd_sc_hd
flip-flop can do at 400 MHz there.

Three rows are unmet and stand in signoff/pending. power_fast is 0.518 mW at tt (macro 0.201 mW,
controller 0.318 mW). The extracted wiring of the column's lines and of the sense amplifier took
the macro 51 uW over what the schematic's wire estimate gave. Three attempts are recorded
(doc/failures/power_fast-drawn-column.md and the notes it lists). Moving the reset pair behind a
clock gate of its own took 24 uW out of the controller and is kept. Halving the sense amplifier's
latch NMOS or its input pair saves 10 to 13 uW but raises its offset sigma to about 13 mV at
ff_hot on the schematic, so neither is kept. In a copy of the power bench with one supply per kind
of block (tt, drawn cells extracted, run outside CI on the revision before the reset gate), the 16
sense amplifiers took 83 uW, and the controller's free-clock flip-flops take most of its 0.318 mW,
so the row needs a decision at review on the offset budget or the controller. The transistor controller loses its SLOW ticks at
1.40 V at ss_cold and sf_cold (ctrl_ticks_slow): its log counts 12 and 7 edges off, and the row has
no figure there because the second PCH_B edge never comes. OpenSTA (`make sta`) shows why: at
ss_n40C_1v40 the setup slack is -1.18 ns, because rwle, wle, pch_b and sae still sit behind two or
three gates. Three design attempts are recorded in doc/failures (ctrl-one-gate-depth,
ctrl-setup-ss-1v40, ctrl-setup-attempt3), and none fits within the plan's 15 free-clock
flip-flops. Because of it, read_slow gets no complete read at sf_cold, and at ss_cold its SAE
rises early, so read_margin_slow has no valid figure at the two cold corners. The timed model and
the controller's bench and flow are not built yet, and their rows stand in signoff/pending as well.

The crossings of the lowest supply of each mode with slow-cold and fast-hot process are in
doc/crossings.md.

The two plots show the cell at work at tt, from `signoff sim` runs made before the column was
drawn, with every cell on its schematic; they have not been redrawn from the extracted cells. In the write (doc/plots/write_time.png, from the write_time bench) the nodes NB and PB,
between inverter B and its cut devices, float while WL is high, so BL sets Q through the
transmission gate with nothing to fight. In the read (doc/plots/read_access.png, from the
read_access bench) nBL falls for a '0' while the cell's Q and QB move by less than 1 mV, and REF
takes the same RWL edge as nBL from the replica row.

![write](doc/plots/write_time.png)
![read](doc/plots/read_access.png)

## How the benches treat the controller

A whole-macro run with the controller as transistors costs about 20 CPU-minutes, so the two pattern
benches replay the controller's RTL instead. Icarus runs the RTL and the pattern sequencer at build
time, and ngspice reads their outputs as XSPICE d_source files through kit buffers with real edges.
That replay hides the controller's own timing, so ctrl_tran (FAST at the corner's vdd) and
ctrl_tran_slow (SLOW at its vdd_slow) hold the controller on extracted kit cells to its ticks.
Both change EN, WE and SPD inside the last tick and across a clock stop. read_access, read_slow,
power and idle run the controller as transistors too, and the power bench counts the errors of its
own reads, so one whole-macro run checks data with the controller as transistors. Every read in the
pattern and power benches drives D with the complement of the expected word, so a write that fires
in a read cycle fails the read.

## Tools

The project needs `signoff`, the sign-off command of this workplace. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed is on the
pending list, so the macro is not signed off. The other tools are ngspice 45, Icarus Verilog 13,
Yosys, OpenSTA (`sta`), Magic, netgen, KLayout with its Python module, Python 3 and pytest. pytest
comes from Debian's python3-pytest and the klayout module from the klayout package, which .ci/run
installs when they are missing. The plots need Debian's
python3-matplotlib, which CI does not use.

## Getting started

The main job, a FAST checkerboard pattern through all 16 rows at the typical corner, builds
everything it needs first:

    make pattern

The tests that CI runs:

    make test

The whole of CI, with the sign-off at every corner, is `.ci/run`.

## Make targets

| target | what it does |
|---|---|
| `make pattern SPD=fast CORNER=ss VDD=1.62 T=-40` | FAST pattern at one corner, moved in supply and temperature; prints failing addresses |
| `make pattern SPD=slow VDD=1.40` | SLOW pattern on rows 0, 5, 10 and 15 |
| `make mc BENCH=sa_offset`, `make mc BENCH=snm` | fixed-seed mismatch, 30 samples at every corner |
| `make all` | netlists, Icarus images, controller synthesis and its transistor netlist |
| `make test` | the project's own tests (pytest) |
| `make signoff` | `signoff run` on the configuration |
| `make sta` | OpenSTA on the synthesised controller at ss_n40C_1v40 and ff_n40C_1v95, clock propagated, 5 % derate; fails below 0.1 ns of setup slack or 0 of hold |
| `make crossings` | each block's shortest bench at the crossings of process, temperature and supply, logs in build/crossings/ |
| `make core` | draws the column with layout/column.py and writes every leaf cell and the column (trovane_core) to build/gds |
| `make drc`, `make lvs` | Magic's and the kit's KLayout DRC, and Magic with netgen LVS, on every drawn cell (`signoff run signoff/core.toml --only ...`) |
| `make pex CORNER=tt` | extraction of every drawn cell, then core_read and read_access on the extracted cells at one corner |
| `make core-plot` | doc/plots/column_layout.png from the drawn column |
| `make model`, `make flow` | stop: the timed model and the controller's flow are not built yet |

CORNER takes tt, ss, ff, sf and fs (or the full names ss_cold, ff_hot, sf_cold, fs_hot). An
unknown SPD, CORNER or BENCH stops with a message. A VDD outside the mode's range runs with a
printed warning.

## Using the macro

The controller's `last` output is high through the last tick of every cycle. The rising clock edge
at which `last` falls is tick 0, and everything a user does is timed from it.

| signal | rule |
|---|---|
| EN, WE, SPD | sampled together at the rising edge at which `last` rises, one tick before tick 0, and stable from 1.5 ns before that edge to 0.3 ns after it; a change at any other time, inside the last tick too, acts on the cycle after the one that starts at the next tick 0 |
| A, D | change only from the SAE-off tick to the edge at which `last` rises (FAST ticks 3 to 6, SLOW ticks 10 to 38) |
| clock | may stop only while `last` is high; the cycle that starts when it restarts uses EN, WE and SPD as sampled before the stop |
| VREF | VDD - 0.1 V from outside; the benches feed it through 500 ohm |

For example, a FAST write to row 3 followed by a read of row 5 sets WE high before the edge at
which `last` rises in the cycle before the write, and drops WE after that edge and at least 1.5 ns
before the next one at which `last` rises.

| event | FAST tick | SLOW tick |
|---|---|---|
| precharge off (reads), WLE or RWLE on | 0 | 0 |
| SAE on | 1 | 3 |
| WLE or RWLE off | 2 | 8 |
| SAE off, precharge on | 3 | 10 |
| cycle end (`last` high), EN, WE and SPD sampled as it rises | 7 | 39 |

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one SPICE subcircuit a block; the column and top level are typed out by scripts/gen_array.py, and trovane_core is the drawn column |
| layout/ | column.py, the klayout.db script that draws the column's leaf cells and stacks them |
| rtl/ | the controller and its make fragment |
| benches/ | ngspice decks and the Icarus sequencers that drive them |
| scripts/ | generators and the make helpers |
| signoff/ | the sign-off configurations (trovane.toml for the macro's rows, core.toml for the drawn column), the locked limits and the pending list |
| doc/ | design review, design notes and failure notes |
| tests/ | pytest tests, with their inputs in tests/cases/ |
