`timescale 1ns / 1ps

module test_mode_tb;

    localparam real TCK_PERIOD = 1000.0;
    localparam int BITS = 8;
    localparam int RESET_PERIODS = 6;
    localparam int FRAME_SAMPLES = 175;

    logic test, tck, sense, tdo;
    logic stop_sense;
    int failures;
    int case_number;

    test_mode dut (.test(test), .tck(tck), .sense(sense), .tdo(tdo));
    test_mode_model #(.TCK_PERIOD(TCK_PERIOD), .BITS(BITS)) model (.test(test), .tck(tck), .sense(sense));

    initial tck = 1'b0;
    always #(TCK_PERIOD / 2) tck = ~tck;

    task automatic fail(input string what);
        failures++;
        $display("  case %0d failed: %s", case_number, what);
    endtask

    // a period of 0 holds SENSE low
    // jitter is the largest change of one period, as a share of it
    task automatic drive_sense(input real period, input real duty, input real first_rise,
                               input real jitter, inout integer seed);
        real length;
        sense = 1'b0;
        if (period == 0.0) begin
            wait (stop_sense);
        end else begin
            #(first_rise - $realtime);
            while (!stop_sense) begin
                length = period * (1.0 + jitter * $itor($random(seed)) / 2147483648.0);
                sense = 1'b1;
                #(duty * length);
                sense = 1'b0;
                #((1.0 - duty) * length);
            end
        end
    endtask

    // With tck_first set, a TEST rise in the same step as a TCK edge comes after the
    // flip-flops have taken that edge, which is the other order a tie can resolve to.
    task automatic run_case(input real frequency_khz, input real duty, input real phase,
                            input real offset, input bit tck_first, input real jitter, input integer seed);
        real edge_time, test_time, first_rise, seen, period;
        logic [FRAME_SAMPLES-1:0] samples;
        int start;
        bit reset_low;

        case_number++;
        period = frequency_khz > 0.0 ? 1.0e6 / frequency_khz : 0.0;
        stop_sense = 1'b0;

        @(negedge tck);
        edge_time = $realtime + RESET_PERIODS * TCK_PERIOD + TCK_PERIOD / 2;
        test_time = edge_time + offset;
        first_rise = edge_time + phase * period;
        if (period > 0.0) begin
            while (first_rise - period > $realtime) first_rise -= period;
        end

        fork
            drive_sense(period, duty, first_rise, jitter, seed);
            begin
                // reset
                reset_low = 1'b1;
                repeat (RESET_PERIODS) begin
                    @(negedge tck);
                    if (tdo !== 1'b0) reset_low = 1'b0;
                end
                #(test_time - $realtime);
                if (tck_first) #0;
                test = 1'b1;

                // frame, sampled on falling edges like the transistor bench
                start = -1;
                seen = -1.0;
                for (int index = 0; index < FRAME_SAMPLES; index++) begin
                    @(negedge tck);
                    samples[index] = tdo;
                    if (start < 0 && tdo === 1'b1) begin
                        start = index;
                        seen = $realtime;
                    end
                end
                stop_sense = 1'b1;
            end
        join

        check_frame(frequency_khz, duty, phase, offset, tck_first, jitter, reset_low, start, seen, samples);
        test = 1'b0;
    endtask

    // the model forgets the measurement when TEST falls, so the frame is judged before that
    task automatic check_frame(input real frequency_khz, input real duty, input real phase,
                               input real offset, input bit tck_first, input real jitter, input bit reset_low,
                               input int start, input real seen, input logic [FRAME_SAMPLES-1:0] samples);
        real open, first, second;
        logic [BITS-1:0] word;
        int least, most, candidates, distance;
        bit quiet_before, quiet_after, known;
        string opened;

        if (!reset_low) fail("tdo not low while test was low");

        if (start < 0 || start + BITS >= FRAME_SAMPLES) begin
            fail("no start bit on tdo");
            $display("case %0d: %.1f kHz, duty %.0f %%, test %+.0f ns%0s: no frame", case_number,
                     frequency_khz, 100.0 * duty, offset, tck_first ? " after tck" : "");
            return;
        end

        quiet_before = 1'b1;
        for (int index = 0; index < start; index++) begin
            if (samples[index] !== 1'b0) quiet_before = 1'b0;
        end
        if (!quiet_before) fail("tdo not low before the start bit");

        known = 1'b1;
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            word[BITS - 1 - bit_index] = samples[start + 1 + bit_index];
            if (samples[start + 1 + bit_index] !== 1'b0 && samples[start + 1 + bit_index] !== 1'b1) known = 1'b0;
        end
        if (!known) fail("unknown bit in the frame");

        quiet_after = 1'b1;
        for (int index = start + BITS + 1; index < FRAME_SAMPLES; index++) begin
            if (samples[index] !== 1'b0) quiet_after = 1'b0;
        end
        if (!quiet_after) fail("tdo not low after the frame");

        // the frame's position gives the TCK edge that opened the window
        model.openings(candidates, first, second);
        open = model.opening_of(seen);
        if (candidates == 0) begin
            fail("model saw no tck edge after the test rise");
            open = first;
            opened = "nowhere";
        end else if (open > first - 0.0005 && open < first + 0.0005) begin
            opened = "first edge";
        end else if (candidates == 2 && open > second - 0.0005 && open < second + 0.0005) begin
            opened = "second edge";
        end else begin
            distance = (open < 0.0) ? 0 : $rtoi((first - open) / TCK_PERIOD + 0.5);
            fail($sformatf("window opened %0d tck periods off the model's edge", distance));
            open = first;
            opened = "wrong edge";
        end

        model.expected(open, least, most);
        if (!known || word < least || word > most) begin
            fail($sformatf("count %0d outside %0d to %0d", word, least, most));
        end

        $display("case %0d: %.1f kHz, duty %.0f %%, phase %.2f, jitter %.0f %%, test %+.0f ns%0s, %s: count %0d, expected %0d to %0d",
                 case_number, frequency_khz, 100.0 * duty, phase, 100.0 * jitter, offset,
                 tck_first ? " after tck" : "", opened, word, least, most);
    endtask

    real frequencies [10] = '{200.0, 259.0, 300.0, 353.0, 420.0, 480.0, 481.0, 650.0, 1990.0, 3000.0};
    real duties [3] = '{0.5, 0.1, 0.9};
    real phases [4] = '{0.0, 0.37, 0.81, 0.5};
    real offsets [4] = '{-1.0, 0.0, 0.0, 1.0};
    bit tck_order [4] = '{1'b0, 1'b0, 1'b1, 1'b0};

    initial begin
        failures = 0;
        case_number = 0;
        sense = 1'b0;
        stop_sense = 1'b0;
        test = 1'b0;

        // frequency, duty and phase against each TEST timing
        foreach (frequencies[f]) begin
            foreach (offsets[o]) begin
                run_case(frequencies[f], duties[(f + o) % 3], phases[(f + 2 * o) % 4], offsets[o], tck_order[o], 0.0, 1);
            end
        end

        // SENSE edges on TCK's rising edges, so that both ends of the window tie
        run_case(1000.0, 0.5, 0.0, 0.0, 1'b0, 0.0, 1);
        run_case(1000.0, 0.5, 0.0, 0.0, 1'b1, 0.0, 1);
        run_case(500.0, 0.3, 0.0, -1.0, 1'b0, 0.0, 1);
        run_case(250.0, 0.7, 0.0, -1.0, 1'b0, 0.0, 1);

        // random periods, fixed seeds
        run_case(353.0, 0.5, 0.2, -1.0, 1'b0, 0.05, 11);
        run_case(290.0, 0.2, 0.6, 0.0, 1'b1, 0.05, 23);
        run_case(430.0, 0.8, 0.9, 1.0, 1'b0, 0.05, 37);

        // SENSE stopped, and one edge past full scale
        run_case(0.0, 0.5, 0.0, 0.0, 1'b0, 0.0, 1);
        run_case(2000.0, 0.5, 0.5, 0.0, 1'b1, 0.0, 1);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
