// ============================================================================
// sortail_ctrl_model.sv : reference model of the test register frames
// ============================================================================

`timescale 1ns / 1ps

module sortail_ctrl_model (
    input  logic       RST_N,
    input  logic       CSB,
    input  logic       SCK,
    input  logic       SDI,
    output logic [4:0] TRIM,
    output logic       TEST,
    output logic       SDO
);

    localparam logic [7:0] KEY        = 8'hA5;
    localparam logic [4:0] TRIM_RESET = 5'd18;
    localparam int         FRAME_BITS = 16;

    int          applied = 0;
    int          received;
    int          presented;
    logic [15:0] latest;
    logic [15:0] word;

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------

    // The model treats RST_N as a level. Where RST_N is released while CSB
    // is still low, the bits clocked after the release start a new frame.
    always @(RST_N)
        if (RST_N !== 1'b1) begin
            TRIM      = TRIM_RESET;
            TEST      = 1'b0;
            received  = 0;
            presented = 0;
        end

    // ------------------------------------------------------------------------
    // Frame
    // ------------------------------------------------------------------------

    always @(negedge CSB) begin
        received  = 0;
        presented = 0;
    end

    always @(posedge SCK)
        if (RST_N === 1'b1 && CSB === 1'b0) begin
            latest   = {latest[14:0], SDI};
            received = received + 1;
        end

    always @(negedge SCK)
        if (RST_N === 1'b1 && CSB === 1'b0)
            presented = presented + 1;

    always @(posedge CSB)
        if (RST_N === 1'b1
            && received == FRAME_BITS
            && latest[15:8] == KEY
            && latest[6:5] == 2'b00) begin
            TEST    = latest[7];
            TRIM    = latest[4:0];
            applied = applied + 1;
        end

    // ------------------------------------------------------------------------
    // Readback
    // ------------------------------------------------------------------------

    assign word = {KEY, TEST, 2'b00, TRIM};
    assign SDO  = (CSB === 1'b0 && presented < FRAME_BITS) ? word[FRAME_BITS - 1 - presented] : 1'b0;

endmodule
