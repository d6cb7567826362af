`timescale 1ps/1ps

// Pattern sequencer for the whole-macro benches. It runs the controller's RTL
// on its own 400 MHz clock and drives A, D, EN and WE from the controller's
// cycle-end marker, moving them on the first tick that the cycle allows (FAST
// tick 3, SLOW tick 15). A checkerboard is written to every row under test;
// then each row is read and its inverse written before the next row is
// touched, so an address that aliases an earlier row reads back the wrong
// word; then every inverse is read. chk marks the last tick of each read
// cycle, when the bench samples Q against exp and addr. Every read drives D with
// the complement of the word it expects, so a write that fires in a read cycle
// leaves the wrong word behind and fails a later read.

module trovane_pattern_tb (
    output logic pch_b,
    output logic wle,
    output logic rwle,
    output logic sae,
    output logic last,
    output logic [3:0] a,
    output logic [15:0] d,
    output logic chk,
    output logic [3:0] addr,
    output logic [15:0] exp
);

`ifdef SLOW
  localparam logic SPD = 1'b0;
  localparam int MOVE_TICK = 15;
  localparam int NROWS = 4;
`else
  localparam logic SPD = 1'b1;
  localparam int MOVE_TICK = 3;
  localparam int NROWS = 16;
`endif

  localparam int NOPS = 4 * NROWS + 1;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic we = 1'b0;

  always #1250 clk = ~clk;

  // reset released mid-tick, as in the transistor benches
  initial #5000 rst_n = 1'b1;

  trovane_ctrl ctrl (
      .clk(clk), .rst_n(rst_n), .spd(SPD), .en(en), .we(we),
      .pch_b(pch_b), .wle(wle), .rwle(rwle), .sae(sae), .last(last)
  );

  function automatic logic [3:0] row_of(input int k);
`ifdef SLOW
    row_of = 4'(5 * k);
`else
    row_of = 4'(k);
`endif
  endfunction

  function automatic logic [15:0] board(input logic [3:0] row);
    board = row[0] ? 16'hAAAA : 16'h5555;
  endfunction

  // operation list
  logic op_en[NOPS];
  logic op_we[NOPS];
  logic [3:0] op_a[NOPS];
  logic [15:0] op_d[NOPS];
  logic [15:0] op_x[NOPS];

  task automatic write_op(inout int n, input logic [3:0] row, input logic [15:0] word);
    op_en[n] = 1; op_we[n] = 1; op_a[n] = row; op_d[n] = word; op_x[n] = word;
    n++;
  endtask

  task automatic read_op(inout int n, input logic [3:0] row, input logic [15:0] word);
    op_en[n] = 1; op_we[n] = 0; op_a[n] = row; op_d[n] = ~word; op_x[n] = word;
    n++;
  endtask

  initial begin
    int n;
    n = 0;
    for (int k = 0; k < NROWS; k++) begin
      write_op(n, row_of(k), board(row_of(k)));
    end
    for (int k = 0; k < NROWS; k++) begin
      read_op(n, row_of(k), board(row_of(k)));
      write_op(n, row_of(k), ~board(row_of(k)));
    end
    for (int k = 0; k < NROWS; k++) begin
      read_op(n, row_of(k), ~board(row_of(k)));
    end
    op_en[n] = 0; op_we[n] = 0; op_a[n] = 4'd0; op_d[n] = 16'h0000; op_x[n] = 16'h0000;
  end

  // tick count from the cycle-end marker
  int tick = -1;
  int next = 0;
  logic read_now = 1'b0;
  logic [15:0] read_exp = 16'h0000;
  logic [3:0] read_addr = 4'd0;
  logic pend_read = 1'b0;
  logic [15:0] pend_exp = 16'h0000;

  initial begin
    a = 4'd0;
    d = 16'h0000;
  end

  // In SLOW the marker is high for five ticks, so the read under way is taken over
  // only when it falls, at tick 0
  always @(negedge last) begin
    read_now <= pend_read;
    read_addr <= a;
    read_exp <= pend_exp;
  end

  always @(posedge clk) begin
    if (last) tick <= 0;
    else if (tick >= 0) tick <= tick + 1;

    if (tick == MOVE_TICK - 1 && next < NOPS) begin
      en <= op_en[next];
      we <= op_we[next];
      a <= op_a[next];
      d <= op_d[next];
      pend_read <= op_en[next] && !op_we[next];
      pend_exp <= op_x[next];
      next <= next + 1;
    end
  end

  assign chk = last && read_now;
  assign addr = read_addr;
  assign exp = read_exp;

endmodule

// Writes the sequencer's outputs as an XSPICE d_source file, one row per change:
// time in seconds, then pch_b wle rwle sae last a[3:0] d[15:0] chk addr[3:0] exp[15:0].
module trovane_pattern_stim;

  logic pch_b, wle, rwle, sae, last, chk;
  logic [3:0] a, addr;
  logic [15:0] d, exp;

  trovane_pattern_tb tb (
      .pch_b(pch_b), .wle(wle), .rwle(rwle), .sae(sae), .last(last),
      .a(a), .d(d), .chk(chk), .addr(addr), .exp(exp)
  );

  wire [45:0] row = {pch_b, wle, rwle, sae, last, a, d, chk, addr, exp};

`ifdef SLOW
  localparam realtime STOP = 1850ns;
`else
  localparam realtime STOP = 1400ns;
`endif

  trovane_stim_file #(.WIDTH(46), .STOP(STOP)) writer (.row(row));

endmodule
