// ============================================================================
// sky130_fd_sc_hd__dlygate4sd3_1.v  delay cell model at the guaranteed minimum
// ============================================================================
// The kit's own model of this cell has no delay. This one stands in for it in
// Icarus and in co-simulation. Six cells make one tap of the sequencer's line,
// and 0.25 ns a cell gives the 1.5 ns a tap that timing guarantees at the
// fast corner (the fast Liberty gives 0.34 ns a cell, 2.0 ns a tap).

`timescale 1ns / 1ps

module sky130_fd_sc_hd__dlygate4sd3_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A,
    output X
);

    parameter real DELAY = 0.25;

    assign #(DELAY) X = A;

endmodule
