// The logic of LISTRA turns the bank 0 taps and the latch snapshots of a start and a stop
// edge into the interval in 62.5 ps steps. A period timer counts the rising edges of clk_ref
// between the synchronised start and stop taps, and each edge's bank 0 fine code, with the
// falling-edge sample of its tap, corrects that count by a period where the rising sample may
// have fallen either side. While a start is held the banks are decoded on every edge, and on
// the edge where the control sees the stop arm falls, so that the catches clear while a short
// pipeline forms the code. done (or overflow, when the interval does not fit in 14 bits or
// lock was lost) and ready rise together once the catches are armed and empty, and arm and
// ready only while the synchronised locked is high.
`timescale 1ns / 1ps

module listra_logic (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        raw,
    input  logic        locked,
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
        STARTUP,
        CLEAR,
        SETTLE,
        IDLE,
        TIMING
    } state_t;

    state_t state;
    logic       quiet, clear, startup_over, waking;
    logic       locked_seen, locked_sync, lost;
    logic       busy, failed;
    logic [1:0] step;
    logic [8:0] periods;

    logic start_sync, stop_sync, start_clear, stop_clear, start_early, stop_early;
    logic control_clock, timer_clock, start_clock, stop_clock, sum_clock, result_clock, reading;

    logic [3:0] start_decoded [4];
    logic [3:0] stop_decoded [4];
    logic [3:0] start_base, stop_base;
    logic [3:0] start_step [1:3];
    logic [3:0] stop_step [1:3];
    logic signed [7:0] start_head, stop_head;
    logic signed [4:0] start_tail, stop_tail;
    logic signed [1:0] start_correction, stop_correction;
    logic signed [2:0] corrections;
    logic signed [5:0] period_near [4];
    logic [3:0] period_high [3];
    logic [2:0] high_fits;

    logic signed [7:0] start_sum, stop_sum, fine_difference;
    logic signed [5:0] low [4];
    logic [7:0] high_byte [4];
    logic [3:0] high_fits_byte;
    logic [1:0] near;
    logic       fits, result_done, result_overflow;

    // Tap synchronisers
    listra_edge_capture start_capture (
        .clk_ref,
        .sync_clock(control_clock),
        .rst_n,
        .tap(start_tap),
        .sync(start_sync),
        .clear(start_clear),
        .early(start_early)
    );

    listra_edge_capture stop_capture (
        .clk_ref,
        .sync_clock(control_clock),
        .rst_n,
        .tap(stop_tap),
        .sync(stop_sync),
        .clear(stop_clear),
        .early(stop_early)
    );

    assign clear   = start_clear & stop_clear;
    assign reading = state == TIMING && stop_sync;

    // Lock synchroniser
    always_ff @(posedge control_clock or negedge rst_n) begin
        if (!rst_n) begin
            locked_seen <= 1'b0;
            locked_sync <= 1'b0;
        end else begin
            locked_seen <= locked;
            locked_sync <= locked_seen;
        end
    end

    // Clock gates
    // The timer runs while a start is held and during start-up, the snapshot
    // registers load once, on the edge where the control sees the stop, and
    // the pipeline runs while busy. Each gate's clock pin sits ahead of the
    // flops' clock tree, so every enable comes straight from flops. The
    // control and the tap synchronisers' second stages run from a gate that is
    // always open. Its tree then matches the gated trees, and only the first
    // samples of the taps stay on clk_ref itself, next to the taps. Otherwise
    // every path from the control into a gated register takes hold buffers,
    // which at the slow corner cost more than a nanosecond on the control's
    // own paths.
    listra_clock_gate control_gate (.clock(clk_ref), .enable(1'b1), .gated(control_clock));
    listra_clock_gate timer_gate (
        .clock(clk_ref),
        .enable(start_sync | waking),
        .gated(timer_clock)
    );
    listra_clock_gate start_gate (.clock(clk_ref), .enable(reading), .gated(start_clock));
    listra_clock_gate stop_gate (.clock(clk_ref), .enable(reading), .gated(stop_clock));
    listra_clock_gate sum_gate (.clock(clk_ref), .enable(busy), .gated(sum_clock));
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

    // Period correction of an edge, against the rising edge of clk_ref that
    // first saw its tap. Fine codes 0 to 3 lie just after a rising edge of ph0
    // and 12 to 15 just before one, where that sample may fall either side, so
    // these go by the falling edge before it (early), which lies at least a
    // quarter period from the tap. Fine codes 12 to 15 belong to the period
    // before the ph0 edge, hence one period less.
    function automatic logic signed [1:0] correction(input logic [3:0] fine0, input logic early);
        case (fine0[3:2])
            2'b00:   return early ? 2'sd0 : 2'sd1;
            2'b11:   return early ? -2'sd1 : 2'sd0;
            default: return 2'sd0;
        endcase
    endfunction

    // Difference of the stop's and the start's correction, written out,
    // because small additions map to the kit's adder cells, which are slow at
    // the slow corner
    function automatic logic signed [2:0] difference(input logic signed [1:0] stop, input logic signed [1:0] start);
        case ({stop, start})
            4'b0111:         return 3'sd2;
            4'b0100, 4'b0011: return 3'sd1;
            4'b0001, 4'b1100: return -3'sd1;
            4'b1101:         return -3'sd2;
            default:         return 3'sd0;
        endcase
    endfunction

    // Period timer
    // It counts the rising edges on which the start is synchronised and the
    // stop not yet, and during start-up it times the wait after reset.
    assign startup_over = periods[1] & periods[0];
    assign waking       = state == STARTUP && !startup_over;

    always_ff @(posedge timer_clock or negedge rst_n) begin
        if (!rst_n) periods <= 9'd0;
        else if (state == STARTUP) periods <= periods + {8'd0, !startup_over};
        else if (state == IDLE || state == SETTLE) periods <= {8'd0, !stop_sync};
        else if (state == TIMING && !stop_sync) periods <= periods + 9'd1;
    end

    // Snapshots
    // They load on the edge where the control sees the stop and arm falls,
    // two periods after the edge that first sampled the stop tap, by when its
    // latches have long settled.
    always_ff @(posedge start_clock or negedge rst_n) begin
        if (!rst_n) begin
            start_base       <= 4'd0;
            start_correction <= 2'sd0;
            for (int bank = 1; bank < 4; bank++) start_step[bank] <= 4'd0;
        end else begin
            start_base       <= start_decoded[0];
            start_correction <= correction(start_decoded[0], start_early);
            for (int bank = 1; bank < 4; bank++) start_step[bank] <= start_decoded[bank] - start_decoded[0];
        end
    end

    // The timer is split at bit 4. Its low part is kept with each offset of
    // -2 to 1, and its high part less one, as it is and plus one, each with
    // whether it lies in 0 to 15. The timer never passes 260, so its high part
    // is at most 16.
    always_ff @(posedge stop_clock or negedge rst_n) begin
        if (!rst_n) begin
            stop_base       <= 4'd0;
            stop_correction <= 2'sd0;
            high_fits       <= 3'd0;
            for (int bank = 1; bank < 4; bank++) stop_step[bank] <= 4'd0;
            for (int k = 0; k < 4; k++) period_near[k] <= 6'sd0;
            for (int k = 0; k < 3; k++) period_high[k] <= 4'd0;
        end else begin
            stop_base       <= stop_decoded[0];
            stop_correction <= correction(stop_decoded[0], stop_early);
            for (int bank = 1; bank < 4; bank++) stop_step[bank] <= stop_decoded[bank] - stop_decoded[0];

            for (int k = 0; k < 4; k++) period_near[k] <= $signed({2'b00, periods[3:0]}) + 6'(k - 2);
            period_high[0] <= periods[7:4] - 4'd1;
            period_high[1] <= periods[7:4];
            period_high[2] <= periods[7:4] + 4'd1;
            high_fits[0]   <= periods[8:4] != 5'd0;
            high_fits[1]   <= !periods[8];
            high_fits[2]   <= !periods[8] && periods[7:4] != 4'd15;
        end
    end

    // Conversion pipeline
    // Four pulses while busy, one small addition a stage. The fine sum of an
    // edge is 4 F_0 plus the three bank steps, formed as two pairs. The code
    // is 64 H plus the low six bits of the fine difference, where H is the
    // timer plus both corrections plus the fine difference's bits above bit 5
    // (-2 to 1). H is 16 times the timer's high part plus low, where low adds
    // the rest to the timer's low four bits, and low's bits above bit 3 pick
    // the high part. The four possible values of H's byte are made while the
    // fine difference is formed, and the last step only selects.
    always_ff @(posedge sum_clock or negedge rst_n) begin
        if (!rst_n) begin
            start_head  <= 8'sd0;
            start_tail  <= 5'sd0;
            stop_head   <= 8'sd0;
            stop_tail   <= 5'sd0;
            start_sum   <= 8'sd0;
            stop_sum    <= 8'sd0;
            corrections <= 3'sd0;
            for (int k = 0; k < 4; k++) low[k] <= 6'sd0;
        end else begin
            // A 4-bit step read as signed is the circular one, -8 to 7
            start_head  <= $signed({2'b00, start_base, 2'b00}) + $signed(start_step[1]);
            start_tail  <= $signed(start_step[2]) + $signed(start_step[3]);
            stop_head   <= $signed({2'b00, stop_base, 2'b00}) + $signed(stop_step[1]);
            stop_tail   <= $signed(stop_step[2]) + $signed(stop_step[3]);
            start_sum   <= start_head + start_tail;
            stop_sum    <= stop_head + stop_tail;
            corrections <= difference(stop_correction, start_correction);
            for (int k = 0; k < 4; k++) low[k] <= period_near[k] + corrections;
        end
    end

    assign near = {~fine_difference[7], fine_difference[6]};
    assign fits = high_fits_byte[near];

    always_ff @(posedge result_clock or negedge rst_n) begin
        if (!rst_n) begin
            fine_difference <= 8'sd0;
            for (int k = 0; k < 4; k++) high_byte[k] <= 8'd0;
            high_fits_byte  <= 4'd0;
            code            <= 14'd0;
            result_done     <= 1'b0;
            result_overflow <= 1'b0;
        end else begin
            fine_difference <= stop_sum - start_sum;
            for (int k = 0; k < 4; k++) begin
                case (low[k][5:4])
                    2'b11: begin
                        high_byte[k]      <= {period_high[0], low[k][3:0]};
                        high_fits_byte[k] <= high_fits[0];
                    end
                    2'b00: begin
                        high_byte[k]      <= {period_high[1], low[k][3:0]};
                        high_fits_byte[k] <= high_fits[1];
                    end
                    default: begin
                        high_byte[k]      <= {period_high[2], low[k][3:0]};
                        high_fits_byte[k] <= high_fits[2];
                    end
                endcase
            end

            // The code and the result flags load on every pulse and are right
            // after the last, while done is low. The control reads the flags.
            result_done     <= !(failed || !locked_sync) && (raw || fits);
            result_overflow <= (failed || !locked_sync) || (!raw && !fits);
            if (failed || !locked_sync) code <= 14'h3fff;
            else if (raw) code <= {6'd0, stop_base, start_base};
            else if (!fits) code <= 14'h3fff;
            else code <= {high_byte[near], fine_difference[5:0]};
        end
    end

    // Control
    always_ff @(posedge control_clock or negedge rst_n) begin
        if (!rst_n) begin
            state           <= STARTUP;
            quiet           <= 1'b0;
            busy            <= 1'b0;
            step            <= 2'd0;
            failed          <= 1'b0;
            lost            <= 1'b0;
            arm             <= 1'b0;
            ready           <= 1'b0;
            done            <= 1'b0;
            overflow        <= 1'b0;
        end else begin
            quiet <= clear;

            // Pipeline steps
            // A loss of lock seen up to the last step fails the conversion,
            // which covers a loss up to a period after the stop was read.
            if (busy) begin
                step <= step + 2'd1;
                if (!locked_sync) failed <= 1'b1;
                if (step == 2'd3) busy <= 1'b0;
            end

            case (state)
                // The stagger chains can pulse both taps while the supply
                // settles, even with arm low. Arm only after the start-up wait
                // and once both taps have read clear on two edges in a row.
                STARTUP: begin
                    if (startup_over && quiet && clear && locked_sync) begin
                        arm   <= 1'b1;
                        state <= SETTLE;
                    end
                end

                // After a loss of lock, a start that the catch took before arm
                // fell shows up here. It is a conversion, and it ends in overflow.
                CLEAR: begin
                    if (lost && start_sync && !failed) begin
                        done     <= 1'b0;
                        overflow <= 1'b0;
                        failed   <= 1'b1;
                        busy     <= 1'b1;
                        step     <= 2'd0;
                    end else if (clear && locked_sync) begin
                        arm   <= 1'b1;
                        lost  <= 1'b0;
                        state <= SETTLE;
                    end
                end

                // One period for arm to reach the catches before ready
                SETTLE: begin
                    if (!locked_sync) begin
                        arm   <= 1'b0;
                        lost  <= 1'b1;
                        state <= CLEAR;
                    end else if (start_sync) begin
                        state <= TIMING;
                    end else if (!busy) begin
                        ready    <= 1'b1;
                        done     <= result_done;
                        overflow <= result_overflow;
                        state    <= IDLE;
                    end
                end

                // A loss of lock with no start keeps the last result
                IDLE: begin
                    if (start_sync) begin
                        ready    <= 1'b0;
                        done     <= 1'b0;
                        overflow <= 1'b0;
                        state    <= TIMING;
                    end
                    if (!locked_sync) begin
                        arm   <= 1'b0;
                        ready <= 1'b0;
                        lost  <= 1'b1;
                        state <= CLEAR;
                        if (start_sync) begin
                            failed <= 1'b1;
                            busy   <= 1'b1;
                            step   <= 2'd0;
                        end
                    end
                end

                TIMING: begin
                    failed <= 1'b0;
                    if (!locked_sync) begin
                        arm    <= 1'b0;
                        lost   <= 1'b1;
                        failed <= 1'b1;
                        busy   <= 1'b1;
                        step   <= 2'd0;
                        state  <= CLEAR;
                    end else if (stop_sync) begin
                        arm   <= 1'b0;
                        busy  <= 1'b1;
                        step  <= 2'd0;
                        state <= CLEAR;
                    end else if (periods == PeriodLimit) begin
                        arm    <= 1'b0;
                        failed <= 1'b1;
                        busy   <= 1'b1;
                        step   <= 2'd0;
                        state  <= CLEAR;
                    end
                end

                default: state <= CLEAR;
            endcase
        end
    end

endmodule
