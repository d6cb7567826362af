// Reset testbench for trovane_ctrl
`timescale 1ns/1ps
module ctrl_reset_tb;
    localparam real PERIOD = 2.5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic spd = 1'bx, en = 1'bx, we = 1'bx;
    wire  pch_b, wle, rwle, sae, last;

    trovane_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Unknown outputs at clock edges
    logic checking = 1'b0;
    int   unknown = 0;
    int   edges = 0;

    wire [4:0] outputs = {pch_b, wle, rwle, sae, last};

    always @(posedge clk) if (checking) begin
        edges++;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown++;
    end

    // Input modes: 0 all low, 1 all high, 2 unknown during reset, 3 we unknown in idle
    task automatic drive(input int mode, input bit in_reset, input int seed);
        case (mode)
            0: {spd, en, we} = 3'b000;
            1: {spd, en, we} = 3'b111;
            2: if (in_reset) {spd, en, we} = 3'bxxx;
               else {spd, en, we} = seed[2:0];
            3: begin spd = seed[0]; en = 1'b0; we = 1'bx; end
        endcase
    endtask

    int runs = 0;
    int seed = 7;

    initial begin
        for (int mode = 0; mode < 4; mode++)
            for (int offset = 0; offset < 8; offset++) begin
                // Assert between edges, at a phase that moves from run to run
                repeat (3 + offset + mode) @(posedge clk);
                #(PERIOD / 4);
                rst_n = 1'b0;
                drive(mode, 1, seed);
                fork
                    begin
                        repeat (2) @(posedge clk);
                        checking = 1'b1;
                    end
                join_none

                // Release at one of eight points of the clock period
                repeat (3) @(posedge clk);
                #(offset * PERIOD / 8);
                rst_n = 1'b1;
                @(posedge clk);
                #(PERIOD / 4);
                drive(mode, 0, seed);

                // Three SLOW cycles at most; inputs move only after tick 0
                for (int tick = 0; tick < 130; tick++) begin
                    @(posedge clk);
                    #(PERIOD / 4);
                    if (!last && mode == 2) begin
                        seed = seed * 1103515245 + 12345;
                        if (tick % 7 == 3) drive(mode, 0, seed >>> 16);
                    end
                end
                runs++;
            end
        checking = 1'b0;
        $display("reset runs %0d, clock edges checked %0d", runs, edges);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
