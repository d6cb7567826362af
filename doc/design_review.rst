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
     - power bench, controller as extracted kit cells. The controller of the corners landing, with
       13 free-clock flip-flops, put power_fast at 0.518 mW with the drawn cells extracted. The
       split controller (L12, L13) gives 0.497 mW at tt (clean-clone CI run).
   * - 2
     - The sense amplifier's kick (2 to 6.5 fC) on a floating 25 fF nBL against a stiff VREF line is
       80 to 210 mV, more than the '1' margin, so every '1' reads as 0.
     - blocks pattern and read_access
     - Per-column REF sampled from VREF by a PMOS matched to the precharge device, on a dummy load
       equal to nBL's.
     - read_access prints ``read_margin_mv``, nBL minus REF in a '1' read at the instant SAE crosses 10 % of VDD (row read_margin, at least 75 mV). The kick itself is about 250 mV on both nodes, common mode. The margin that REF keeps is covered by L2 and L5 below.
   * - 3
     - D moved at the WLE-off tick writes the next word into the old row, because WL falls up to
       3 ns late at ss_cold and 1.40 V.
     - blocks pattern_slow
     - A and D change only from the SAE-off tick to the cycle end. The pattern benches move them on
       the first tick allowed (FAST tick 3, SLOW tick 15 since the split controller).
     - pattern_fast and pattern_slow: pattern_fast met at tt with 0 failing bits of 512, pattern_slow met at tt and ss_cold at 1.40 V (``signoff sim ... pattern_fast --corner tt``). The other corners run in CI.
   * - 4
     - At ss_n40C_1v40 a flip-flop with one AND2 before it needs 2.65 ns against a 2.38 ns tick.
     - blocks ctrl_setup_slack
     - At most one gate before each 400 MHz flip-flop; mode decodes registered a tick early.
     - ``make sta`` (OpenSTA, clock propagated, 5 % derate) on the split controller (L12): 0.274 ns
       of setup slack at ss_n40C_1v40, where only the prescaler and the step gate's enable see
       every edge. The OpenROAD flow is not built yet, so ctrl_setup_slack stays pending.
   * - 5
     - Reset released inside the removal window lets counter bits leave reset on different edges;
       the ring loses its token and the macro stops.
     - stuck state
     - Reset asserted at once, released through two flip-flops; every illegal counter state returns
       to idle within one cycle.
     - ctrl_reset (Icarus, 32 resets released at every phase, 4,539 edges checked) prints 0 unknown
       outputs. The split controller keeps the sequencer's gate shut from reset until at least four
       ticks after rst_n rises, so its registers never see the release near an edge and no
       synchroniser is needed (L20). The three state bits code all eight states, so the sequencer
       has no illegal state; the prescaler's three illegal states return to its loop within two
       ticks. The illegal-state cases of the self-checking ctrl_bench are not built yet.
   * - 6
     - At ss_n40C_1v28 no sky130_fd_sc_hd flip-flop meets a 2.5 ns tick, so SLOW at 1.30 V can't
       run from this controller.
     - stretch row
     - None. The row is expected unmet at ss_cold and sf_cold, and since the pattern benches run the
       controller's RTL it judges the macro alone at 1.30 V.
     - pattern_slow_1v30 is met at every corner on the macro with the controller's RTL (clean-clone
       CI run). The split controller at vdd_slow = 1.30 V (ctrl_tran_slow, ``signoff sim ... --at
       vdd_slow=1.30``, outside CI) keeps every tick at tt, ff_hot and fs_hot and runs no cycle at
       ss_cold and sf_cold, as expected.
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
     - write_time carries 15 cells and the row wire on WL and nWL and prints ``wl_skew_ps``. The first landing's clean-clone sign-off printed 140.6 ps at ss_cold, all of it on the edge that ends a write, against the 100 ps budget (an earlier single run had read 109 ps). The budget stays, and the row driver's nWL path changed (first stage 0.84/1.26 um, pull-up 4.0 um): 49.7 ps at tt and 68.7 ps at ss_cold (``signoff sim ... write_time --corner C``, schematic). read_access carries 15 sense amplifiers, 15 precharge and REF dummy blocks and 14 row drivers on SAE, PCH_B, WLE and RWLE.
   * - 9
     - A whole-macro run with the controller as transistors takes about 20 CPU-minutes, and 17 such
       runs miss the 30-minute aim.
     - CI time
     - The pattern benches run the controller's RTL in Icarus through d_cosim; power, idle and
       read_access keep it as transistors.
     - doc/cpu_time.md: the clean-clone CI run took 52 minutes, over the 30-minute aim, and a FAST pattern run takes about 13 CPU-minutes a corner, 2.6 times the plan's 5, because its 1,120 clock edges are breakpoints.
   * - 10
     - The kit's standard-cell SPICE has no junction areas, so the controller reads low in power.
     - risks power_fast
     - The controller's cells come from ``signoff extract``, extracted from the kit's layout.
     - power and idle include the extracted cells: every kit cell of the controller and of the benches' buffers is a ``[[cell]]`` with ``parasitics = "c"`` in signoff/trovane.toml, so the sign-off simulates them extracted from the kit's layout.
   * - R1
     - EN and WE are sampled at tick 0, the same edge on which RWLE, WLE and PCH_B must act, so the
       output flip-flops can't use the sampled copies.
     - blocks read_access at ss_cold
     - First fixed with raw EN and WE at the output gates. That broke the one-gate rule and let a
       change inside the last tick act at once (L8), so EN, WE and SPD are now sampled one tick
       earlier, at the edge at which ``last`` rises.
     - read_access times access from the tick-0 clock edge at the controller's pin: 3.53 ns at tt, 4.17 ns at ss_cold, 3.28 ns at ff_hot, 3.92 ns at sf_cold and 3.83 ns at fs_hot (clean-clone CI run, schematic).
   * - R2
     - Both predecoders wired to A[1:0] leave four working words, and a pattern that writes every
       row and then reads every row still passes, because a checkerboard word depends on A0 alone.
     - hides a broken decoder
     - The pattern writes the checkerboard to every row, then reads each row and writes its inverse
       before the next row, then reads every inverse. An aliased row then reads the wrong word.
     - the pattern sequencer uses the new order. The generator's test holds each row driver to one line of each predecoder. A copy of the macro with both predecoders on A[1:0] failed pattern_fast at tt with 192 bits of 512 (every bit of addresses 4 to 15 in one of their two reads; one-off ``signoff sim`` run on the schematic, outside CI).
   * - R3
     - The user can't find tick 0, yet A and D may change only in ticks 3 to 6. A user counting from
       reset is two ticks off and writes into the old row.
     - misuse in the product
     - The controller's ``last`` output is high through the last tick of every cycle. A, D, EN, WE
       and stopping the clock are specified against it, and every bench is driven from it.
     - ``last`` is a controller output (high in FAST tick 7 and SLOW ticks 35 to 39). The pattern sequencers and the stimulus of read_access, read_slow, power and idle take their ticks from it, and ctrl_tran holds its edges to the table on extracted cells.

Review of the first landing
---------------------------

The landed netlists, benches and waveforms were read, short runs were made on them, and OpenSTA was
run on the controller. A second reading of the controller change added L8 to L11. Every figure
below is from the schematic with the kit's cells extracted, from ``signoff sim`` runs of this
revision at the corner named, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run and what it shows
   * - L1
     - The transistor controller lost its SLOW ticks at 1.40 V at ss_cold and sf_cold (13 and 12
       edges off, no third cycle end). pattern_slow passed only because it replays the RTL, and
       ctrl_tran ran SLOW at {vdd}.
     - blocks SLOW at 1.40 V cold
     - No set flip-flop and no inverter in the Johnson loop (Q_N to D), the block gate opens in
       phase 6, and ctrl_tran_slow runs SLOW at {vdd_slow}.
     - Met with the split controller (L12): ctrl_tran_slow runs SLOW at {vdd_slow} and prints
       0 tick errors at every corner, ss_cold and sf_cold at 1.40 V included (clean-clone
       CI run). The three attempts within the old structure are recorded in doc/failures
       (ctrl-one-gate-depth, ctrl-setup-ss-1v40, ctrl-setup-attempt3).
   * - L2
     - The '1' margin at the sense instant was 58 mV at tt and 46 mV at ff_hot. The 16 REF samplers
       bumped VREF through the bench's 500 ohm source when PCH_B rose (16 mV lost at tt), and the
       selected read port's RWL edge pulled nBL down while REF saw no such edge (24 mV).
     - yield at ff_hot
     - Each precharge block carries 32 um2 of NMOS decoupling on VREF (about 4 pF over the macro).
       A replica row driver drives a dummy RWL line across the columns, and each REF dummy has one
       read stack on it beside 15 off ports. Own rows read_margin and read_margin_slow, at least
       75 mV at every corner.
     - read_access prints ``read_margin_mv`` at the instant SAE crosses 10 % of VDD, after a read
       of another row: 104.7 mV at tt, 110.3 at ss_cold, 113.0 at ff_hot, 104.8 at sf_cold and
       107.9 at fs_hot. VREF moves by 1.3 to 4.1 mV as PCH_B rises. read_slow prints 108.9 mV at
       tt, 106.1 at ff_hot and 106.1 at fs_hot (clean-clone CI run, schematic). With the drawn
       cells extracted, and REF given nBL's wire in each cell
       (doc/failures/read_margin-drawn-column.md), the latest clean-clone CI run gives read_margin
       93.0, 94.4, 91.1, 94.8 and 93.9 mV and read_slow 95.6, 91.0 and 94.6 mV at tt, ff_hot and
       fs_hot. At sf_cold read_slow
       gets no complete read from the transistor controller (L1), and at ss_cold SAE rises early,
       so read_margin_slow is pending there.
   * - L3
     - The pattern sequencer drove D with the expected word in reads, so a write in a read cycle
       rewrote the word it was about to check.
     - hides a class of logic faults
     - Every read of both pattern benches drives D with the complement of the expected word.
     - pattern_fast at tt with WLE also rising in read cycles (``wle_gate`` A3 tied high in a copy
       of the first landing's RTL, run once outside CI) printed 256 failing bits of 512: 8 bits in
       every one of the 32 reads, each bit whose expected value was 1. The same revision without the
       slip printed 0. The slip becomes the logic fault against ctrl_bench when that bench is built.
   * - L4
     - pattern_slow_1v30 was printed "not measured", and the model's area figure had a cell area's
       name.
     - stretch rows unmeasured
     - The locked row gained its reason, and the area figure is ``model.macro_area_um2``.
     - pattern_slow_1v30 is printed by ``signoff run`` at every corner. The model is not built yet.
   * - L5
     - A dummy read stack with its lower device tied off keeps RD charged from the previous read and
       copies only the overlap kick, so the RWL-edge loss grows to about 34 mV.
     - defeats the L2 fix
     - The dummy's lower device is driven by PCH_B inverted, so it empties RD while precharge is on
       and is off before the replica RWL rises.
     - read_access measures the '1' read right after a read of the other rows. At tt and ss_cold
       the dummy's RD follows the cell's RD within a few mV.
   * - L6
     - With the block gate opened a tick early, SPD was sampled at the edge at which ``last`` rises,
       while the user rule let it change until tick 0.
     - corrupts data at a mode change
     - SPD is sampled with EN and WE at the edge at which ``last`` rises, and the README's rule says
       so.
     - ctrl_tran (at {vdd}) changes SPD inside a last tick both ways and ctrl_tran_slow changes EN
       and WE across a clock stop; each change acts at the next tick 0, with the tick errors of L12.
   * - L7
     - OpenSTA on the first landing's netlist at ss_n40C_1v40 gave setup slack down to -2.15 ns
       (dfstp_1, two-level gates a22o, a32o, a221o and o311a).
     - blocks ctrl_setup_slack and SLOW at 1.40 V
     - No set flip-flop is left, and ``make sta`` runs OpenSTA at ss_n40C_1v40 and ff_n40C_1v95. No
       one-gate form of ``rwle``, ``pch_b`` and ``sae`` was found within 15 free-clock
       flip-flops, so synthesis maps them to two or three levels.
     - ``make sta`` on the split controller: setup and hold slack of 0.274 and 0.280 ns at ss_n40C_1v40 (SLOW), 0.160 and 0.572 ns at
       ss_n40C_1v60 and 1.059 and 0.195 ns at ff_n40C_1v95. The sequencer's windows are one kit cell past
       its registers, and the SLOW decodes have five ticks.
   * - L8
     - Samples of EN and WE behind the early block gate were taken at the edge at which ``last``
       rises while the user rule let them change until tick 0, so WE dropped inside the last tick
       wrote D into the next row.
     - corrupts data
     - EN, WE and SPD are sampled together at the edge at which ``last`` rises, into free-clock
       flip-flops, and the README gives that edge.
     - ctrl_tran and ctrl_tran_slow change EN and WE 1.5 ns after the edge at which ``last`` rises,
       and the change acts one cycle later, with the tick errors of L12. In the split controller the
       samples sit behind the cycle gate, and STA holds them to the README's 1.0 ns rule (L19).
   * - L9
     - An ideal-clock STA leaves out the clock gate's own delay (0.58 ns at ss_n40C_1v40).
     - blocks ctrl_setup_slack
     - ``make sta`` propagates the clock through both gates. The one exception is a multicycle of
       two from the gated registers to the free ones, because every decode that reads them one tick
       after they change is masked there or gives the same value either way.
     - ``make sta`` propagates the clock through the step and cycle gates. The exceptions and their
       reasons are in rtl/trovane_ctrl.sdc (L20); OpenSTA does not check the reasons themselves.
   * - L10
     - A Q_N rises 0.55 ns after Q at ss_n40C_1v40, so a gate fed by Q_N misses setup.
     - blocks ctrl_setup_slack
     - Gates take Q pins only. A Q_N drives a D pin directly, as in the Johnson loop.
     - On the 400 MHz paths of SLOW (the prescaler, the marker and the step gate's enable) gates
       take Q pins only. In the sequencer, which has five ticks at 1.40 V and is timed with both
       modes at ss_n40C_1v60, the state registers' Q_N pins feed the next state, the windows and
       ``last``, and ``make sta`` times those paths.
   * - L11
     - A decode of a gated bit and a Johnson bit pulses at the start of SLOW ticks 7 and 15, long
       enough to write a row or fire SAE.
     - corrupts data in SLOW
     - Every output, ``last`` included, is registered. The mode and block registers reach the
       outputs only through the output flip-flops.
     - The split controller has no such pulse: its windows are one kit cell past registers that all
       change on the same step clock, and each rises and falls with one bit that no other input of
       its cell contradicts. ctrl_tran_slow checks that each output's last rising edge is the
       expected one, so a stray pulse fails it.

Review of the corners landing and the split controller
-------------------------------------------------------

The corners landing left ctrl_ticks_slow, read_margin_slow and power_fast pending and CI near its
time limit. The controller was re-planned, split by clock, and a reading of the split added L16 to
L20. Figures are from the clean-clone CI run of this revision (drawn cells extracted, the kit's
cells extracted, the predecoders, row drivers and control drivers on the schematic) and from
``make sta``, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run and what it shows
   * - L12
     - Counting SLOW's 40 ticks on 400 MHz registers needs two or three gate levels for the SLOW
       decodes, and only one fits in a tick at 1.40 V, so the transistor controller lost its SLOW
       ticks at ss_cold and sf_cold.
     - blocks SLOW at 1.40 V cold
     - SLOW runs FAST's eight states, each stretched to five ticks by a clock gate that a
       divide-by-five prescaler opens. Only the prescaler and the gate's enable run at 400 MHz in
       SLOW, each through one gate. SLOW ticks are 0, 5, 10, 15 and 35 to 39.
     - ``make sta``: setup and hold slack of 0.274 and 0.280 ns at ss_n40C_1v40 (SLOW), 0.160 and 0.572 ns at
       ss_n40C_1v60 and 1.059 and 0.195 ns at ff_n40C_1v95. ctrl_tran_slow prints 0 tick errors at every corner and
       ctrl_tran 0. read_slow gives read_margin_slow of 95.6, 96.2, 89.2, 95.8, 94.3 mV at tt, ss_cold,
       ff_hot, sf_cold and fs_hot.
   * - L13
     - power_fast was 0.518 mW with the drawn cells extracted, 0.318 mW of it the controller, whose
       13 free-clock flip-flops saw every 400 MHz edge.
     - binding row missed
     - In FAST only the held prescaler, its marker and the sequencer's five registers see every
       edge. The samples, the mode and the reset path sit behind a second gate that passes two
       edges a cycle, and PCH_B, WLE, RWLE and ``last`` are one kit cell past the state registers
       (doc/failures/ctrl-split-output-windows.md). Stopping the prescaler's clock in FAST was
       tried and not kept (doc/failures/power_fast-prescaler-gate.md).
     - power at tt: 0.497 mW (macro 0.206 mW, controller 0.291 mW), with 0 errors in
       the bench's own reads. An OpenSTA estimate with the activity of an Icarus run of alternating
       FAST writes and reads gives the controller 0.257 mW at tt.
   * - L14
     - CI took 57 minutes (307 CPU-minutes), with no room for the model and the flow.
     - CI over its limit
     - idle stores its pattern by initial conditions and writes and reads one row before the clock
       stops; read_slow reads two complementary columns at once, so one SLOW read gives the '1'
       and the '0' read; the power bench averages over four write and read pairs; the controller
       benches start from a reset that lasts one state.
     - doc/cpu_time.md: the clean-clone CI run took 44 minutes.
   * - L15
     - The crossings were run before the column was drawn.
     - corners not closed on the drawn column
     - ``make crossings`` again on the extracted cells with the split controller.
     - doc/crossings.md, rewritten from those runs.
   * - L16
     - A mode loaded at the start of state 7 reached the prescaler and the gate a state early, so
       cycles around a change of SPD ran 36 ticks, and a reset came out in FAST.
     - breaks the user rule at a mode change
     - SPD is sampled as ``last`` rises and loaded into the mode at tick 0; FAST holds the
       prescaler at 000, its state at tick 0, so a SLOW cycle after a change starts on the
       prescaler's first tick; reset puts the mode at SLOW.
     - ctrl_tran changes SPD from FAST to SLOW and back inside last ticks and counts every cycle
       that is not exactly 8 or 40 ticks; ctrl_tran_slow releases reset with SPD low. Both print
       the tick errors of L12. In the RTL (tests/test_ctrl_benches.py, Icarus) every tick 0 of both
       plans falls on the clock edge the generator expects.
   * - L17
     - The trial's power estimate used OpenSTA's default activity, which gives a clock gate's
       output no switching.
     - margin on a binding row
     - Power is checked on transistors in the power bench, and estimated beforehand with the
       activity of an Icarus run read into OpenSTA (read_vcd).
     - as L13.
   * - L18
     - A combinational SAE window arrives 1.17 ns later than a registered one at ss_n40C_1v60.
     - margin on read_access
     - SAE is registered on the step clock from the wordline window one state earlier.
     - read_access: 3.85, 4.69, 3.52, 4.33, 4.26 ns at tt, ss_cold, ff_hot, sf_cold and fs_hot.
   * - L19
     - Read and write decoded from the pins into two registers could both take a WE edge inside
       their setup window, so WLE and RWLE rose together.
     - corrupts data
     - One sample register a pin, behind the cycle gate; read and write are decoded after them.
     - ``make sta`` holds EN, WE and SPD to 1.0 ns of setup and hold around the sampling edge
       (the README's rule); STA needs at most 0.15 ns of setup and 0.72 ns of hold. ctrl_tran and
       ctrl_tran_slow change EN and WE 1.5 ns after the sampling edge.
   * - L20
     - An STA of the split controller would not be clean at ss_n40C_1v40: the outputs checked
       against the next 400 MHz edge, and the reset path's timing.
     - blocks ctrl_setup_slack and the flow rows
     - rtl/trovane_ctrl.sdc makes the step gate's output a generated clock with one edge in five
       at ss_n40C_1v40, with the mode held at SLOW. Reset needs no exception of the trial's kind:
       it acts without a synchroniser while the step gate is shut, and rst_n is a false path with
       that reason. Each exception in the file says why its path has the time.
     - ``make sta`` as in L12, with no recovery, removal, pulse width or clock gating violation at
       the three corners. The OpenROAD flow is not built yet.
   * - L21
     - The README gave power_fast and idle_current without the Q load and the stored data they
       hold for.
     - misleads a user's budget
     - The README names 5 fF on each Q and a checkerboard stored with D low.
     - none; documents only.
