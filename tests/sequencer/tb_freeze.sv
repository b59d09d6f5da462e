// ============================================================================
// tb_freeze.sv  hold with the clock stopped
// ============================================================================

`timescale 1ns / 1ps

module tb_freeze;

    localparam real HALF = 16666.667;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] mode  = 2'b00;
    logic       running = 1'b1;
    logic       on1, sh1, az1, on2, sh2, az2, online;
    logic [6:0] frozen;
    int         count;

    sequencer         dut   (.*);
    sequencer_checker check (.*);

    always #(HALF) if (running) clk = !clk;

    initial begin
        #(2.5 * HALF) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #(HALF / 2);

        // freeze, then stop the clock
        mode = 2'b11;
        repeat (2) @(posedge clk);
        #(HALF / 2);
        frozen = {on1, sh1, az1, on2, sh2, az2, online};
        count  = check.boundaries;
        repeat (3) @(posedge clk);
        #(HALF / 2);
        running = 1'b0;
        #(12 * HALF);
        running = 1'b1;
        repeat (2) @(posedge clk);
        #(HALF / 2);
        if ({on1, sh1, az1, on2, sh2, az2, online} !== frozen || check.boundaries != count)
            $fatal(1, "switches moved while frozen");

        // release
        mode = 2'b00;
        repeat (4) @(posedge clk);
        #(HALF / 2);
        check.finish(3, 3, 0);
    end

endmodule
