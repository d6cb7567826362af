// Trovane timing controller. A Johnson counter on the free-running 400 MHz clock
// splits time into ticks of 2.5 ns, and each output flip-flop turns on and off at
// fixed ticks of an 8-tick (FAST) or 40-tick (SLOW) cycle. SLOW counts five blocks of
// eight ticks in flip-flops behind a clock gate that opens once per block.
//
// EN, WE and SPD must be stable around the clock edge that ends the tick in which
// LAST is high, because that edge is tick 0 of the next cycle. A and D may change
// only from the SAE-off tick to the edge at which LAST rises (FAST ticks 3 to 6,
// SLOW ticks 10 to 38). The clock may stop only while LAST is high.
module trovane_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic spd,
    input  logic en,
    input  logic we,
    output logic pch_b,
    output logic wle,
    output logic rwle,
    output logic sae,
    output logic last
);

    // Reset release
    logic rst_meta, rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end

    // Phase counter
    // Bit 3 is kept inverted, so phase 0 is j = 4'b1000 and the loop needs one
    // inverter. The extra j[1] & j[3] term pulls the eight unused states back within
    // five ticks.
    logic [3:0] j;
    wire        j1_next, j3_next, phase7;

    sky130_fd_sc_hd__a21o_1 j1_gate (.A1(j[1]), .A2(j[3]), .B1(j[0]), .X(j1_next));
    sky130_fd_sc_hd__inv_1  j3_gate (.A(j[2]), .Y(j3_next));
    sky130_fd_sc_hd__nor2_1 phase7_gate (.A(j[3]), .B(j[2]), .Y(phase7));

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n)
            j <= 4'b1000;
        else
            j <= {j3_next, j[1], j1_next, j[3]};

    // Block clock
    logic block_clk;

    sky130_fd_sc_hd__dlclkp_1 block_gate (
        .CLK  (clk),
        .GATE (phase7),
        .GCLK (block_clk)
    );

    // Block counter and mode
    // These registers change only at the edge that ends phase 7, so each decode is
    // stored for the block that follows and is steady for the whole block.
    logic [2:0] block;
    logic       fast, last_block, slow_first, not_slow_first;

    wire        start      = last_block;
    wire        next_fast  = start ? spd : fast;
    wire  [2:0] next_block = start ? 3'd0 : (block >= 3'd4) ? 3'd4 : block + 3'd1;

    always_ff @(posedge block_clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            block          <= 3'd0;
            fast           <= 1'b1;
            last_block     <= 1'b1;
            slow_first     <= 1'b0;
            not_slow_first <= 1'b1;
        end else begin
            block          <= next_block;
            fast           <= next_fast;
            last_block     <= next_fast | (next_block == 3'd4);
            slow_first     <= ~next_fast & (next_block == 3'd0);
            not_slow_first <= next_fast | (next_block != 3'd0);
        end

    // Hold windows
    // word_keep is high on the ticks after which a wordline stays on (FAST 0, SLOW 0
    // to 6) and pch_keep likewise for precharge off (FAST 0 and 1, SLOW 0 to 8). Both
    // are registered so that every output needs only one gate.
    logic word_keep, pch_keep;
    wire  word_keep_next, pch_keep_next;

    sky130_fd_sc_hd__a221o_1 word_keep_gate (
        .A1(j[1]), .A2(word_keep), .B1(j[3]), .B2(slow_first), .C1(last), .X(word_keep_next)
    );
    sky130_fd_sc_hd__or2b_1 pch_keep_gate (.A(word_keep), .B_N(j[3]), .X(pch_keep_next));

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            word_keep <= 1'b0;
            pch_keep  <= 1'b0;
        end else begin
            word_keep <= word_keep_next;
            pch_keep  <= pch_keep_next;
        end

    // Output gates
    // Each output flip-flop has exactly one gate in front of it, so the gates are placed
    // by hand; the mapper would otherwise split them. The read decode of the raw pins is
    // the one extra gate, and it lies on the input path only, so EN and WE still act at
    // the edge that samples them.
    wire read, pch_b_next, wle_next, rwle_next, sae_next, last_next;

    sky130_fd_sc_hd__and2b_1 read_gate (.A_N(we), .B(en), .X(read));
    sky130_fd_sc_hd__a22o_1 pch_b_gate (
        .A1(last), .A2(read), .B1(pch_b), .B2(pch_keep), .X(pch_b_next)
    );
    sky130_fd_sc_hd__a32o_1 wle_gate (
        .A1(last), .A2(en), .A3(we), .B1(wle), .B2(word_keep), .X(wle_next)
    );
    sky130_fd_sc_hd__a22o_1 rwle_gate (
        .A1(last), .A2(read), .B1(rwle), .B2(word_keep), .X(rwle_next)
    );
    sky130_fd_sc_hd__o311a_1 sae_gate (
        .A1(j[1]), .A2(sae), .A3(not_slow_first), .B1(pch_b), .C1(pch_keep), .X(sae_next)
    );
    sky130_fd_sc_hd__and3b_1 last_gate (.A_N(j[1]), .B(j[2]), .C(last_block), .X(last_next));

    // Outputs
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            pch_b <= 1'b0;
            wle   <= 1'b0;
            rwle  <= 1'b0;
            sae   <= 1'b0;
            last  <= 1'b0;
        end else begin
            pch_b <= pch_b_next;
            wle   <= wle_next;
            rwle  <= rwle_next;
            sae   <= sae_next;
            last  <= last_next;
        end

endmodule
