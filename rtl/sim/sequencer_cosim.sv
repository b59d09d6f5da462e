// ============================================================================
// sequencer_cosim.sv  sequencer with one input and one output vector
// ============================================================================
// ngspice's d_cosim maps its bit lists onto the top ports in order, most
// significant bit first, so the ports are packed into two vectors.
//
// d_cosim starts every output at 0 and passes on nothing before the first
// time step, and the sequencer's outputs stay unknown until its first two
// clock edges under reset. So each output is sent relative to its reset
// level, with an unknown shown as that level, and the instance in ngspice
// inverts on1, sh2 and az2 back. The analog operating point then has A1
// online and A2 auto-zeroing. The Icarus benches check that every output
// is known after reset.

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [3:0] inputs,    // mode1 mode0 rst_n clk
    output logic [6:0] outputs    // ~on1 sh1 az1 on2 ~sh2 ~az2 online
);

    localparam logic [6:0] RESET_STATE = 7'b100_011_0;

    logic [6:0] phases;

    sequencer logic_core (
        .clk    (inputs[0]),
        .rst_n  (inputs[1]),
        .mode   (inputs[3:2]),
        .on1    (phases[6]),
        .sh1    (phases[5]),
        .az1    (phases[4]),
        .on2    (phases[3]),
        .sh2    (phases[2]),
        .az2    (phases[1]),
        .online (phases[0])
    );

    for (genvar i = 0; i < 7; i++) begin : shown
        assign outputs[i] = (phases[i] === 1'b0 || phases[i] === 1'b1) ? phases[i] ^ RESET_STATE[i] : 1'b0;
    end

endmodule
