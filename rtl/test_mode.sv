module test_mode (
    input  logic test,
    input  logic tck,
    input  logic sense,
    output logic tdo
);

    localparam int WINDOW = 128;
    localparam int SETTLE = 16;
    localparam int BITS = 8;

    localparam logic [7:0] LAST_TICK = 8'(WINDOW - 1);
    localparam logic [7:0] LOAD_TICK = 8'(WINDOW + SETTLE - 1);
    localparam logic [7:0] SHIFT_TICK = 8'(WINDOW + SETTLE);

    logic window, closed;
    logic [7:0] ticks;
    logic [BITS:0] frame;

    logic enable_meta, enable;
    logic [BITS-1:0] count;

    // TEST low holds every flip-flop of both domains in reset, with TDO low.

    // tester clock domain
    // Only the window flop leaves reset on the first TCK edge, so a TEST rise
    // inside that edge's recovery time can at worst open the window one period late.
    always_ff @(posedge tck or negedge test) begin
        if (!test) begin
            window <= 1'b0;
            closed <= 1'b0;
            ticks <= '0;
            frame <= '0;
            tdo <= 1'b0;
        end else if (!window && !closed) begin
            window <= 1'b1;
        end else begin
            if (ticks != SHIFT_TICK) begin
                ticks <= ticks + 8'd1;
            end

            if (ticks == LAST_TICK) begin
                window <= 1'b0;
                closed <= 1'b1;
            end

            // count is taken across domains without a synchroniser. It stops two SENSE
            // edges after the close (7.7 us at 260 kHz), well before this load 16 us after it.
            if (ticks == LOAD_TICK) begin
                frame <= {1'b1, count};
            end

            // start bit, then MSB first
            // The zeros shifted in keep TDO low after the frame.
            if (ticks == SHIFT_TICK) begin
                tdo <= frame[BITS];
                frame <= {frame[BITS-1:0], 1'b0};
            end
        end
    end

    // sensed output domain
    // The window flag reaches the counter through two SENSE flip-flops, so the
    // count is exact to one edge at each end of the window. Above 255 edges the
    // count holds at 255 and reads as full scale.
    always_ff @(posedge sense or negedge test) begin
        if (!test) begin
            enable_meta <= 1'b0;
            enable <= 1'b0;
            count <= '0;
        end else begin
            enable_meta <= window;
            enable <= enable_meta;
            if (enable && count != '1) begin
                count <= count + 1'b1;
            end
        end
    end

endmodule
