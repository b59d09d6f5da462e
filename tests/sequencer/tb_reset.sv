// ============================================================================
// tb_reset.sv  reset and clock runts against a boundary in flight
// ============================================================================

`timescale 1ns / 1ps

module tb_reset;

    localparam real HALF = 16666.667;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] mode  = 2'b00;
    logic       running = 1'b1;
    logic       on1, sh1, az1, on2, sh2, az2, online;

    sequencer         dut   (.*);
    sequencer_checker check (.*);

    always #(HALF) if (running) clk = !clk;

    // two extra clock edges a short time after a regular edge
    task automatic runt(input realtime after);
        @(clk);
        #(after)  clk = !clk;
        #(3.0)    clk = !clk;
    endtask

    initial begin
        #(2.5 * HALF) rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // clock runts inside the line, at the end of the guard, and after it
        runt(5.0);
        #(HALF / 2);
        runt(10.0);
        #(HALF / 2);
        runt(16.6);
        #(HALF / 2);
        runt(40.0);
        #(HALF / 2);

        // reset runt just after a boundary toward A2 starts
        wait (online === 1'b0);
        @(clk);
        #(5.0) rst_n = 1'b0;
        #(2.0) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #(HALF / 2);

        // A1 held after that reset must auto-zero again first
        mode = 2'b01;
        repeat (4) @(posedge clk);
        #(HALF / 2);
        if (online !== 1'b0)
            $fatal(1, "A1 not held online after a reset runt");
        mode = 2'b00;
        repeat (2) @(posedge clk);

        // reset with the clock stopped while A2 is online
        wait (online === 1'b1);
        #(HALF / 2);
        running = 1'b0;
        rst_n   = 1'b0;
        #(4 * HALF);
        if (online !== 1'b1)
            $fatal(1, "phase moved with the clock stopped");
        running = 1'b1;
        #(HALF / 2) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #(HALF / 2);
        check.finish(6, 6, 2);
    end

endmodule
