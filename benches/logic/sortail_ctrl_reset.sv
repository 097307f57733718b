// ============================================================================
// sortail_ctrl_reset.sv : unknown outputs of the test register after reset
// ============================================================================

`timescale 1ns / 1ps

module sortail_ctrl_reset;

    localparam realtime PERIOD        = 4.0;        // rated SCK, ns
    localparam realtime HALF          = PERIOD / 2;
    localparam realtime STEP          = 0.25;
    localparam realtime TIME_LIMIT    = 1.0e4;      // 10 us simulated
    localparam int      FAILURE_LINES = 20;
    localparam int      CASES         = 3;

    // ------------------------------------------------------------------------
    // One register for each case
    // ------------------------------------------------------------------------

    // Each case has its own register, so that every case starts from the
    // unknown state of power-up.
    logic       RST_N [CASES];
    logic       CSB   [CASES];
    logic       SCK   [CASES];
    logic       SDI   [CASES];
    logic [4:0] TRIM  [CASES];
    logic       TEST  [CASES];
    logic       SDO   [CASES];
    int         done    = 0;
    int         checks  = 0;
    int         unknown = 0;

    for (genvar index = 0; index < CASES; index++) begin : register
        sortail_ctrl dut (
            .RST_N (RST_N[index]),
            .CSB   (CSB[index]),
            .SCK   (SCK[index]),
            .SDI   (SDI[index]),
            .TRIM  (TRIM[index]),
            .TEST  (TEST[index]),
            .SDO   (SDO[index])
        );
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // An X or Z on any output bit makes the reduction unknown. $isunknown is
    // avoided because Icarus 13 flagged known words of these arrays with it.
    task automatic check(input int index, input string phase);
        logic [6:0] outputs;

        outputs = {TRIM[index], TEST[index], SDO[index]};
        checks++;
        if ((^outputs) === 1'bx) begin
            unknown++;
            if (unknown <= FAILURE_LINES)
                $display("unknown %0t ps case %0d, %s: TRIM = %b, TEST = %b, SDO = %b",
                         $realtime, index, phase, TRIM[index], TEST[index], SDO[index]);
        end
    endtask

    task automatic watch(input int index, input string phase, input realtime span);
        for (realtime elapsed = 0; elapsed < span; elapsed += STEP) begin
            #(STEP);
            check(index, phase);
        end
    endtask

    task automatic idle(input int index);
        CSB[index] = 1'b1;
        SCK[index] = 1'b0;
        SDI[index] = 1'b0;
    endtask

    task automatic clock(input int index, input int edges);
        repeat (edges) begin
            SDI[index] = ~SDI[index];
            #(HALF) SCK[index] = 1'b1;
            #(HALF) SCK[index] = 1'b0;
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // RST_N low from time zero, with edges on every line while it is held.
    // It is driven low by a statement at time zero, an X-to-0 edge that the
    // reset flops see. A declaration that starts it low gives no edge, and
    // the flops then stay unknown in Icarus until an edge reaches them.
    initial begin
        RST_N[0] = 1'b0;
        idle(0);
        watch(0, "held from time zero", 5 * PERIOD);
        CSB[0] = 1'b0;
        fork
            clock(0, 20);
            watch(0, "held, lines toggling", 20 * PERIOD);
        join
        CSB[0] = 1'b1;
        watch(0, "held, after CSB rose", 2 * PERIOD);
        RST_N[0] = 1'b1;
        watch(0, "released, before any frame", 10 * PERIOD);
        done++;
    end

    // A reset pulse after power-up, the lines idle
    initial begin
        RST_N[1] = 1'b1;
        idle(1);
        #(10 * PERIOD);
        RST_N[1] = 1'b0;
        watch(1, "pulse, lines idle", 2 * PERIOD);
        RST_N[1] = 1'b1;
        watch(1, "released, before any frame", 10 * PERIOD);
        CSB[1] = 1'b0;
        watch(1, "CSB low, no SCK edge", 2 * PERIOD);
        CSB[1] = 1'b1;
        watch(1, "after an empty frame", 2 * PERIOD);
        done++;
    end

    // Reset while CSB is low, in a frame begun before any reset
    initial begin
        RST_N[2] = 1'b1;
        idle(2);
        #(2 * PERIOD);
        CSB[2] = 1'b0;
        clock(2, 5);
        RST_N[2] = 1'b0;
        watch(2, "pulse, CSB low", 2 * PERIOD);
        RST_N[2] = 1'b1;
        watch(2, "released, CSB low", 2 * PERIOD);
        fork
            clock(2, 7);
            watch(2, "released, clocking on", 7 * PERIOD);
        join
        #(HALF) CSB[2] = 1'b1;
        watch(2, "after CSB rose", 10 * PERIOD);
        done++;
    end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "sortail_ctrl_reset: simulated time limit of %0t ps reached", $realtime);
    end

    initial begin
        wait (done == CASES);
        $display("summary sortail_ctrl_reset checks=%0d unknown=%0d", checks, unknown);
        $finish;
    end

endmodule
