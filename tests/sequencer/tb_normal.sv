// ============================================================================
// tb_normal.sv  normal ping-pong boundaries in both directions
// ============================================================================

`timescale 1ns / 1ps

module tb_normal;

    localparam real HALF = 16666.667;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] mode  = 2'b00;
    logic       on1, sh1, az1, on2, sh2, az2, online;

    sequencer         dut   (.*);
    sequencer_checker check (.*);

    always #(HALF) clk = !clk;

    initial begin
        #(2.5 * HALF) rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #(HALF / 2);
        check.finish(4, 4, 0);
    end

endmodule
