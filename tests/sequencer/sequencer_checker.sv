// ============================================================================
// sequencer_checker.sv  switch-order and timing monitor for the sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_checker #(
    parameter real TAP  = 1.5,
    parameter real LINE = 9.0,
    parameter real HALF = 16666.667
) (
    input logic       clk,
    input logic       rst_n,
    input logic [1:0] mode,
    input logic       on1,
    input logic       sh1,
    input logic       az1,
    input logic       on2,
    input logic       sh2,
    input logic       az2,
    input logic       online
);

    localparam real SLACK = 0.001;

    // The switch states form one chain. A boundary toward A2 walks it from
    // A1 online (index 0) to A2 online (index 6), one switch at a time, and
    // a boundary toward A1 walks it back.
    function automatic logic [5:0] chain(input int i);
        case (i)
            0:       chain = 6'b100_011;   // A1 online, A2 auto-zeroing
            1:       chain = 6'b100_010;   // az2 open
            2:       chain = 6'b100_000;   // sh2 open
            3:       chain = 6'b100_100;   // on2 closed
            4:       chain = 6'b000_100;   // on1 open
            5:       chain = 6'b010_100;   // sh1 closed
            default: chain = 6'b011_100;   // az1 closed, A2 online
        endcase
    endfunction

    int  failures    = 0;
    int  boundaries  = 0;
    int  toward_a2   = 0;
    int  toward_a1   = 0;
    int  holds       = 0;
    int  quiet_edges = 0;

    // ------------------------------------------------------------------------
    // Reference of the synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] mode_meta, mode_ref;
    logic       reset_meta, reset_ref_n;
    logic       armed = 1'b0;

    always @(posedge clk) begin
        mode_meta <= mode;
        mode_ref  <= mode_meta;
    end

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            {reset_ref_n, reset_meta} <= 2'b00;
        else
            {reset_ref_n, reset_meta} <= {reset_meta, 1'b1};

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ps: %s (on1 sh1 az1 on2 sh2 az2 = %b%b%b %b%b%b)",
                 $time, what, on1, sh1, az1, on2, sh2, az2);
    endtask

    function automatic int position(input logic [5:0] state);
        position = -1;
        for (int i = 0; i < 7; i++)
            if (state === chain(i))
                position = i;
    endfunction

    // ------------------------------------------------------------------------
    // Known outputs and the reset state
    // ------------------------------------------------------------------------
    // Armed one tap line after the release of the reset synchroniser.

    always @(posedge reset_ref_n) begin
        #(2 * LINE);
        if (reset_ref_n === 1'b1) begin
            if (^{on1, sh1, az1, on2, sh2, az2, online} === 1'bx)
                fail("unknown output after reset");
            else if ({on1, sh1, az1, on2, sh2, az2} !== chain(0) || online !== 1'b0)
                fail("not A1 online and A2 auto-zeroing after reset");
            armed = 1'b1;
        end
    end

    always @(on1, sh1, az1, on2, sh2, az2, online)
        if (armed && ^{on1, sh1, az1, on2, sh2, az2, online} === 1'bx)
            fail("unknown output");

    // ------------------------------------------------------------------------
    // Order, gaps and pulse widths
    // ------------------------------------------------------------------------

    int      index     = 0;
    int      direction = 0;
    realtime last_edge = -1.0e9;
    realtime last_clock = -1.0e9;
    realtime boundary_start = -1.0e9;
    realtime last_change [0:5];
    realtime az_closed [1:2];
    logic    zeroed [1:2];
    logic    spanned [1:2];
    logic    primed [1:2];
    logic [5:0] previous = 6'b100_011;

    // zeroed: the latest auto-zero since reset was full
    // spanned: a settled clock edge passed during it without a boundary
    // primed: some auto-zero of that half since reset spanned such an edge
    initial begin
        for (int b = 0; b < 6; b++)
            last_change[b] = -1.0e9;
        az_closed[1] = 0.0;
        az_closed[2] = 0.0;
        zeroed[1]    = 1'b0;
        zeroed[2]    = 1'b0;
        spanned[1]   = 1'b0;
        spanned[2]   = 1'b0;
        primed[1]    = 1'b0;
        primed[2]    = 1'b0;
    end

    always @(on1, sh1, az1, on2, sh2, az2) begin : order
        logic [5:0] state;
        int         next;
        state = {on1, sh1, az1, on2, sh2, az2};
        if (armed && state !== previous) begin
            next = position(state);

            for (int b = 0; b < 6; b++)
                if (state[5 - b] !== previous[5 - b]) begin
                    if ($realtime - last_change[b] < LINE - SLACK)
                        fail($sformatf("pulse of %0.3f ns on output %0d, shorter than the line",
                                       $realtime - last_change[b], b));
                    last_change[b] = $realtime;
                end

            if ($realtime - last_edge < TAP - SLACK)
                fail($sformatf("switch edges %0.3f ns apart", $realtime - last_edge));
            last_edge = $realtime;

            if (next < 0)
                fail("switch state off the chain");
            else if (next != index + 1 && next != index - 1)
                fail("more than one switch moved");
            else begin
                if (index == 0 || index == 6) begin
                    direction = next - index;
                    boundary_start = $realtime;
                    if ($realtime - last_clock < TAP - SLACK || $realtime - last_clock > 2 * TAP)
                        fail("boundary not started one tap after a clock edge");
                end else if (next - index != direction) begin
                    fail("boundary reversed before the line settled");
                end

                // the half whose az opens has ended its auto-zero
                if (index == 0 && next == 1 && reset_ref_n === 1'b1) begin
                    zeroed[2]  = az_full(2);
                    spanned[2] = (quiet_edges > 0);
                    primed[2]  = primed[2] || spanned[2];
                end
                if (index == 6 && next == 5 && reset_ref_n === 1'b1) begin
                    zeroed[1]  = az_full(1);
                    spanned[1] = (quiet_edges > 0);
                    primed[1]  = primed[1] || spanned[1];
                end
                if (index == 0 || index == 6)
                    quiet_edges = 0;
                if (next == 6) begin
                    az_closed[1] = $realtime;
                    boundaries++;
                    toward_a2++;
                end
                if (next == 0) begin
                    az_closed[2] = $realtime;
                    boundaries++;
                    toward_a1++;
                end
                index = next;
            end
            previous = state;
        end else if (!armed) begin
            previous = state;
            index = (position(state) < 0) ? 0 : position(state);
        end
    end

    // An auto-zero is full when its switch stayed closed for a clock phase.
    function automatic logic az_full(input int half);
        az_full = ($realtime - az_closed[half] >= HALF - 2 * LINE);
    endfunction

    // ------------------------------------------------------------------------
    // Boundaries against the mode, at every clock edge
    // ------------------------------------------------------------------------
    // An edge at which the previous boundary is less than a tap line and its
    // guard old is a runt: it may or may not advance, and the order checks
    // above still hold. A held half that is auto-zeroing lets the first
    // settled edge pass, and an online one holds when its latest auto-zero
    // spanned such an edge. In normal mode a half's first auto-zero after
    // reset lets the first settled edge pass too.

    always @(rst_n)
        if (rst_n === 1'b0) begin
            zeroed[1]  = 1'b0;
            zeroed[2]  = 1'b0;
            spanned[1] = 1'b0;
            spanned[2] = 1'b0;
            primed[1]  = 1'b0;
            primed[2]  = 1'b0;
            az_closed[2] = $realtime;
        end

    always @(clk) begin
        last_clock = $realtime;
        fork
            judge_edge(index, mode_ref, !reset_ref_n, $realtime - boundary_start < 3 * LINE, quiet_edges);
        join_none
    end

    task automatic judge_edge(input int start_index, input logic [1:0] mode_now,
                              input logic reset_now, input logic runt, input int quiet_before);
        logic expect_advance;
        #(2 * TAP + 0.1);
        if (!runt && index == start_index)
            quiet_edges++;
        if (armed && !runt && (start_index == 0 || start_index == 6)) begin
            if (reset_now)
                expect_advance = (start_index == 6);
            else
                case (mode_now)
                    2'b11:   expect_advance = 1'b0;
                    2'b01:   expect_advance = (start_index == 0) ? !spanned[1] : (quiet_before > 0);
                    2'b10:   expect_advance = (start_index == 6) ? !spanned[2] : (quiet_before > 0);
                    default: expect_advance = (quiet_before > 0) || primed[(start_index == 0) ? 2 : 1];
                endcase

            if (expect_advance && index == start_index)
                fail($sformatf("no boundary at a clock edge (mode %b)", mode_now));
            if (!expect_advance && index != start_index)
                fail($sformatf("boundary where none was due (mode %b)", mode_now));

            // a half held online must have finished a full auto-zero
            if (index == start_index && !reset_now && mode_now != 2'b11 && mode_now != 2'b00) begin
                holds++;
                if (start_index == 0 && zeroed[1] !== 1'b1)
                    fail("A1 held online before a full auto-zero");
                if (start_index == 6 && zeroed[2] !== 1'b1)
                    fail("A2 held online before a full auto-zero");
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Verdict
    // ------------------------------------------------------------------------

    task automatic finish(input int min_toward_a2, input int min_toward_a1, input int min_holds);
        if (!armed)
            fail("reset never completed");
        if (toward_a2 < min_toward_a2 || toward_a1 < min_toward_a1)
            fail($sformatf("only %0d boundaries toward A2 and %0d toward A1", toward_a2, toward_a1));
        if (holds < min_holds)
            fail($sformatf("only %0d held edges", holds));
        $display("boundaries = %0d", boundaries);
        $display("held_edges = %0d", holds);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sequencer checks failed");
        $display("PASS");
        $finish;
    endtask

endmodule
