// ============================================================================
// tb_hold.sv  entry to and exit from the held modes
// ============================================================================

`timescale 1ns / 1ps

module tb_hold;

    localparam real HALF = 16666.667;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] mode  = 2'b01;
    logic       on1, sh1, az1, on2, sh2, az2, online;

    sequencer         dut   (.*);
    sequencer_checker check (.*);

    always #(HALF) clk = !clk;

    task automatic expect_state(input logic a2_online, input int toward_a2, input int toward_a1,
                                input string stage);
        if (online !== a2_online || check.toward_a2 != toward_a2 || check.toward_a1 != toward_a1)
            $fatal(1, "%s: online %b after %0d and %0d boundaries, expected %b after %0d and %0d",
                   stage, online, check.toward_a2, check.toward_a1, a2_online, toward_a2, toward_a1);
    endtask

    initial begin
        // A1 held through reset: it is online but unzeroed, so it must first
        // auto-zero for a whole period, over one settled edge, and come back
        #(2.5 * HALF) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #(HALF / 2);
        expect_state(1'b1, 1, 0, "A1 auto-zeroing past a settled edge");
        repeat (5) @(posedge clk);
        #(HALF / 2);
        expect_state(1'b0, 1, 1, "A1 held after reset");

        // A2 held: it has been auto-zeroing since A1 was held
        mode = 2'b10;
        repeat (4) @(posedge clk);
        #(HALF / 2);
        expect_state(1'b1, 2, 1, "A2 held");

        // back to normal, whose half-period auto-zeros leave no flag, then
        // A1 held while it auto-zeroes: one settled edge passes first
        mode = 2'b00;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(HALF / 2);
        mode = 2'b01;
        repeat (4) @(posedge clk);
        #(HALF / 2);
        expect_state(1'b0, 4, 4, "A1 held again after normal");

        // frozen, then A1 held: online with its flag, it holds at once
        mode = 2'b11;
        repeat (2) @(posedge clk);
        #(HALF / 2);
        mode = 2'b01;
        repeat (4) @(posedge clk);
        #(HALF / 2);
        expect_state(1'b0, 4, 4, "A1 held after freeze");

        // back to normal, then A1 held while it is online: without a flag,
        // it goes through a whole period of auto-zero before it holds
        mode = 2'b00;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(HALF / 2);
        mode = 2'b01;
        repeat (4) @(posedge clk);
        #(HALF / 2);
        expect_state(1'b0, 7, 7, "A1 held online after normal");

        // A2 held through a reset: its auto-zero since reset counts
        mode = 2'b10;
        rst_n = 1'b0;
        #(HALF / 3) rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #(HALF / 2);
        if (online !== 1'b1)
            $fatal(1, "A2 not held online after reset");

        mode = 2'b00;
        repeat (3) @(posedge clk);
        #(HALF / 2);
        check.finish(6, 5, 8);
    end

endmodule
