// ============================================================================
// sortail_ctrl.sv : serial test register for trim and test mode
// ============================================================================

`timescale 1ns / 1ps

module sortail_ctrl (
    input  logic       RST_N,
    input  logic       CSB,
    input  logic       SCK,
    input  logic       SDI,
    output logic [4:0] TRIM,
    output logic       TEST,
    output logic       SDO
);

    // ------------------------------------------------------------------------
    // Frame format
    // ------------------------------------------------------------------------

    localparam logic [7:0] KEY        = 8'hA5;
    localparam logic [4:0] TRIM_RESET = 5'd18;

    // The bit count saturates one above the frame length, so every longer
    // frame is seen as too long.
    localparam logic [4:0] COUNT_FULL = 5'd16;
    localparam logic [4:0] COUNT_OVER = 5'd17;

    logic [15:0] shift;
    logic [4:0]  count;
    logic [4:0]  index;
    logic        frame_tag;
    logic        receive_tag;
    logic        transmit_tag;
    logic        clocked;
    logic        frame_ok;
    logic [15:0] readback;

    // ------------------------------------------------------------------------
    // Frame handshake
    // ------------------------------------------------------------------------

    // CSB is used as a clock only, never as an asynchronous clear, because
    // the counter it would clear is sampled on the same CSB rising edge.
    // frame_tag toggles when a frame that saw SCK edges ends, and each SCK
    // domain copies it on its first edge of the next frame. A tag mismatch
    // therefore marks a frame that has not been clocked yet, so every flop
    // keeps RST_N as its only asynchronous input.
    assign clocked = (receive_tag == frame_tag);

    // ------------------------------------------------------------------------
    // Receive on SCK rising edges
    // ------------------------------------------------------------------------

    always_ff @(posedge SCK or negedge RST_N) begin
        if (!RST_N) begin
            shift       <= '0;
            count       <= '0;
            receive_tag <= 1'b0;
        end else if (!CSB) begin
            shift       <= {shift[14:0], SDI};
            receive_tag <= frame_tag;
            if (!clocked)
                count <= 5'd1;
            else if (count != COUNT_OVER)
                count <= count + 5'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Apply on CSB rising edge
    // ------------------------------------------------------------------------

    // A frame with a reserved bit set is ignored as a whole, and so is a
    // frame without SCK edges.
    assign frame_ok = clocked
                    && (count == COUNT_FULL)
                    && (shift[15:8] == KEY)
                    && (shift[6:5] == 2'b00);

    always_ff @(posedge CSB or negedge RST_N) begin
        if (!RST_N) begin
            TEST      <= 1'b0;
            TRIM      <= TRIM_RESET;
            frame_tag <= 1'b0;
        end else begin
            if (frame_ok) begin
                TEST <= shift[7];
                TRIM <= shift[4:0];
            end
            if (clocked)
                frame_tag <= ~frame_tag;
        end
    end

    // ------------------------------------------------------------------------
    // Readback on SDO
    // ------------------------------------------------------------------------

    // SDO returns the applied word {KEY, TEST, 2'b00, TRIM}, MSB first. Bit 15
    // is presented when CSB falls and each later bit after an SCK falling
    // edge. SDO is low outside a frame and after the sixteenth bit. At the
    // rated 4 ns SCK the tester strobes each bit at the next SCK falling
    // edge, because the slow corner's SCK-to-SDO delay (about 3.2 ns) does
    // not fit in half a period.
    assign readback = {KEY, TEST, 2'b00, TRIM};

    always_ff @(negedge SCK or negedge RST_N) begin
        if (!RST_N) begin
            index        <= '0;
            transmit_tag <= 1'b0;
        end else if (!CSB) begin
            index        <= count;
            transmit_tag <= frame_tag;
        end
    end

    assign SDO = CSB                         ? 1'b0
               : (transmit_tag != frame_tag) ? readback[15]
               : (index < COUNT_FULL)        ? readback[4'd15 - index[3:0]]
               :                               1'b0;

endmodule
