// Trovane timing controller. A sequencer steps through eight states, each one tick of the
// 400 MHz clock in FAST and five ticks in SLOW, and the outputs are windows of its state.
// In SLOW a divide-by-five prescaler on the free clock opens the sequencer's clock gate once
// every five ticks, so only the prescaler and the gate's enable have to close within one tick
// at 1.40 V. EN, WE and SPD are sampled at the edge at which `last` rises, and the mode takes
// the SPD sample at tick 0, so every cycle is exactly 8 or 40 ticks.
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

    // Reset
    // rst_n acts without a synchroniser. Reset forces SLOW and holds the prescaler, so
    // the sequencer's gate is shut from one clock edge after rst_n falls until the
    // prescaler's first marker, at least four ticks after rst_n rises. No register
    // behind the gate can see the release close to a clock edge.
    logic rst_sync_n;

    sky130_fd_sc_hd__buf_2 rst_buffer (.A(rst_n), .X(rst_sync_n));

    // Prescaler
    // Steps 000, 001, 011, 110, 100 through one nor2; 010, 101 and 111 fall back into
    // that loop within two ticks. rst_n and FAST hold it at 000, which is its state in
    // the tick at which the sequencer moves, so a SLOW cycle after a change of mode
    // starts on the prescaler's first tick. After reset only bit 0 can move at the
    // first edge, and a late start only shifts the phase of every later step.
    logic fast, prescale_run_n;
    logic [2:0] prescale;
    logic prescale_next0;

    sky130_fd_sc_hd__and2b_1 prescale_hold (.A_N(fast), .B(rst_sync_n), .X(prescale_run_n));
    sky130_fd_sc_hd__nor2_1 prescale_gate (.A(prescale[1]), .B(prescale[2]), .Y(prescale_next0));
    sky130_fd_sc_hd__dfrtp_1 prescale0_reg (.CLK(clk), .D(prescale_next0), .RESET_B(prescale_run_n), .Q(prescale[0]));
    sky130_fd_sc_hd__dfrtp_1 prescale1_reg (.CLK(clk), .D(prescale[0]), .RESET_B(prescale_run_n), .Q(prescale[1]));
    sky130_fd_sc_hd__dfrtp_1 prescale2_reg (.CLK(clk), .D(prescale[1]), .RESET_B(prescale_run_n), .Q(prescale[2]));

    // Last-tick marker and sequencer clock gate
    // marker_n is low in the prescaler's last tick (state 100, registered from 110).
    // It needs no reset, because the held prescaler sets it high within one edge, so
    // the gate stays shut from the release to the prescaler's first marker.
    logic marker_d, marker_n, step_enable, step_clk;

    sky130_fd_sc_hd__nand2_1 marker_gate (.A(prescale[2]), .B(prescale[1]), .Y(marker_d));
    sky130_fd_sc_hd__dfxtp_1 marker_reg (.CLK(clk), .D(marker_d), .Q(marker_n));
    sky130_fd_sc_hd__nand2b_1 step_gate (.A_N(fast), .B(marker_n), .Y(step_enable));
    sky130_fd_sc_hd__dlclkp_2 step_clock_gate (.CLK(clk), .GATE(step_enable), .GCLK(step_clk));

    // Sequencer state, Gray coded
    // States 6, 7 and 0 to 5 are 000, 001, 011, 010, 110, 111, 101 and 100, so one bit
    // changes at every step. Reset puts the sequencer in state 6, between cycles, and
    // the first step after reset samples EN, WE and SPD and raises `last`. The
    // registers give the inverted bits too, for the window decodes below.
    logic [2:0] state, state_n, state_next;

    // The next state reads bits 0 and 1 inverted, which keeps the load on their true
    // outputs to the windows and `last`
    wire [2:0] state_read = {state[2], ~state_n[1], ~state_n[0]};

    always_comb
        case (state_read)
            3'b000:  state_next = 3'b001;
            3'b001:  state_next = 3'b011;
            3'b011:  state_next = 3'b010;
            3'b010:  state_next = 3'b110;
            3'b110:  state_next = 3'b111;
            3'b111:  state_next = 3'b101;
            3'b101:  state_next = 3'b100;
            default: state_next = 3'b000;
        endcase

    sky130_fd_sc_hd__dfrbp_1 state0_reg (.CLK(step_clk), .D(state_next[0]), .RESET_B(rst_sync_n),
                                         .Q(state[0]), .Q_N(state_n[0]));
    sky130_fd_sc_hd__dfrbp_1 state1_reg (.CLK(step_clk), .D(state_next[1]), .RESET_B(rst_sync_n),
                                         .Q(state[1]), .Q_N(state_n[1]));
    sky130_fd_sc_hd__dfrbp_1 state2_reg (.CLK(step_clk), .D(state_next[2]), .RESET_B(rst_sync_n),
                                         .Q(state[2]), .Q_N(state_n[2]));

    // Cycle gate
    // Open in states 6 and 7, so it passes the step into state 7, where EN, WE and SPD
    // are sampled, and the step into state 0, where the mode is loaded.
    logic cycle_clk;
    wire cycle_window = ~state[2] & ~state[1];

    sky130_fd_sc_hd__dlclkp_1 cycle_gate (.CLK(step_clk), .GATE(cycle_window), .GCLK(cycle_clk));

    // Input samples and mode register
    // Bit 0 of the state, from its inverted output so that the true one drives `last`
    // alone, tells the two edges apart. Reset puts the mode at SLOW.
    logic en_sample, we_sample, spd_sample;

    always_ff @(posedge cycle_clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            en_sample  <= 1'b0;
            we_sample  <= 1'b0;
            spd_sample <= 1'b0;
            fast       <= 1'b0;
        end else if (!state_n[0]) begin
            fast       <= spd_sample;
        end else begin
            en_sample  <= en;
            we_sample  <= we;
            spd_sample <= spd;
        end

    wire read  = en_sample & ~we_sample;
    wire write = en_sample & we_sample;

    // Output windows
    // Word lines in states 0 and 1, precharge off in states 0 to 2, SAE in states 1
    // and 2, `last` in state 7. The word-line and precharge windows rise with bit 1
    // and fall with bit 2 or SAE, through one kit cell each. SAE is registered from
    // the word-line window one state earlier, so it leaves its register with the
    // step clock's own delay and read access gains no decode.
    logic sae_n, read_window_n;

    sky130_fd_sc_hd__dfrbp_1 sae_reg (.CLK(step_clk), .D(rwle), .RESET_B(rst_sync_n),
                                      .Q(sae), .Q_N(sae_n));

    sky130_fd_sc_hd__and3_1 rwle_gate (.A(read), .B(state_n[2]), .C(state[1]), .X(rwle));
    sky130_fd_sc_hd__and3_1 wle_gate (.A(write), .B(state_n[2]), .C(state[1]), .X(wle));
    sky130_fd_sc_hd__nand3_1 read_window_gate (.A(read), .B(state_n[2]), .C(state[1]), .Y(read_window_n));
    sky130_fd_sc_hd__nand2_1 pch_gate (.A(read_window_n), .B(sae_n), .Y(pch_b));

    // `last` is state 7 (001), one kit cell past the state registers like the windows
    sky130_fd_sc_hd__and3_1 last_gate (.A(state_n[2]), .B(state_n[1]), .C(state[0]), .X(last));

endmodule
