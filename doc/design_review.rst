Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation, with no
simulation. Each finding below came with a failing case and changed the plan. A second reading of
the plan against the specification added three cases (R1 to R3). The last column says which run
covers each finding and what that run shows today. Runs named ``signoff sim`` were made on the
schematic at the corner given. A run that has not been made yet is marked so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run and what it shows
   * - 1
     - A 400 MHz flip-flop draws about 16 uW. A controller of 24 to 27 flip-flops on the free clock
       puts power_fast at 0.52 to 0.58 mW against 0.5 mW.
     - blocks power_fast
     - About ten flip-flops on the free clock; SLOW's divide by five and the tick-0 samples behind a
       dlclkp clock gate.
     - power bench, controller as extracted kit cells: 0.436 mW at tt, of which the controller takes 0.308 mW and the macro 0.128 mW (``signoff sim ... power --corner tt``). The controller is over its 0.18 mW budget, because the hand-placed one-gate paths need 13 flip-flops on the free clock, not ten; the row is met.
   * - 2
     - The sense amplifier's kick (2 to 6.5 fC) on a floating 25 fF nBL against a stiff VREF line is
       80 to 210 mV, more than the '1' margin, so every '1' reads as 0.
     - blocks pattern and read_access
     - Per-column REF sampled from VREF by a PMOS matched to the precharge device, on a dummy load
       equal to nBL's.
     - read_access prints the '1' margin after the kick: read_access prints ``one_margin_mv``, nBL minus REF 50 ps after SAE rises in a '1' read with the other 15 cells at 0: 42.8 mV at tt, 56.6 mV at sf_cold, 32.3 mV at ff_hot (``signoff sim ... read_access --corner C``). The kick itself is about 250 mV on both nodes, common mode.
   * - 3
     - D moved at the WLE-off tick writes the next word into the old row, because WL falls up to
       3 ns late at ss_cold and 1.40 V.
     - blocks pattern_slow
     - A and D change only from the SAE-off tick to the cycle end. The pattern benches move them on
       the first tick allowed (FAST tick 3, SLOW tick 10).
     - pattern_fast and pattern_slow: pattern_fast met at tt with 0 failing bits of 512, pattern_slow met at tt and ss_cold at 1.40 V (``signoff sim ... pattern_fast --corner tt``). The other corners run in CI.
   * - 4
     - At ss_n40C_1v40 a flip-flop with one AND2 before it needs 2.65 ns against a 2.38 ns tick.
     - blocks ctrl_setup_slack
     - At most one gate before each 400 MHz flip-flop; mode decodes registered a tick early.
     - not built yet: the controller's OpenROAD flow. The controller's gates are placed by hand so that every flip-flop input has one gate on its internal paths; the read decode of the raw EN and WE pins is a second gate on the input path only. ctrl_setup_slack stays pending.
   * - 5
     - Reset released inside the removal window lets counter bits leave reset on different edges;
       the ring loses its token and the macro stops.
     - stuck state
     - Reset asserted at once, released through two flip-flops; every illegal counter state returns
       to idle within one cycle.
     - ctrl_reset (Icarus, 32 resets released at every phase) prints 0 unknown outputs; ctrl_tran holds every output edge of the extracted-cell controller to its tick. The self-checking ctrl_bench around the model is not built yet.
   * - 6
     - At ss_n40C_1v28 no sky130_fd_sc_hd flip-flop meets a 2.5 ns tick, so SLOW at 1.30 V can't
       run from this controller.
     - stretch row
     - None. The row is expected unmet at ss_cold and sf_cold, and since the pattern benches run the
       controller's RTL it judges the macro alone at 1.30 V.
     - pattern_slow_1v30, printed at every corner: pattern_slow_1v30 met at tt and ss_cold on the macro with the controller's RTL (``signoff sim ... pattern_slow --corner ss_cold``).
   * - 7
     - A row driver with an active-high PCH port, wired to PCH_B, would block every RWL and read
       every '0' as 1.
     - minor
     - The port is PCH_B and RWL = SEL and RWLE and PCH_B.
     - pattern '0' reads and read_access: every '0' read of the pattern benches and the '0' read of read_access, which discharges nBL fully (1801 mV at tt).
   * - 8
     - A one-column bench gives SAE 8 fF where the macro gives it 110 to 140 fF, so the sense delay
       reads 0.3 to 0.6 ns short.
     - minor
     - read_access and write_time carry the other 15 columns' loads on SAE, PCH_B, WL, nWL and RWL;
       write_time prints the WL to nWL skew at the far column.
     - write_time carries 15 cells and the row wire on WL and nWL and prints ``wl_skew_ps``: 62 ps at tt, 109 ps at ss_cold against the 100 ps budget. read_access carries 15 sense amplifiers, 15 precharge blocks and 14 row drivers on SAE, PCH_B, WLE and RWLE.
   * - 9
     - A whole-macro run with the controller as transistors takes about 20 CPU-minutes, and 17 such
       runs miss the 30-minute aim.
     - CI time
     - The pattern benches run the controller's RTL in Icarus through d_cosim; power, idle and
       read_access keep it as transistors.
     - doc/cpu_time.md: the FAST pattern run takes 12 CPU-minutes at tt, 2.4 times the plan's 5; its 1,120 clock edges are breakpoints. The CI run's report gives the time of every bench.
   * - 10
     - The kit's standard-cell SPICE has no junction areas, so the controller reads low in power.
     - risks power_fast
     - The controller's cells come from ``signoff extract``, extracted from the kit's layout.
     - power and idle include the extracted cells: every kit cell of the controller and of the benches' buffers is a ``[[cell]]`` with ``parasitics = "c"`` in signoff/trovane.toml, so the sign-off simulates them extracted from the kit's layout.
   * - R1
     - EN and WE are sampled at tick 0, the same edge on which RWLE, WLE and PCH_B must act, so the
       output flip-flops can't use the sampled copies.
     - blocks read_access at ss_cold
     - Raw EN and WE reach the output flip-flops through one complex gate at tick 0; the sampled
       copies serve the later ticks. Read access is timed from that edge.
     - the output gates take raw EN and WE at tick 0 (``a32o`` for WLE, ``and2b`` then ``a22o`` for RWLE and PCH_B), and read_access times access from that tick-0 clock edge at the controller's pin: 3.55 ns at tt, 3.93 ns at sf_cold.
   * - R2
     - Both predecoders wired to A[1:0] leave four working words, and a pattern that writes every
       row and then reads every row still passes, because a checkerboard word depends on A0 alone.
     - hides a broken decoder
     - The pattern writes the checkerboard to every row, then reads each row and writes its inverse
       before the next row, then reads every inverse. An aliased row then reads the wrong word.
     - the pattern sequencer uses the new order. The generator's test holds each row driver to one line of each predecoder. The pattern run on a macro with both predecoders on A[1:0] has not been made.
   * - R3
     - The user can't find tick 0, yet A and D may change only in ticks 3 to 6. A user counting from
       reset is two ticks off and writes into the old row.
     - misuse in the product
     - The controller's ``last`` output is high through the last tick of every cycle. A, D, EN, WE
       and stopping the clock are specified against it, and every bench is driven from it.
     - ``last`` is a controller output (high in FAST tick 7 and SLOW tick 39). The pattern sequencers and the stimulus of read_access, power and idle take their ticks from it, and ctrl_tran holds its edges to the table on extracted cells.
