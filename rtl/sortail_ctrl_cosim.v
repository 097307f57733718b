// ============================================================================
// sortail_ctrl_cosim.v : test register with vector ports for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// vlnggen orders the verilated ports by its own rule, so the register's
// lines are packed into one input and one output vector. d_cosim port 0 is
// the most significant bit of each.
module sortail_ctrl_cosim (
    input  wire [3:0] d_in,     // RST_N, CSB, SCK, SDI
    output wire [6:0] d_out     // TRIM[4:0], TEST, SDO
);

    sortail_ctrl register (
        .RST_N (d_in[3]),
        .CSB   (d_in[2]),
        .SCK   (d_in[1]),
        .SDI   (d_in[0]),
        .TRIM  (d_out[6:2]),
        .TEST  (d_out[1]),
        .SDO   (d_out[0])
    );

endmodule
