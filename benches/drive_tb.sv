`timescale 1ps/1ps

// Stimulus for the benches that run the controller as transistors. It passes
// the bench's 400 MHz clock on to the controller, watches the controller's
// cycle-end marker and moves A, D, EN and WE on FAST tick 3 (SLOW tick 15 in
// READ_SLOW), as a user of the macro would. After its last operation it stops the
// clock while the marker is high, at a cycle end. It has no delays of its own:
// ngspice may step back in time, and only input events keep Icarus from running
// ahead of it. The operation list is chosen at compile time (READ_ACCESS,
// READ_SLOW, POWER or IDLE). cyc_read is high through each read cycle and probe
// through the read cycles that the bench measures. In POWER a read drives D with
// the complement of the word it expects, and chk marks the last tick of each read
// cycle, when the bench samples Q against exp and addr.

module trovane_drive_tb (
    input logic clk_in,
    input logic last,
    output logic clk,
    output logic en,
    output logic we,
    output logic [3:0] a,
    output logic [15:0] d,
    output logic cyc_read,
    output logic probe,
    output logic chk,
    output logic [3:0] addr,
    output logic [15:0] exp
);

  // The marker is high for five edges in SLOW, and tick 0 is the last of them;
  // the cycle after reset is SLOW in every bench. READ_SLOW and IDLE put their
  // first operation on the inputs during reset, so that this cycle samples it.
`ifdef READ_SLOW
  localparam int MOVE_TICK = 15;
  localparam int LAST_TICKS = 5;
  localparam bit FIRST_IN_RESET = 1'b1;
`elsif IDLE
  localparam int MOVE_TICK = 3;
  localparam int LAST_TICKS = 1;
  localparam bit FIRST_IN_RESET = 1'b1;
`else
  localparam int MOVE_TICK = 3;
  localparam int LAST_TICKS = 1;
  localparam bit FIRST_IN_RESET = 1'b0;
`endif
  localparam int MAXOPS = 40;

  logic op_en[MAXOPS];
  logic op_we[MAXOPS];
  logic op_probe[MAXOPS];
  logic [3:0] op_a[MAXOPS];
  logic [15:0] op_d[MAXOPS];
  logic [15:0] op_x[MAXOPS];
  int nops;

  function automatic logic [15:0] board(input logic [3:0] row);
    board = row[0] ? 16'hAAAA : 16'h5555;
  endfunction

  task automatic add(input logic e, input logic w, input logic [3:0] row, input logic [15:0] data,
                     input logic p);
    op_en[nops] = e;
    op_we[nops] = w;
    op_a[nops] = row;
    op_d[nops] = data;
    op_probe[nops] = p;
    op_x[nops] = data;
    nops = nops + 1;
  endtask

  initial begin
    nops = 0;
`ifdef READ_ACCESS
    // one column: a[0] selects row 0 and a[1] the other 15 rows (both active low).
    // Row 0 starts at 1 and the others at 0. Reading the others sets Q to 0 before
    // the '1' read, which leaves Q at 1 before the '0' read.
    add(1, 0, 4'b0001, 16'h0000, 0);
    add(1, 0, 4'b0010, 16'h0000, 1);
    add(1, 1, 4'b0001, 16'hFFFF, 0);
    add(1, 1, 4'b0010, 16'h0000, 0);
    add(1, 0, 4'b0010, 16'h0000, 1);
`elsif READ_SLOW
    // Two columns with the same row lines hold complementary data, so one read of
    // row 0 is the '1' read in one and the '0' read in the other. Reading the
    // others first sets their Q to 0 and 1.
    add(1, 0, 4'b0001, 16'h0000, 0);
    add(1, 0, 4'b0010, 16'h0000, 1);
`elsif IDLE
    // The bench starts the other rows at the checkerboard and row 0 at its
    // complement. Row 0 is written and read back, with D at the complement.
    add(1, 1, 4'd0, board(4'd0), 0);
    add(1, 0, 4'd0, ~board(4'd0), 0);
`else
    // power: alternating checkerboard write and read, one row of warm-up, then a row of
    // each parity, which is one whole period of the pattern
    for (int row = 0; row < 3; row++) begin
      add(1, 1, 4'(row), board(4'(row)), row >= 1);
      add(1, 0, 4'(row), board(4'(row)), row >= 1);
      op_d[nops-1] = ~board(4'(row));
    end
`endif
`ifdef IDLE
    // the clock stops at the end of the read cycle
    add(0, 0, 4'd0, 16'h0000, 0);
`else
    // the clock stops at the end of the first idle cycle
    add(0, 0, 4'd0, 16'h0000, 0);
    add(0, 0, 4'd0, 16'h0000, 0);
`endif
  end

  logic run = 1'b1;
  logic gate = 1'b1;
  int tick = -1;
  int high_edges = 0;
  int last_edges = 5;
  int next = 0;
  logic pend_read = 1'b0;
  logic pend_probe = 1'b0;
  logic [15:0] pend_exp = 16'h0000;
  logic [15:0] read_exp = 16'h0000;
  logic [3:0] read_addr = 4'd0;

  // once stopped, the clock finishes its high half and stays low
  always @(posedge last) if (next >= nops) run = 1'b0;
  always @(negedge clk_in) gate = run;
  assign clk = clk_in & gate;

  initial begin
    en = 1'b0;
    we = 1'b0;
    a = 4'd0;
    d = 16'h0000;
    cyc_read = 1'b0;
    probe = 1'b0;
  end

  always @(posedge clk_in) if (gate) begin
    if (last === 1'b1) begin
      tick <= 0;
      high_edges <= high_edges + 1;
      if (high_edges == last_edges - 1) begin
        last_edges <= LAST_TICKS;
        cyc_read <= pend_read;
        probe <= pend_probe;
        read_exp <= pend_exp;
        read_addr <= a;
        pend_read <= 1'b0;
        pend_probe <= 1'b0;
      end
    end else begin
      high_edges <= 0;
      if (tick >= 0) tick <= tick + 1;
    end

    if ((tick == MOVE_TICK - 1 || (FIRST_IN_RESET && tick < 0 && next == 0)) && next < nops) begin
      en <= op_en[next];
      we <= op_we[next];
      a <= op_a[next];
      d <= op_d[next];
      pend_read <= op_en[next] && !op_we[next];
      pend_probe <= op_probe[next];
      pend_exp <= op_x[next];
      next <= next + 1;
    end
  end

  // `last` falls a little after the tick-0 edge at which cyc_read changes, so chk is held
  // low through tick 0 to keep the next read from opening with a short pulse
  assign chk = last && cyc_read && tick != 0;
  assign addr = read_addr;
  assign exp = read_exp;

endmodule

// Runs the stimulus against the controller's RTL and writes its outputs as an
// XSPICE d_source file, one row per change: time in seconds, then clk en we
// a[3:0] d[15:0] cyc_read probe, and in POWER chk addr[3:0] exp[15:0]. The bench's transistor controller starts from
// the same reset edge, so its cycle-end marker falls on the same clock edges.
module trovane_drive_stim;

  logic clk_in = 1'b0;
  logic rst_n = 1'b0;
  logic clk, en, we, cyc_read, probe, chk;
  logic [3:0] a, addr;
  logic [15:0] d, exp;
  logic pch_b, wle, rwle, sae, last;

`ifdef READ_SLOW
  localparam logic SPD = 1'b0;
`else
  localparam logic SPD = 1'b1;
`endif

  always #1250 clk_in = ~clk_in;
  // reset released mid-tick: the controller's prescaler starts from rst_n itself
  initial #5000 rst_n = 1'b1;

  trovane_ctrl ctrl (
      .clk(clk), .rst_n(rst_n), .spd(SPD), .en(en), .we(we),
      .pch_b(pch_b), .wle(wle), .rwle(rwle), .sae(sae), .last(last)
  );

  trovane_drive_tb drive (
      .clk_in(clk_in), .last(last), .clk(clk), .en(en), .we(we), .a(a), .d(d),
      .cyc_read(cyc_read), .probe(probe), .chk(chk), .addr(addr), .exp(exp)
  );

`ifdef POWER
  localparam int WIDTH = 46;
  wire [WIDTH-1:0] row = {clk, en, we, a, d, cyc_read, probe, chk, addr, exp};
`else
  localparam int WIDTH = 25;
  wire [WIDTH-1:0] row = {clk, en, we, a, d, cyc_read, probe};
`endif

`ifdef READ_SLOW
  localparam realtime STOP = 250ns;
`elsif READ_ACCESS
  localparam realtime STOP = 170ns;
`elsif IDLE
  localparam realtime STOP = 700ns;
`else
  localparam realtime STOP = 190ns;
`endif

  trovane_stim_file #(.WIDTH(WIDTH), .STOP(STOP)) writer (.row(row));

endmodule
