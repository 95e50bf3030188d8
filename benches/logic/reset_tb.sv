`timescale 1ns / 1ps

// Neither TEST nor any flip-flop is set at time zero, so a flip-flop that TEST
// low does not reach stays X and shows on TDO.
module reset_tb;

    localparam real TCK_PERIOD = 1000.0;
    localparam real SENSE_PERIOD = 2833.0;

    logic test, tck;
    logic sense_running, sense_stopped;
    logic tdo_running, tdo_stopped;
    bit sense_on;
    int unknown;

    test_mode running (.test(test), .tck(tck), .sense(sense_running), .tdo(tdo_running));
    test_mode stopped (.test(test), .tck(tck), .sense(sense_stopped), .tdo(tdo_stopped));

    initial tck = 1'b0;
    always #(TCK_PERIOD / 2) tck = ~tck;

    initial sense_stopped = 1'b0;

    initial sense_running = 1'b0;
    always #(SENSE_PERIOD / 2) if (sense_on) sense_running = ~sense_running;

    // TDO of both instances just after each TCK edge, rising and falling
    task automatic sample(input int periods, input string what);
        int seen, samples;
        seen = 0;
        samples = 0;
        repeat (2 * periods) begin
            @(tck);
            #1;
            if (tdo_running !== 1'b0 && tdo_running !== 1'b1) seen++;
            if (tdo_stopped !== 1'b0 && tdo_stopped !== 1'b1) seen++;
            samples += 2;
        end
        unknown += seen;
        $display("reset test: %0s, %0d samples, %0d unknown", what, samples, seen);
    endtask

    initial begin
        unknown = 0;
        sense_on = 1'b1;

        #3 test = 1'b0;
        sample(40, "test low from start-up, sense running in one copy");

        test = 1'b1;
        sample(175, "first measurement and frame");

        test = 1'b0;
        sample(2, "test low for two periods");

        // low again in the middle of the frame, with SENSE stopped
        test = 1'b1;
        sample(150, "second measurement up to the frame");
        sense_on = 1'b0;
        test = 1'b0;
        sample(40, "test low in the frame, sense stopped");

        test = 1'b1;
        sample(175, "measurement with sense stopped in both copies");
        test = 1'b0;
        sense_on = 1'b1;
        sample(40, "test low, sense running again");

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
