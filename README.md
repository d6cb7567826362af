# Trovane

Trovane is a 256-bit SRAM macro on SKY130 (sky130A), 16 words of 16 bits, for the scratchpad of an
automotive sensor interface. Its cell has ten transistors. A write opens the feedback loop of the
cell's second inverter in the selected row only, so the write driver never fights the cell, and a
separate read port (a read-wordline device stacked on a pull-down gated by the stored node)
discharges the read bitline nBL without touching the cell's nodes. Because a write opens every loop
in its row, a word is a whole row and each column has its own sense amplifier and write driver. A
SystemVerilog controller on a 400 MHz clock steps through eight states and places precharge, the
wordline pulse and sense enable on them: one tick (2.5 ns) a state in FAST (50 MHz, 1.62 to
1.98 V) and five ticks a state in SLOW (10 MHz, 1.40 to 1.98 V), chosen by the SPD pin.

```
 clk400 rst_n spd en we          A[3:0]            D[15:0]                VREF
     |                              |                  |                    |
 +---v-------------+         +------v------+   +-------v--------------------v-----+
 | trovane_ctrl    |  last   | predecoders |   | 16 columns, each:                |
 | /5 prescaler,   +-------> |  2 x (2->4) |   |  write driver -> BL              |
 | gate, 8-state   |         +------+------+   |  16 ten-transistor cells         |
 | sequencer, kit  |                |          |  precharge on nBL, VREF -> REF,  |
 | cells           |         +------v------+   |  VREF decoupling                 |
 +--+---+---+---+--+         | 16 row      |==>|  REF dummy: 15 off read ports    |
    |   |   |   |            | drivers and |   |  and a replica stack on RWLR     |
    |   |   |   +----------->| one replica |   |  StrongARM sense amp nBL vs REF  |
    |   |   +---- WLE ------>| row (RWLR)  |   |  -> Q                            |
    |   +-------- RWLE ----->+-------------+   +----------------+-----------------+
    +--- PCH_B, SAE through the control drivers to the columns  v Q[15:0]
```

## Controller

The controller (rtl/trovane_ctrl.sv) is split by clock. Only a divide-by-five prescaler and its
marker run on the free 400 MHz clock, and they enable a clock gate for everything else. In FAST the
gate passes every edge and the prescaler is held, so the sequencer steps once a tick. In SLOW the
gate passes one edge in five, so each state lasts five ticks, and at 1.40 V only the prescaler and
the gate's enable have to close within one tick, each through one single-stage gate.

| part | clock | what it holds |
|---|---|---|
| prescaler | free clock | three flip-flops stepping 000, 001, 011, 110, 100 through one nor2, held at 000 in FAST and in reset |
| marker | free clock | low in the prescaler's last tick, registered from one nand2; with FAST it enables the step gate through one nand2b |
| sequencer state | step gate | three Gray-coded bits, one of which changes at every step; reset puts them in state 6, between cycles |
| SAE | step gate | the wordline window one state earlier, so SAE leaves a register |
| EN, WE and SPD samples, mode | cycle gate | a second gate, open in states 6 and 7, loads the samples at the step into state 7 and the mode at the step into state 0 |

WLE, RWLE and `last` are one kit cell past the state registers, and PCH_B two (the read window
and SAE). Each rises and falls with one state bit or SAE while the other inputs of its cells hold
still, so none can glitch. Read and write are decoded from the samples, which change only at the
step into state 7, where every window is shut. The mode reaches the prescaler and the gate at
tick 0, so every cycle is exactly 8 or 40 ticks, on both sides of a change of SPD too. Reset needs
no synchroniser, because it forces SLOW and holds the prescaler, which keeps the step gate shut
until at least four ticks after rst_n rises.

`make sta` runs OpenSTA on the synthesised netlist with rtl/trovane_ctrl.sdc, the clock propagated
through the gates and a 5 % derate: at ss_n40C_1v40 in SLOW alone (the step gate's output a
generated clock with one edge in five), and at ss_n40C_1v60 and ff_n40C_1v95 in both modes. The
flow will read the same constraint file. Its exceptions, each with its reason there, are a
multicycle of two from the read and write samples (they change where every window is shut), the
edges of state bits that reach a window or `last` only in steps where another input of the cell
already holds it low, and rst_n (released while the step gate is shut).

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
| read_access (ns) | at most 6 | 3.85 | 4.69 | 3.52 | 4.33 | 4.26 |
| read_margin, FAST (mV, own row) | at least 75 | 91.5 | 95.0 | 90.9 | 94.6 | 93.9 |
| read_margin_slow, at vdd_slow (mV, own row) | at least 75 | 95.6 | 96.2 | 89.2 | 95.8 | 94.3 |
| write_time (ns) | at most 1.5 | 0.311 | 0.432 | 0.252 | 0.393 | 0.389 |
| hold_snm at 1.40 V, mean - 3 sigma (mV) | at least 200 | 511 | 503 | 492 | 396 | 536 |
| sa_offset, sigma (mV) | at most 15 | 9.7 | 8.8 | 10.2 | 8.8 | 9.6 |
| idle_current (uA) | at most 15 | | | 2.32 | | |
| power_fast (mW) | at most 0.5 | 0.497 | | | | |
| ctrl_ticks, at vdd (edges, own row) | 0 | 0 | 0 | 0 | 0 | 0 |
| ctrl_ticks_slow, at vdd_slow (edges, own row) | 0 | 0 | 0 | 0 | 0 | 0 |
| core_read, drawn column extracted (failing bits, signoff/core.toml) | 0 | 0 | 0 | 0 | | |

idle_current is for a checkerboard stored with D low; cells that hold the opposite of their
column's D draw more.

ctrl_reset prints 0 unknown outputs. The planted nWL-polarity fault fails write_time, and the
planted layout fault (the write driver's BL via left out) fails LVS, as they should. The drawn
column passes Magic's and KLayout's DRC, LVS and extraction (signoff/core.toml, SIGNOFF PASS).

power_fast is 0.497 mW at tt with 5 fF on each Q, 0.206 mW of it the macro and 0.291 mW the
controller, and the bench's own reads of the checkerboard count 0 errors. With the activity of an
Icarus run of alternating FAST writes and reads read into OpenSTA (tt Liberty, one run outside CI
on this netlist), the controller comes to 0.257 mW, so the transistor run reads about 13 % higher
than that estimate. The row is met by 3 uW only.
Stopping the prescaler's clock in FAST saved about 40 uW in the estimate but cost the FAST windows
their timing at ss_n40C_1v60 (doc/failures/power_fast-prescaler-gate.md).

The '0' margin (REF minus nBL when SAE fires) is 1252 to 1577 mV in FAST, and the 16 samplers move VREF
by 2.2 to 5.6 mV as PCH_B rises. SAE now leaves a register behind the sequencer's gate, which adds that
gate's delay to read access, and the stretch row read_access_4ns is met at tt and ff_hot only.
pattern_slow_1v30 is met at every corner on the macro with the controller's RTL. The transistor
controller at vdd_slow = 1.30 V (ctrl_tran_slow, `--at vdd_slow=1.30`, outside CI) keeps its ticks
at tt, ff_hot and fs_hot and completes no cycle at ss_cold and sf_cold, which no sky130_fd_sc_hd
flip-flop can do at 400 MHz there.

`make sta` on this revision gives setup and hold slack of 0.274 and 0.280 ns at ss_n40C_1v40
(SLOW), 0.160 and 0.572 ns at ss_n40C_1v60 and 1.059 and 0.195 ns at ff_n40C_1v95, with no other
violation. The timed model and the controller's self-checking bench and flow are not built yet,
and their rows stand in signoff/pending, with the stretch rows that are not met.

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

A whole-macro run with the controller as transistors costs about a CPU-minute for every 30 ns
simulated (the power bench's 180 ns take about 10), so the two pattern
benches replay the controller's RTL instead. Icarus runs the RTL and the pattern sequencer at build
time, and ngspice reads their outputs as XSPICE d_source files through kit buffers with real edges.
That replay hides the controller's own timing, so ctrl_tran (at the corner's vdd) and
ctrl_tran_slow (at its vdd_slow) hold the controller on extracted kit cells to its ticks and check
that every cycle is exactly 8 or 40 ticks. ctrl_tran runs FAST reads, writes and idle cycles and
changes SPD from FAST to SLOW and back. ctrl_tran_slow releases reset with SPD low and runs SLOW
alone, since FAST is illegal at 1.40 V. Both change EN and WE inside the last state and across a
clock stop, and both hold the cycle after reset to its last state, with every window shut.
The stimulus of the benches that run the transistor controller releases rst_n in the middle of a
tick, because the prescaler starts from rst_n itself. read_access, read_slow,
power and idle run the controller as transistors too. idle stores a checkerboard by initial
conditions, then writes and reads one row through the controller before the clock stops, and
averages the supply current from 300 ns after the stop. read_slow senses two columns that hold
complementary data, so one SLOW read of row 0 gives the '1' read in one, right after a read of
the other rows, and the '0' read in the other. The power bench counts the errors of its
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
| `make sta` | OpenSTA on the synthesised controller at ss_n40C_1v40 (SLOW), ss_n40C_1v60 and ff_n40C_1v95 (both modes) with rtl/trovane_ctrl.sdc, clock propagated, 5 % derate; fails below 0.1 ns of setup slack, below 0 of hold, or on any other reported violation (recovery, removal, pulse width, clock gating) |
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

The controller's `last` output is high through the last state of every cycle (one tick in FAST,
five in SLOW). The rising clock edge at which `last` falls is tick 0, and everything a user does is
timed from it.

| signal | rule |
|---|---|
| EN, WE, SPD | sampled together at the rising edge at which `last` rises, and stable from 1.0 ns before that edge to 1.0 ns after it; a change at any other time, inside the last state too, acts on the cycle after the one that starts at the next tick 0 |
| A, D | change only from the SAE-off tick to the edge at which `last` rises (FAST ticks 3 to 6, SLOW ticks 15 to 34) |
| clock | may stop only while `last` is high; the cycle that starts when it restarts uses EN, WE and SPD as sampled before the stop |
| rst_n | low for at least two clock periods with the clock running, or released while the clock is stopped; the first step after the release samples EN, WE and SPD and raises `last`, and the first tick 0 follows one state later in SLOW |
| VREF | VDD - 0.1 V from outside; the benches feed it through 500 ohm |
| Q | the figures hold for 5 fF on each Q, as in the benches; power_fast is met by 3 uW there (power bench of the clean-clone CI run, under Results), so a heavier load on every Q can take it over 0.5 mW |

OpenSTA (`make sta`) asks for less than the EN, WE and SPD rule: at most 0.15 ns of setup and
0.72 ns of hold at ss_n40C_1v40, 0 and 0.43 ns at ss_n40C_1v60, and 0 and 0.15 ns at
ff_n40C_1v95. The outputs change up to 1.7 ns after their edge at ss_n40C_1v60, and up to 2.9 ns
at ss_n40C_1v40, so in SLOW at 1.40 V a register that samples `last` can see its edges one tick
late. The SLOW windows above leave that tick to spare.

For example, a FAST write to row 3 followed by a read of row 5 sets WE high before the edge at
which `last` rises in the cycle before the write, and drops WE at least 1.0 ns after that edge
and at least 1.0 ns before the next one at which `last` rises.

| event | FAST tick | SLOW tick |
|---|---|---|
| precharge off (reads), WLE or RWLE on | 0 | 0 |
| SAE on | 1 | 5 |
| WLE or RWLE off | 2 | 10 |
| SAE off, precharge on | 3 | 15 |
| cycle end (`last` high), EN, WE and SPD sampled as it rises | 7 | 35 to 39 |

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one SPICE subcircuit a block; the column and top level are typed out by scripts/gen_array.py, and trovane_core is the drawn column |
| layout/ | column.py, the klayout.db script that draws the column's leaf cells and stacks them |
| rtl/ | the controller, its timing constraints and its make fragment |
| benches/ | ngspice decks and the Icarus sequencers that drive them |
| scripts/ | generators and the make helpers |
| signoff/ | the sign-off configurations (trovane.toml for the macro's rows, core.toml for the drawn column), the locked limits and the pending list |
| doc/ | design review, design notes and failure notes |
| tests/ | pytest tests, with their inputs in tests/cases/ |
