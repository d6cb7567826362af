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
 | cells           |                |          |  precharge on nBL, VREF -> REF   |
 +--+---+---+---+--+         +------v------+   |  REF dummy (16 off read ports)   |
    |   |   |   |            | 16 row      |==>|  StrongARM sense amp nBL vs REF  |
    |   |   |   +----------->| drivers     |   |  -> Q                            |
    |   |   +---- WLE ------>| WL nWL RWL  |   +----------------+-----------------+
    |   +-------- RWLE ----->+-------------+                    |
    +--- PCH_B, SAE through the control drivers to the columns  v Q[15:0]
```

## Results

Every figure below is from the schematic, with estimated wire loads and with the kit's standard
cells extracted from their layout. No layout of the macro is drawn yet. The figures come from
`signoff sim signoff/trovane.toml BENCH --corner C` runs of this revision, one bench at one corner
(`--samples 30` for the mismatch rows); the CI run's report, build/signoff/trovane/report.json and
its table spec/table.md, holds the same rows at every corner.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| pattern_fast (failing bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| pattern_slow at vdd_slow (failing bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| read_access (ns) | at most 6 | 3.67 | 4.34 | 3.38 | 4.08 | 3.94 |
| write_time (ns) | at most 1.5 | 0.245 | 0.353 | 0.197 | 0.330 | 0.298 |
| hold_snm at 1.40 V, mean - 3 sigma (mV) | at least 200 | 513 | 505 | 494 | 397 | 536 |
| sa_offset, sigma (mV) | at most 15 | 12.2 | 10.4 | 13.5 | 10.7 | 12.2 |
| idle_current (uA) | at most 15 | | | 2.24 | | |
| power_fast (mW) | at most 0.5 | 0.436 | | | | |

The stretch rows are read_access_4ns (4 ns: met at tt, ff_hot and fs_hot, missed at ss_cold and
sf_cold) and pattern_slow_1v30 (SLOW at 1.30 V, judged on the macro with the controller's RTL).
The sign-off prints pattern_slow_1v30 as not measured, because the SLOW deck takes its supply from
vdd_slow alone; the single-corner runs measured 0 failing bits at 1.30 V at tt, ff_hot, sf_cold and
fs_hot.
The '1' margin after the sense amplifier's kick, nBL minus REF 50 ps after SAE rises, is 43 mV at
tt and 32 mV at ff_hot. The timed model, the controller's flow and the drawn column are not built
yet, so their rows stand in signoff/pending.

The two plots show the cell at work on the schematic at tt. In the write (doc/plots/write_time.png,
from the write_time bench) the nodes NB and PB, between inverter B and its cut devices, float
while WL is high, so BL sets Q through the transmission gate with nothing to fight. In the read
(doc/plots/read_access.png, from the read_access bench) nBL falls for a '0' while the cell's Q and
QB move by less than 1 mV.

![write](doc/plots/write_time.png)
![read](doc/plots/read_access.png)

## Tools

The project needs `signoff`, the sign-off command of this workplace. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed is on the
pending list, so the macro is not signed off. The other tools are ngspice 45, Icarus Verilog 13,
Yosys, Magic, netgen, KLayout, Python 3 and pytest. pytest comes from Debian's python3-pytest,
which .ci/run installs when it is missing.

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
| `make core`, `drc`, `lvs`, `pex` | stop: the drawn column is not built yet |
| `make model`, `make flow` | stop: the timed model and the controller's flow are not built yet |

CORNER takes tt, ss, ff, sf and fs (or the full names ss_cold, ff_hot, sf_cold, fs_hot). An
unknown SPD, CORNER or BENCH stops with a message. A VDD outside the mode's range runs with a
printed warning.

## Using the macro

The controller's `last` output is high through the last tick of every cycle. The rising clock edge
at which `last` falls is tick 0, and everything a user does is timed from it.

| signal | rule |
|---|---|
| EN, WE, SPD | stable around the edge that ends the `last` tick; they act on that same edge |
| A, D | change only from the SAE-off tick to the edge at which `last` rises (FAST ticks 3 to 6, SLOW ticks 10 to 38) |
| clock | may stop only while `last` is high |
| VREF | VDD - 0.1 V from outside |

| event | FAST tick | SLOW tick |
|---|---|---|
| precharge off (reads), WLE or RWLE on | 0 | 0 |
| SAE on | 1 | 3 |
| WLE or RWLE off | 2 | 8 |
| SAE off, precharge on | 3 | 10 |
| cycle end (`last` high) | 7 | 39 |

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one SPICE subcircuit a block; the column and top level are typed out by scripts/gen_array.py |
| rtl/ | the controller and its make fragment |
| benches/ | ngspice decks and the Icarus sequencers that drive them |
| scripts/ | generators and the make helpers |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and failure notes |
| tests/ | pytest tests, with their inputs in tests/cases/ |
