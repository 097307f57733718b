// ============================================================================
// sortail_ctrl_tb.sv : self-checking bench of the test register
// ============================================================================

`timescale 1ns / 1ps

module sortail_ctrl_tb;

    // ------------------------------------------------------------------------
    // Timing and run length
    // ------------------------------------------------------------------------

    localparam realtime PERIOD        = 4.0;        // rated SCK, ns
    localparam realtime HALF          = PERIOD / 2;
    localparam realtime SETTLE        = 0.25;
    localparam realtime TIME_LIMIT    = 5.0e6;      // 5 ms simulated
    localparam int      RANDOM_FRAMES = 4000;
    localparam int      FAILURE_LINES = 20;
    localparam int      NO_RESET      = -1;

    localparam logic [7:0] KEY = 8'hA5;

    logic       RST_N;
    logic       CSB;
    logic       SCK;
    logic       SDI;
    logic [4:0] TRIM;
    logic       TEST;
    logic       SDO;
    logic [4:0] model_trim;
    logic       model_test;
    logic       model_sdo;

    int    checks   = 0;
    int    failures = 0;
    int    directed = 0;
    int    random   = 0;
    int    seed     = 20240917;
    string section  = "power-up";

    sortail_ctrl dut (
        .RST_N (RST_N),
        .CSB   (CSB),
        .SCK   (SCK),
        .SDI   (SDI),
        .TRIM  (TRIM),
        .TEST  (TEST),
        .SDO   (SDO)
    );

    sortail_ctrl_model model (
        .RST_N (RST_N),
        .CSB   (CSB),
        .SCK   (SCK),
        .SDI   (SDI),
        .TRIM  (model_trim),
        .TEST  (model_test),
        .SDO   (model_sdo)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic compare(input string name, input logic [4:0] found, input logic [4:0] expected);
        checks++;
        if (found !== expected) begin
            failures++;
            if (failures <= FAILURE_LINES)
                $display("failure %0t ps %s: %s = %0d, model %0d", $realtime, section, name, found, expected);
        end
    endtask

    task automatic compare_fields();
        compare("TRIM", TRIM, model_trim);
        compare("TEST", {4'b0, TEST}, {4'b0, model_test});
    endtask

    task automatic compare_sdo();
        compare("SDO", {4'b0, SDO}, {4'b0, model_sdo});
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    function automatic logic [15:0] command(input logic [7:0] key, input logic [1:0] reserved,
                                            input logic test, input logic [4:0] trim);
        return {key, test, reserved, trim};
    endfunction

    function automatic logic [63:0] lowest(input logic [63:0] bits, input int length);
        return length < 64 ? bits & ((64'd1 << length) - 1) : bits;
    endfunction

    function automatic logic [15:0] good(input logic test, input logic [4:0] trim);
        return command(KEY, 2'b00, test, trim);
    endfunction

    task automatic pulse_reset();
        RST_N = 1'b0;
        #(SETTLE);
        compare_fields();
        #(PERIOD - SETTLE);
        RST_N = 1'b1;
        #(SETTLE);
        compare_fields();
        compare_sdo();
    endtask

    // SPI mode 0, MSB first. SDI changes on SCK falling edges, and SDO is
    // compared just before each SCK rising edge, where the master samples it.
    // A reset at bit N is pulsed after the Nth falling edge.
    task automatic send(input logic [63:0] bits, input int length, input int reset_at = NO_RESET,
                        input realtime gap = PERIOD);
        CSB = 1'b0;
        SDI = length > 0 ? bits[length - 1] : 1'b0;
        for (int index = 0; index < length; index++) begin
            if (index == reset_at)
                pulse_reset();
            #(HALF);
            compare_sdo();
            SCK = 1'b1;
            #(HALF);
            SCK = 1'b0;
            SDI = index + 1 < length ? bits[length - 2 - index] : 1'b0;
        end
        if (reset_at == length)
            pulse_reset();
        #(HALF);

        CSB = 1'b1;
        #(SETTLE);
        compare_fields();
        compare_sdo();
        #(gap - SETTLE);
    endtask

    task automatic send_directed(input logic [63:0] bits, input int length, input int reset_at = NO_RESET,
                                 input realtime gap = PERIOD);
        send(bits, length, reset_at, gap);
        directed++;
    endtask

    task automatic send_word(input logic [15:0] word, input realtime gap = PERIOD);
        send_directed(64'(word), 16, NO_RESET, gap);
    endtask

    // ------------------------------------------------------------------------
    // Directed frames
    // ------------------------------------------------------------------------

    task automatic power_up();
        section = "power-up";
        RST_N = 1'b0;
        CSB   = 1'b1;
        SCK   = 1'b0;
        SDI   = 1'b0;
        #(PERIOD);
        compare_fields();
        compare_sdo();
        RST_N = 1'b1;
        #(PERIOD);
        compare_fields();
        compare_sdo();
    endtask

    // A short frame follows a primer carrying the rest of a good word, and a
    // long frame ends in a good word, so only the length rule rejects them.
    task automatic one_length(input int length);
        logic [15:0] word;

        word = good(length[0], 5'(length + 7));
        if (length == 0) begin
            send_word(good(1'b1, 5'd3));
            send_directed('0, 0);
        end else if (length < 16) begin
            send_directed(64'(word >> length), 16 - length);
            send_directed(lowest(64'(word), length), length);
        end else if (length == 16) begin
            send_word(word);
        end else begin
            send_directed(lowest({48'h96C3_5A3C_F00F, word}, length), length);
        end
        send_word(good(1'b0, 5'(31 - length)));
    endtask

    // Frames of 48 and 64 bits catch a bit count that wraps instead of
    // saturating.
    task automatic lengths();
        int longer [5] = '{40, 47, 48, 49, 64};

        section = "lengths";
        for (int length = 0; length <= 32; length++)
            one_length(length);
        foreach (longer[index])
            one_length(longer[index]);
    endtask

    task automatic keys();
        logic [7:0] wrong [11] = '{8'hA4, 8'hA7, 8'hA1, 8'hAD, 8'hB5, 8'h85, 8'hE5, 8'h25,
                                   8'h00, 8'hFF, 8'h5A};

        // each key bit flipped alone, then three others
        section = "keys";
        foreach (wrong[index]) begin
            send_word(good(1'b0, 5'(index)));
            send_word(command(wrong[index], 2'b00, 1'b1, 5'(~index)));
        end
    endtask

    task automatic reserved_bits();
        section = "reserved bits";
        for (int reserved = 1; reserved < 4; reserved++) begin
            send_word(good(1'b0, 5'd9));
            send_word(command(KEY, 2'(reserved), 1'b1, 5'd22));
            send_word(command(KEY, 2'(reserved), 1'b0, 5'd9));
        end
    endtask

    // TEST and TRIM are swept so that each frame moves every field bit it
    // can, and the next frame reads the word back on SDO.
    task automatic fields();
        section = "fields";
        for (int trim = 0; trim < 32; trim++) begin
            send_word(good(1'b1, 5'(trim)));
            send_word(good(1'b0, 5'(~trim)));
        end
        send_word(good(1'b0, 5'd0));
        send_word(good(1'b1, 5'd31));

        // last word read back past its sixteenth bit
        send_directed('0, 18);
    endtask

    task automatic resets();
        int positions [8] = '{0, 1, 7, 8, 15, 16, 17, 24};

        section = "reset in frame";
        foreach (positions[index]) begin
            send_word(good(1'b1, 5'(index + 1)));
            send_directed({32'h0, good(1'b1, 5'd30), good(1'b1, 5'd29)}, 32, positions[index]);
            send_word(good(1'b1, 5'(index + 11)));
        end

        // Bits clocked after the release start a new frame
        section = "reset, then a whole frame";
        send_word(good(1'b1, 5'd5));
        send_directed({44'h0, 4'b1011, good(1'b1, 5'd27)}, 20, 4);
        send_word(good(1'b0, 5'd6));
        send_directed({44'h0, 4'b1011, good(1'b1, 5'd27)}, 20, 3);
        send_directed({44'h0, 4'b1011, good(1'b1, 5'd27)}, 20, 5);

        section = "reset between frames";
        send_word(good(1'b1, 5'd0));
        pulse_reset();
        #(PERIOD);
        send_directed('0, 0);
        send_word(good(1'b1, 5'd1));
        pulse_reset();
        #(PERIOD);
        send_word(good(1'b0, 5'd2));
    endtask

    task automatic back_to_back();
        section = "back to back";
        for (int index = 0; index < 16; index++) begin
            send_word(good(index[0], 5'(3 * index)), HALF);
            send_word(command(KEY, 2'(index), index[1], 5'(index)), HALF);
            send_directed(64'(good(index[1], 5'(7 * index))), 15 + index[0] * 2, NO_RESET, HALF);
        end
    endtask

    // ------------------------------------------------------------------------
    // Random frames
    // ------------------------------------------------------------------------

    // Three frames in four are 16 bits long, and most keys and reserved bits
    // are right, so that most frames are applied.
    task automatic random_frames();
        int          length;
        int          reset_at;
        logic [7:0]  key;
        logic [1:0]  reserved;
        logic [15:0] word;
        logic [63:0] bits;
        realtime     gap;

        section = "random";
        for (int frame = 0; frame < RANDOM_FRAMES; frame++) begin
            length   = draw(4) != 0 ? 16 : draw(33);
            key      = draw(8) != 0 ? KEY : 8'(draw(256));
            reserved = draw(8) != 0 ? 2'b00 : 2'(draw(4));
            word     = command(key, reserved, 1'(draw(2)), 5'(draw(32)));
            bits     = lowest({16'(draw(65536)), word}, length);
            reset_at = draw(64) == 0 ? draw(length + 1) : NO_RESET;
            gap      = draw(4) == 0 ? HALF : PERIOD * (1 + draw(3));
            send(bits, length, reset_at, gap);
            random++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "sortail_ctrl_tb: simulated time limit of %0t ps reached", $realtime);
    end

    initial begin
        power_up();
        lengths();
        keys();
        reserved_bits();
        fields();
        resets();
        back_to_back();
        random_frames();

        $display("summary sortail_ctrl_tb checks=%0d failures=%0d directed=%0d random=%0d applied=%0d",
                 checks, failures, directed, random, model.applied);
        $finish;
    end

endmodule
