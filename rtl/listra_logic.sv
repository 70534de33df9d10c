// The logic of LISTRA turns the bank 0 taps and the latch snapshots of a start and a stop
// edge into the interval in 62.5 ps steps. A free-running 8-bit counter is captured on both
// edges of clk_ref when each tap is first seen, the bank 0 fine code picks the capture that
// lies far from the edge, and two periods after the stop the four banks of each edge are
// decoded and summed with 64 steps for every period between the two captures.
// Then arm falls to clear both catches, rises again once the taps are low, and a period later
// done (or overflow, when the interval does not fit in 14 bits, about 255 periods) is asserted
// together with ready, so a start sent right after done or ready is timed. done and code hold
// until the next start is seen, and with raw high code carries the bank 0 fine codes of the
// start (bits 3:0) and the stop (bits 7:4) for the production histogram.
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

    typedef enum logic [2:0] {
        CLEAR,
        SETTLE,
        IDLE,
        TIMING,
        WAIT,
        SUM,
        RESULT
    } state_t;

    state_t state;
    logic       wait_count;
    logic [8:0] periods;
    logic [7:0] count;

    logic       start_seen, stop_seen;
    logic       start_sync, stop_sync;
    logic [7:0] start_rise, start_fall, stop_rise, stop_fall;

    logic [3:0] start_decoded [4];
    logic [3:0] stop_decoded [4];
    logic [3:0] start_fine [4];
    logic [3:0] stop_fine [4];

    logic signed [7:0] start_sum, stop_sum;
    logic signed [7:0] start_total, stop_total;
    logic signed [9:0] coarse;
    logic signed [16:0] interval;
    logic [7:0] start_coarse, stop_coarse, wrapped;
    logic signed [7:0] coarse_error;

    logic result_done, result_overflow;

    // Period counter
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) count <= 8'd0;
        else count <= count + 8'd1;
    end

    // Tap captures
    listra_edge_capture start_capture (
        .clk_ref,
        .rst_n,
        .tap(start_tap),
        .count,
        .seen(start_seen),
        .rise_count(start_rise),
        .fall_count(start_fall)
    );

    listra_edge_capture stop_capture (
        .clk_ref,
        .rst_n,
        .tap(stop_tap),
        .count,
        .seen(stop_seen),
        .rise_count(stop_rise),
        .fall_count(stop_fall)
    );

    // The control takes the taps through a second flop. The first one may be
    // metastable, and only the captures read it.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 1'b0;
            stop_sync  <= 1'b0;
        end else begin
            start_sync <= start_seen;
            stop_sync  <= stop_seen;
        end
    end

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

    listra_fine_sum start_adder (
        .fine0(start_fine[0]),
        .fine1(start_fine[1]),
        .fine2(start_fine[2]),
        .fine3(start_fine[3]),
        .sum(start_sum)
    );

    listra_fine_sum stop_adder (
        .fine0(stop_fine[0]),
        .fine1(stop_fine[1]),
        .fine2(stop_fine[2]),
        .fine3(stop_fine[3]),
        .sum(stop_sum)
    );

    // Coarse count of an edge. Fine codes 0 to 3 lie near the rising edge of
    // clk_ref and 12 to 15 just before it, so these take the falling capture,
    // which reads one period more for 12 to 15.
    function automatic logic [7:0] coarse_count(input logic [3:0] fine0, input logic [7:0] rise,
                                                input logic [7:0] fall);
        case (fine0[3:2])
            2'b00:   return fall;
            2'b11:   return fall - 8'd1;
            default: return rise;
        endcase
    endfunction

    assign start_coarse = coarse_count(start_fine[0], start_rise, start_fall);
    assign stop_coarse  = coarse_count(stop_fine[0], stop_rise, stop_fall);

    // The 8-bit difference wraps at 256 periods. The period timer is close
    // to it, so it supplies the missing bit.
    assign wrapped      = stop_coarse - start_coarse;
    assign coarse_error = $signed(wrapped - periods[7:0]);

    assign interval = $signed({coarse, 6'b000000}) + stop_total - start_total;

    // Control
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state           <= CLEAR;
            wait_count      <= 1'b0;
            periods         <= 9'd0;
            arm             <= 1'b0;
            ready           <= 1'b0;
            done            <= 1'b0;
            overflow        <= 1'b0;
            code            <= 14'd0;
            result_done     <= 1'b0;
            result_overflow <= 1'b0;
            coarse          <= 10'sd0;
            start_total     <= 8'sd0;
            stop_total      <= 8'sd0;
            for (int bank = 0; bank < 4; bank++) begin
                start_fine[bank] <= 4'd0;
                stop_fine[bank]  <= 4'd0;
            end
        end else begin
            case (state)
                CLEAR: begin
                    if (!start_sync && !stop_sync && !start_seen && !stop_seen) begin
                        arm        <= 1'b1;
                        wait_count <= 1'b0;
                        state      <= SETTLE;
                    end
                end

                SETTLE: begin
                    wait_count <= 1'b1;
                    if (start_sync) begin
                        periods <= 9'd1;
                        state   <= TIMING;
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
                        periods  <= 9'd1;
                        state    <= TIMING;
                    end
                end

                TIMING: begin
                    result_done     <= 1'b0;
                    result_overflow <= 1'b0;
                    if (stop_sync) begin
                        wait_count <= 1'b0;
                        state      <= WAIT;
                    end else if (periods == PeriodLimit) begin
                        result_overflow <= 1'b1;
                        code            <= 14'h3fff;
                        arm             <= 1'b0;
                        state           <= CLEAR;
                    end else begin
                        periods <= periods + 9'd1;
                    end
                end

                // Latches are read two periods after the stop tap
                WAIT: begin
                    wait_count <= 1'b1;
                    if (wait_count) begin
                        for (int bank = 0; bank < 4; bank++) begin
                            start_fine[bank] <= start_decoded[bank];
                            stop_fine[bank]  <= stop_decoded[bank];
                        end
                        state      <= SUM;
                    end
                end

                SUM: begin
                    start_total <= start_sum;
                    stop_total  <= stop_sum;
                    coarse      <= $signed({1'b0, periods}) + coarse_error;
                    state       <= RESULT;
                end

                RESULT: begin
                    if (raw) begin
                        code        <= {6'd0, stop_fine[0], start_fine[0]};
                        result_done <= 1'b1;
                    end else if (interval < 0 || interval > 17'sd16383) begin
                        code            <= 14'h3fff;
                        result_overflow <= 1'b1;
                    end else begin
                        code        <= interval[13:0];
                        result_done <= 1'b1;
                    end
                    arm   <= 1'b0;
                    state <= CLEAR;
                end

                default: state <= CLEAR;
            endcase
        end
    end

endmodule
