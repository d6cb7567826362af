`timescale 1ps/1ps

// Writes a bus as an XSPICE d_source file named by +out=FILE: one row per time
// step, the time in seconds, then each bit from the top down as 0s, 1s or Us.
// A row is written 1 ps after its step, once every change of that step has
// settled, so changes within 1 ps share a row and the times keep rising.
module trovane_stim_file #(
    parameter int WIDTH = 1,
    parameter realtime STOP = 1000ns
) (
    input logic [WIDTH-1:0] row
);

  int file;
  string path;
  realtime step = -1.0;

  function automatic string states(input logic [WIDTH-1:0] value);
    string line = "";
    for (int i = WIDTH - 1; i >= 0; i--)
      line = {line, (value[i] === 1'b1) ? " 1s" : (value[i] === 1'b0) ? " 0s" : " Us"};
    return line;
  endfunction

  task automatic write_later(input realtime at);
    #1 $fdisplay(file, "%.6e%s", at * 1e-12, states(row));
  endtask

  task automatic put();
    if ($realtime != step) begin
      step = $realtime;
      fork
        write_later(step);
      join_none
    end
  endtask

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE given");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "can't write %s", path);
    put();
    #(STOP - 1ps) $fclose(file);
    $finish;
  end

  always @(row) put();

endmodule
