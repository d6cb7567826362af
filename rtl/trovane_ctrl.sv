// Trovane timing controller. A Johnson counter on the free-running 400 MHz clock
// splits each cycle into 2.5 ns ticks, and registered outputs switch on the ticks of
// an 8-tick FAST or 40-tick SLOW cycle. EN, WE and SPD are sampled at the edge at which
// `last` rises, and a gated register keeps the mode from tick 0 to the end of the cycle.
// SLOW counts its five blocks of eight ticks behind a second clock gate, which opens one
// tick before each block ends.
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
    // The release pair has its own clock gate, which shuts once the release has
    // passed, so the pair takes no clock power in operation. A buffer drives the
    // release to the other registers.
    logic rst_meta, rst_release_n, rst_sync_n, reset_clk;

    sky130_fd_sc_hd__dlclkp_1 reset_gate (.CLK(clk), .GATE(~rst_release_n), .GCLK(reset_clk));

    always_ff @(posedge reset_clk or negedge rst_n)
        if (!rst_n) begin
            rst_meta      <= 1'b0;
            rst_release_n <= 1'b0;
        end else begin
            rst_meta      <= 1'b1;
            rst_release_n <= rst_meta;
        end

    sky130_fd_sc_hd__buf_2 rst_buffer (.A(rst_release_n), .X(rst_sync_n));

    // Phase counter
    // Bit 1 is kept inverted and the loop closes through Q_N pins, so only the
    // correction gate sits in it. Bits 0 and 1 have no reset pin and settle within two
    // edges while reset holds bits 2 and 3 at 0. The gate brings every illegal state
    // into the main cycle within five ticks.
    logic j0, j0_n, j1_n, j1, j2, j3, j0_next;

    sky130_fd_sc_hd__a21oi_1 j0_gate (.A1(j1_n), .A2(j2), .B1(j3), .Y(j0_next));
    sky130_fd_sc_hd__dfxbp_1 j0_reg (.CLK(clk), .D(j0_next), .Q(j0), .Q_N(j0_n));
    sky130_fd_sc_hd__dfxbp_1 j1_reg (.CLK(clk), .D(j0_n), .Q(j1_n), .Q_N(j1));
    sky130_fd_sc_hd__dfrtp_1 j2_reg (.CLK(clk), .D(j1), .RESET_B(rst_sync_n), .Q(j2));
    sky130_fd_sc_hd__dfrtp_1 j3_reg (.CLK(clk), .D(j2), .RESET_B(rst_sync_n), .Q(j3));

    wire phase0  = ~j3 & ~j0;
    wire phase1  = j0 & j1_n;
    wire phase6  = j2 & j1_n;
    wire phase7  = j3 & ~j2;

    // Input samples
    // These follow the pins on every edge. Only the copy taken at the edge at which
    // `last` rises is used, during the last tick and by the cycle registers.
    logic en_sample, we_sample, spd_sample;

    always_ff @(posedge clk) begin
        en_sample  <= en;
        we_sample  <= we;
        spd_sample <= spd;
    end

    wire read_start  = last & en_sample & ~we_sample;
    wire write_start = last & en_sample & we_sample;

    // Cycle register
    // The gate opens in the last tick, so the mode is stored at tick 0 and read from
    // tick 1 on. Tick-0 decisions use the samples, the outputs and fast_read instead.
    logic cycle_clk, slow;

    sky130_fd_sc_hd__dlclkp_1 cycle_gate (.CLK(clk), .GATE(last), .GCLK(cycle_clk));

    always_ff @(posedge cycle_clk or negedge rst_sync_n)
        if (!rst_sync_n)
            slow <= 1'b0;
        else
            slow <= ~spd_sample;

    // Block counter
    // In SLOW the gate opens in phase 6, so the count moves at the edge that starts
    // phase 7 and has settled two ticks before the decodes that read it. The counter
    // steps 000, 001, 011, 110, 100 and back to 000 from every state.
    logic block_clk;
    logic [2:0] block;

    sky130_fd_sc_hd__dlclkp_1 block_gate (.CLK(clk), .GATE(phase6 & slow), .GCLK(block_clk));

    always_ff @(posedge block_clk or negedge rst_sync_n)
        if (!rst_sync_n)
            block <= 3'b000;
        else
            block <= {block[1], block[0], ~(block[1] | block[2])};

    wire block0 = ~block[0] & ~block[2];
    wire block1 = block[0] & ~block[1];
    wire block4 = block[2] & ~block[1];

    // Output registers
    // At tick 0 the cycle register is still settling, so every term that reads it is
    // masked there by phase 0 or decided the same way in both modes.
    logic fast_read;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            rwle      <= 1'b0;
            wle       <= 1'b0;
            pch_b     <= 1'b0;
            sae       <= 1'b0;
            fast_read <= 1'b0;
            last      <= 1'b0;
        end else begin
            rwle      <= read_start | (rwle & ~phase7 & (slow | phase0));
            wle       <= write_start | (wle & ~phase7 & (slow | phase0));
            pch_b     <= read_start
                       | (pch_b & (phase0 | (~slow & phase1) | (slow & ~(block1 & phase1))));
            sae       <= fast_read
                       | (pch_b & ((~slow & phase1) | (slow & ~phase1 & ~(block0 & phase0))));
            fast_read <= read_start & spd_sample;
            last      <= phase6 & (~slow | block4);
        end

endmodule
