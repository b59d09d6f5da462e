// ============================================================================
// sequencer.sv  ping-pong auto-zero phase sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    output logic       on1,
    output logic       sh1,
    output logic       az1,
    output logic       on2,
    output logic       sh2,
    output logic       az2,
    output logic       online
);

    // No kit delay cell reaches 3 ns (dlygate4sd3_1 is 0.50 ns at tt and
    // 0.34 ns at the fast corner), so each tap is six cells in series.
    localparam int CELLS_PER_TAP = 6;
    localparam int TAPS          = 6;
    localparam int GUARD_TAPS    = 5;
    localparam int CELLS         = CELLS_PER_TAP * (TAPS + GUARD_TAPS);

    localparam logic [1:0] NORMAL  = 2'b00;
    localparam logic [1:0] HOLD_A1 = 2'b01;
    localparam logic [1:0] HOLD_A2 = 2'b10;
    localparam logic [1:0] FREEZE  = 2'b11;

    // ------------------------------------------------------------------------
    // Reset and mode synchronisers
    // ------------------------------------------------------------------------

    logic       reset_meta;
    logic       reset_sync_n;
    logic [1:0] mode_meta;
    logic [1:0] mode_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            {reset_sync_n, reset_meta} <= 2'b00;
        else
            {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

    // Left without reset, so that a mode held through reset is in force
    // at the first boundary after release.
    always_ff @(posedge clk) begin
        mode_meta <= mode;
        mode_sync <= mode_meta;
    end

    // ------------------------------------------------------------------------
    // Phase register
    // ------------------------------------------------------------------------
    // The phase is the parity of a rising-edge and a falling-edge flip-flop,
    // and only one of them changes at any clock edge. The kit has no
    // dual-edge flip-flop, and the flow times each of these as an ordinary
    // register with half-cycle paths, where a clock doubler would need a
    // pulse generator that static timing cannot check.

    logic phase_rise;
    logic phase_fall;
    logic phase;
    logic phase_next;

    assign phase = phase_rise ^ phase_fall;

    // ------------------------------------------------------------------------
    // Tap line
    // ------------------------------------------------------------------------
    // Taps 0 to 5 order the switches. The guard taps hold off the next phase
    // change for five more taps, because az1 closes on tap 5 and opens on the
    // next tap 0; with tap 5 alone, a clock runt could leave it closed for a
    // single tap.

    logic [CELLS:0]  chain;
    logic [TAPS-1:0] tap;
    logic            guard;

    assign chain[0] = phase;

    for (genvar i = 0; i < CELLS; i++) begin : tap_line
        sky130_fd_sc_hd__dlygate4sd3_1 stage (.A(chain[i]), .X(chain[i+1]));
    end

    for (genvar k = 0; k < TAPS; k++) begin : taps
        assign tap[k] = chain[CELLS_PER_TAP * (k + 1)];
    end

    assign guard = chain[CELLS];

    // ------------------------------------------------------------------------
    // Boundary decision, made at both clock edges
    // ------------------------------------------------------------------------

    logic zeroed1_rise, zeroed1_fall, zeroed1, zeroed1_next;
    logic zeroed2_rise, zeroed2_fall, zeroed2, zeroed2_next;
    logic spanned_rise, spanned_fall, spanned, spanned_next;
    logic primed1_rise, primed1_fall, primed1, primed1_next;
    logic primed2_rise, primed2_fall, primed2, primed2_next;
    logic unsettled;
    logic first_wait;
    logic hold;
    logic advance;

    assign zeroed1   = zeroed1_rise ^ zeroed1_fall;
    assign zeroed2   = zeroed2_rise ^ zeroed2_fall;
    assign spanned   = spanned_rise ^ spanned_fall;
    assign primed1   = primed1_rise ^ primed1_fall;
    assign primed2   = primed2_rise ^ primed2_fall;
    assign unsettled = (tap[TAPS-1] != phase) || (guard != phase);

    // The first auto-zero of each half after reset starts from no
    // correction, so in normal mode it must span a whole clock period. A
    // half is primed once such an auto-zero has ended, and only reset
    // clears that. In the held modes the held half waits for a whole
    // period by its own rule.
    assign first_wait = !spanned && (phase ? !primed1 : !primed2);

    // An auto-zero is full when it has spanned a whole clock period, that
    // is, when a clock edge with the line settled has passed during it
    // without a boundary. A held half that is auto-zeroing waits for such
    // an edge before it goes online, and stays online only while its flag
    // records a full auto-zero.
    always_comb
        case (mode_sync)
            HOLD_A1: hold = phase ? !spanned : zeroed1;
            HOLD_A2: hold = phase ?  zeroed2 : !spanned;
            FREEZE:  hold = 1'b1;
            default: hold = first_wait;
        endcase

    assign advance = reset_sync_n && !unsettled && !hold;

    // Under reset the phase returns to A1 online once the line has settled.
    // The branches are ordered so that an unknown power-up phase resolves
    // to A1 online in simulation; the logic is the same either way.
    always_comb begin
        phase_next = phase;
        if (!reset_sync_n) begin
            if (unsettled)
                phase_next = phase;
            else
                phase_next = 1'b0;
        end else if (advance) begin
            phase_next = !phase;
        end
    end

    // Each flip-flop takes the other's value, or its complement, to make
    // the parity equal to phase_next. Written as a branch rather than an
    // XOR for the same power-up reason.
    always_ff @(posedge clk)
        if (phase_fall)
            phase_rise <= !phase_next;
        else
            phase_rise <= phase_next;

    always_ff @(negedge clk)
        if (phase_rise)
            phase_fall <= !phase_next;
        else
            phase_fall <= phase_next;

    // ------------------------------------------------------------------------
    // Whole-period record and auto-zero flags
    // ------------------------------------------------------------------------
    // Both change at either clock edge, so each is a parity pair like the
    // phase. The tap line is the only time reference here, so one clock
    // runt cannot end a held half's auto-zero early, but two in a row, each
    // more than a line after the boundary, still can.

    always_comb begin
        spanned_next = spanned;
        if (phase_next != phase)
            spanned_next = 1'b0;
        else if (!unsettled)
            spanned_next = 1'b1;
    end

    // left without reset, as the phase, and resolved the same way
    always_ff @(posedge clk)
        if (spanned_fall)
            spanned_rise <= !spanned_next;
        else
            spanned_rise <= spanned_next;

    always_ff @(negedge clk)
        if (spanned_rise)
            spanned_fall <= !spanned_next;
        else
            spanned_fall <= spanned_next;

    // A boundary that ends a half's auto-zero sets its flag to whether that
    // auto-zero was full, so a later short one clears it. The primed flags
    // only ever rise until reset.
    always_comb begin
        zeroed1_next = zeroed1;
        zeroed2_next = zeroed2;
        if (advance &&  phase) zeroed1_next = spanned;
        if (advance && !phase) zeroed2_next = spanned;
    end

    assign primed1_next = primed1 || zeroed1_next;
    assign primed2_next = primed2 || zeroed2_next;

    // known from reset, so an XOR serves
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            zeroed1_rise <= 1'b0;
            zeroed2_rise <= 1'b0;
            primed1_rise <= 1'b0;
            primed2_rise <= 1'b0;
        end else begin
            zeroed1_rise <= zeroed1_fall ^ zeroed1_next;
            zeroed2_rise <= zeroed2_fall ^ zeroed2_next;
            primed1_rise <= primed1_fall ^ primed1_next;
            primed2_rise <= primed2_fall ^ primed2_next;
        end

    always_ff @(negedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            zeroed1_fall <= 1'b0;
            zeroed2_fall <= 1'b0;
            primed1_fall <= 1'b0;
            primed2_fall <= 1'b0;
        end else begin
            zeroed1_fall <= zeroed1_rise ^ zeroed1_next;
            zeroed2_fall <= zeroed2_rise ^ zeroed2_next;
            primed1_fall <= primed1_rise ^ primed1_next;
            primed2_fall <= primed2_rise ^ primed2_next;
        end

    // ------------------------------------------------------------------------
    // Switch phases
    // ------------------------------------------------------------------------

    assign az2    = !(tap[0] | tap[5]);
    assign sh2    = !(tap[1] | tap[4]);
    assign on2    =   tap[2] | tap[3];
    assign on1    = !(tap[2] & tap[3]);
    assign sh1    =   tap[1] & tap[4];
    assign az1    =   tap[0] & tap[5];
    assign online =   tap[5];

endmodule
