// ============================================================================
// tb_power_up.sv  unknown sequencer outputs after reset from power-up
// ============================================================================

`timescale 1ns / 1ps

module tb_power_up;

    localparam real HALF = 16666.667;

    // Every input starts unknown, as at power-up.
    logic clk;
    logic rst_n;
    logic armed = 1'b0;
    int   unknown_outputs;

    always #(HALF) if (rst_n !== 1'bx) clk = !clk;

    // ------------------------------------------------------------------------
    // One sequencer in each mode
    // ------------------------------------------------------------------------

    for (genvar m = 0; m < 4; m++) begin : modes
        logic [1:0] mode;
        logic       on1, sh1, az1, on2, sh2, az2, online;
        logic [6:0] seen = '0;

        sequencer dut (.clk, .rst_n, .mode, .on1, .sh1, .az1, .on2, .sh2, .az2, .online);

        wire [6:0] outputs = {on1, sh1, az1, on2, sh2, az2, online};

        // sticky per output, from two clock periods into reset onward
        always @(outputs, armed)
            if (armed)
                for (int b = 0; b < 7; b++)
                    if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
                        seen[b] = 1'b1;

        initial begin
            #(HALF / 4);
            mode = m;
        end
    end

    // ------------------------------------------------------------------------
    // Reset from power-up, then a run in each mode
    // ------------------------------------------------------------------------

    initial begin
        #(HALF / 4);
        clk   = 1'b0;
        rst_n = 1'b0;
        #(4 * HALF);
        armed = 1'b1;
        #(2 * HALF + HALF / 3);
        rst_n = 1'b1;
        #(16 * HALF);

        unknown_outputs = $countones(modes[0].seen) + $countones(modes[1].seen)
                        + $countones(modes[2].seen) + $countones(modes[3].seen);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0)
            $fatal(1, "sequencer outputs unknown after reset");
        $finish;
    end

endmodule
