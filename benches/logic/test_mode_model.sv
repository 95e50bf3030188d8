`timescale 1ns / 1ps

// Reference for the test-mode bench. It records the TCK and SENSE rising edges
// since TEST last fell and is asked about them once the frame is in.
module test_mode_model #(
    parameter real TCK_PERIOD = 1000.0,
    parameter int WINDOW = 128,
    parameter int SETTLE = 16,
    parameter int BITS = 8,
    parameter real SLACK = 1.0
) (
    input logic test,
    input logic tck,
    input logic sense
);

    localparam int FULL = 2 ** BITS - 1;

    // edges from the TCK edge that opens the window to the one that launches the start bit
    localparam int FRAME_DELAY = WINDOW + SETTLE + 1;

    // times within a picosecond are the same simulation step
    localparam real SAME = 0.0005;

    realtime test_rise;
    realtime tck_rises[$];
    realtime sense_rises[$];

    always @(negedge test) begin
        tck_rises.delete();
        sense_rises.delete();
    end

    always @(posedge test) test_rise = $realtime;
    always @(posedge tck) tck_rises.push_back($realtime);
    always @(posedge sense) sense_rises.push_back($realtime);

    // TCK edges that may open the window: the first at or after the TEST rise,
    // and the next one as well when TEST rose in the same step as that edge
    task automatic openings(output int candidates, output real first, output real second);
        candidates = 0;
        first = -1.0;
        second = -1.0;
        for (int index = 0; index < tck_rises.size() && candidates == 0; index++) begin
            if (tck_rises[index] > test_rise - SAME) begin
                candidates = 1;
                first = tck_rises[index];
                if (tck_rises[index] < test_rise + SAME && index + 1 < tck_rises.size()) begin
                    candidates = 2;
                    second = tck_rises[index + 1];
                end
            end
        end
    endtask

    // opening edge implied by a start bit first seen at a given time, or -1
    function automatic real opening_of(input real seen);
        int launch;
        launch = -1;
        for (int index = 0; index < tck_rises.size(); index++) begin
            if (tck_rises[index] < seen - SAME) begin
                launch = index;
            end
        end
        if (launch < FRAME_DELAY) begin
            return -1.0;
        end
        return tck_rises[launch - FRAME_DELAY];
    endfunction

    // Every SENSE edge inside the window must be counted and no other, except
    // one lying within SLACK of either end, which the synchroniser may take to
    // either side. The count holds at full scale.
    task automatic expected(input real open, output int least, output int most);
        real close;
        int clear, tied;
        close = open + WINDOW * TCK_PERIOD;
        clear = 0;
        tied = 0;
        foreach (sense_rises[index]) begin
            if (sense_rises[index] > open + SLACK && sense_rises[index] < close - SLACK) begin
                clear++;
            end else if (sense_rises[index] >= open - SLACK && sense_rises[index] <= close + SLACK) begin
                tied++;
            end
        end
        least = clear < FULL ? clear : FULL;
        most = clear + tied < FULL ? clear + tied : FULL;
    endtask

endmodule
