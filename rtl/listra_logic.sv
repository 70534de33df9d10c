// The logic of LISTRA turns the bank 0 taps and the latch snapshots of a start and a stop
// edge into the interval in 62.5 ps steps. A free-running 8-bit counter is captured on both
// edges of clk_ref when each tap is first seen, the bank 0 fine code picks the capture that
// lies far from the edge, and two periods after the stop the banks are decoded. A pipeline of
// one addition a period then forms the coarse count and the fine sum and adds them.
// Then arm falls to clear both catches, rises again once the taps are low, and a period later
// done (or overflow, when the interval does not fit in 14 bits, about 255 periods) is asserted
// together with ready, so a start sent right after done or ready is timed. done and code hold
// until the next start is seen, and with raw high code carries the bank 0 fine codes of the
// start (bits 3:0) and the stop (bits 7:4) for the production histogram. After reset, arm
// stays low for a start-up wait of 16 periods and until both taps have read low twice in a row.
`timescale 1ns / 1ps

module listra_logic (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        raw,
    input  logic        start_tap,
    input  logic        stop_tap,
    input  logic [63:0] start_q,
    input  logic [63:0] stop_q,
    output logic        arm,
    output logic [13:0] code,
    output logic        done,
    output logic        overflow,
    output logic        ready
);

    // Beyond 257 periods the code is out of range whatever the fine codes say
    localparam logic [8:0] PeriodLimit = 9'd260;

    typedef enum logic [3:0] {
        STARTUP,
        CLEAR,
        SETTLE,
        IDLE,
        TIMING,
        WAIT,
        SELECT,
        DIFFERENCE,
        ERROR,
        INTERVAL,
        CARRY,
        RESULT
    } state_t;

    state_t state;
    logic       wait_count, quiet, startup_over;
    logic [8:0] periods;
    logic [7:0] count;
    logic       timed_out, busy;

    logic       start_sync, stop_sync, start_clear, stop_clear, start_load, stop_load;
    logic [7:0] start_rise, start_fall, stop_rise, stop_fall;
    logic [7:0] start_fall_less, stop_fall_less;
    logic       capture_enable, capture_clock, timer_clock;
    logic       fine_clock, difference_clock, result_clock;

    logic [3:0] start_decoded [4];
    logic [3:0] stop_decoded [4];
    logic [3:0] start_base, stop_base;
    logic [3:0] start_step [1:3];
    logic [3:0] stop_step [1:3];

    logic [7:0] start_coarse, stop_coarse, wrapped;
    logic [8:0] error;
    logic signed [4:0] base_difference;
    logic signed [4:0] step_difference [1:3];
    logic signed [7:0] fine_pair [2];
    logic signed [7:0] fine_difference;
    logic signed [2:0] wraps;
    logic signed [11:0] partial;
    logic signed [16:0] interval;

    logic result_done, result_overflow, in_range;

    // Period counter
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) count <= 8'd0;
        else count <= count + 8'd1;
    end

    // The period counter also times the start-up wait of 16 periods
    assign startup_over = |count[7:4];

    // Tap captures
    listra_edge_capture start_capture (
        .clk_ref,
        .load_clock(capture_clock),
        .rst_n,
        .tap(start_tap),
        .count,
        .sync(start_sync),
        .clear(start_clear),
        .load(start_load),
        .rise_count(start_rise),
        .fall_count(start_fall)
    );

    listra_edge_capture stop_capture (
        .clk_ref,
        .load_clock(capture_clock),
        .rst_n,
        .tap(stop_tap),
        .count,
        .sync(stop_sync),
        .clear(stop_clear),
        .load(stop_load),
        .rise_count(stop_rise),
        .fall_count(stop_fall)
    );

    // Clock gates
    // The period timer runs while the start is held, the count registers pulse
    // once for each capture, and the pipeline runs while busy. Each gate's clock
    // pin sits ahead of the flops' clock tree, so every enable comes straight
    // from flops. The pipeline has three gates of about 40 flops, which keeps
    // each gated tree shallow and so the delay that the tree builder adds ahead
    // of the capture flops to balance them.
    assign capture_enable = start_load | stop_load;

    listra_clock_gate timer_gate (.clock(clk_ref), .enable(start_sync), .gated(timer_clock));
    listra_clock_gate capture_gate (.clock(clk_ref), .enable(capture_enable), .gated(capture_clock));
    listra_clock_gate fine_gate (.clock(clk_ref), .enable(busy), .gated(fine_clock));
    listra_clock_gate difference_gate (.clock(clk_ref), .enable(busy), .gated(difference_clock));
    listra_clock_gate result_gate (.clock(clk_ref), .enable(busy), .gated(result_clock));

    // Bank decoders
    for (genvar bank = 0; bank < 4; bank++) begin : decode
        listra_thermo_decode start_decode (
            .levels(start_q[16 * bank +: 16]),
            .fine(start_decoded[bank])
        );
        listra_thermo_decode stop_decode (
            .levels(stop_q[16 * bank +: 16]),
            .fine(stop_decoded[bank])
        );
    end

    // Coarse count of an edge. Fine codes 0 to 3 lie near the rising edge of
    // clk_ref and 12 to 15 just before it, so these take the falling capture,
    // which reads one period more for 12 to 15. The falling capture less one
    // is formed a stage ahead, since the decrement and the choice together
    // miss the period at the slow corner.
    function automatic logic [7:0] coarse_count(input logic [3:0] fine0, input logic [7:0] rise,
                                                input logic [7:0] fall, input logic [7:0] fall_less);
        case (fine0[3:2])
            2'b00:   return fall;
            2'b11:   return fall_less;
            default: return rise;
        endcase
    endfunction

    // Period timer
    always_ff @(posedge timer_clock or negedge rst_n) begin
        if (!rst_n) periods <= 9'd0;
        else if (state == TIMING && !stop_sync) periods <= periods + 9'd1;
        else if (state == SETTLE || state == IDLE) periods <= 9'd1;
    end

    // Conversion pipeline
    // The stages load on every pulse while busy and hold one addition each.
    // Their inputs stand still from the end of WAIT, when the latches have
    // settled and both captures have loaded, until arm falls in RESULT, so every
    // stage is right by the time RESULT reads it. The fine sum of an edge is
    // 4 F_0 plus the three bank steps, so the two edges are taken apart bank by
    // bank.
    always_ff @(posedge fine_clock or negedge rst_n) begin
        if (!rst_n) begin
            start_base      <= 4'd0;
            stop_base       <= 4'd0;
            start_fall_less <= 8'd0;
            stop_fall_less  <= 8'd0;
            start_coarse    <= 8'd0;
            stop_coarse     <= 8'd0;
            for (int bank = 1; bank < 4; bank++) begin
                start_step[bank] <= 4'd0;
                stop_step[bank]  <= 4'd0;
            end
        end else begin
            start_base      <= start_decoded[0];
            stop_base       <= stop_decoded[0];
            start_fall_less <= start_fall - 8'd1;
            stop_fall_less  <= stop_fall - 8'd1;
            start_coarse    <= coarse_count(start_base, start_rise, start_fall, start_fall_less);
            stop_coarse     <= coarse_count(stop_base, stop_rise, stop_fall, stop_fall_less);
            for (int bank = 1; bank < 4; bank++) begin
                start_step[bank] <= start_decoded[bank] - start_decoded[0];
                stop_step[bank]  <= stop_decoded[bank] - stop_decoded[0];
            end
        end
    end

    // The 8-bit difference of the counts wraps at 256 periods. Its distance
    // from the period timer is small, and its sign and borrow say how many
    // times 256 to add (wraps).
    always_ff @(posedge difference_clock or negedge rst_n) begin
        if (!rst_n) begin
            base_difference <= 5'sd0;
            wrapped         <= 8'd0;
            error           <= 9'd0;
            fine_pair[0]    <= 8'sd0;
            fine_pair[1]    <= 8'sd0;
            fine_difference <= 8'sd0;
            for (int bank = 1; bank < 4; bank++) step_difference[bank] <= 5'sd0;
        end else begin
            base_difference <= $signed({1'b0, stop_base}) - $signed({1'b0, start_base});
            // A 4-bit step read as signed is the circular one, -8 to 7
            for (int bank = 1; bank < 4; bank++) begin
                step_difference[bank] <= $signed(stop_step[bank]) - $signed(start_step[bank]);
            end
            wrapped         <= stop_coarse - start_coarse;
            error           <= {1'b0, wrapped} - {1'b0, periods[7:0]};
            fine_pair[0]    <= $signed({base_difference, 2'b00}) + step_difference[1];
            fine_pair[1]    <= step_difference[2] + step_difference[3];
            fine_difference <= fine_pair[0] + fine_pair[1];
        end
    end

    // The interval is 16384 wraps + 64 wrapped + fine_difference, and it fits
    // the code when its bits above 13 are zero. It takes two periods, since the
    // whole addition misses the period at the slow corner. partial adds the
    // fine difference to the low four bits of wrapped, and interval then adds
    // wraps and the high four bits.
    assign in_range = interval[16:14] == 3'b000;

    always_ff @(posedge result_clock or negedge rst_n) begin
        if (!rst_n) begin
            wraps    <= 3'sd0;
            partial  <= 12'sd0;
            interval <= 17'sd0;
            code     <= 14'd0;
        end else begin
            wraps    <= $signed({2'b00, periods[8]}) + $signed({2'b00, error[8]})
                      - $signed({2'b00, error[7]});
            partial  <= $signed({2'b00, wrapped[3:0], 6'b000000}) + fine_difference;
            interval <= $signed({wraps, wrapped[7:4], 10'b0000000000}) + partial;
            if (state == RESULT) begin
                if (timed_out) code <= 14'h3fff;
                else if (raw) code <= {6'd0, stop_base, start_base};
                else if (!in_range) code <= 14'h3fff;
                else code <= interval[13:0];
            end
        end
    end

    // Control
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state           <= STARTUP;
            wait_count      <= 1'b0;
            quiet           <= 1'b0;
            busy            <= 1'b0;
            timed_out       <= 1'b0;
            arm             <= 1'b0;
            ready           <= 1'b0;
            done            <= 1'b0;
            overflow        <= 1'b0;
            result_done     <= 1'b0;
            result_overflow <= 1'b0;
        end else begin
            quiet <= start_clear & stop_clear;

            case (state)
                // The stagger chains can pulse both taps while the supply
                // settles, even with arm low. Arm only after the start-up wait
                // and once both captures have read clear on two edges in a row.
                STARTUP: begin
                    if (startup_over && quiet && start_clear && stop_clear) begin
                        arm        <= 1'b1;
                        wait_count <= 1'b0;
                        state      <= SETTLE;
                    end
                end

                CLEAR: begin
                    if (start_clear && stop_clear) begin
                        arm        <= 1'b1;
                        wait_count <= 1'b0;
                        state      <= SETTLE;
                    end
                end

                SETTLE: begin
                    wait_count <= 1'b1;
                    if (start_sync) begin
                        state <= TIMING;
                    end else if (wait_count) begin
                        ready    <= 1'b1;
                        done     <= result_done;
                        overflow <= result_overflow;
                        state    <= IDLE;
                    end
                end

                IDLE: begin
                    if (start_sync) begin
                        ready    <= 1'b0;
                        done     <= 1'b0;
                        overflow <= 1'b0;
                        state    <= TIMING;
                    end
                end

                TIMING: begin
                    result_done     <= 1'b0;
                    result_overflow <= 1'b0;
                    timed_out       <= 1'b0;
                    if (stop_sync) begin
                        wait_count <= 1'b0;
                        state      <= WAIT;
                    end else if (periods == PeriodLimit) begin
                        timed_out <= 1'b1;
                        busy      <= 1'b1;
                        state     <= RESULT;
                    end
                end

                // busy opens the result clock for the load at the end of WAIT
                WAIT: begin
                    wait_count <= 1'b1;
                    busy       <= 1'b1;
                    if (wait_count) state <= SELECT;
                end

                SELECT:     state <= DIFFERENCE;
                DIFFERENCE: state <= ERROR;
                ERROR:      state <= INTERVAL;
                INTERVAL:   state <= CARRY;
                CARRY:      state <= RESULT;

                RESULT: begin
                    if (timed_out) begin
                        result_overflow <= 1'b1;
                    end else if (raw) begin
                        result_done <= 1'b1;
                    end else if (!in_range) begin
                        result_overflow <= 1'b1;
                    end else begin
                        result_done <= 1'b1;
                    end
                    busy  <= 1'b0;
                    arm   <= 1'b0;
                    state <= CLEAR;
                end

                default: state <= CLEAR;
            endcase
        end
    end

endmodule
