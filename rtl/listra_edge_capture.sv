// Synchronisers of a bank 0 tap on both edges of clk_ref
`timescale 1ns / 1ps

// seen samples the asynchronous tap on the rising edge of clk_ref and seen_fall on the
// falling edge. Only these two sit on clk_ref itself, next to the tap. sync resolves seen,
// and fall_sync, half a period after seen_fall, resolves that, both on sync_clock, the
// control's copy of clk_ref. early holds fall_sync as it was on the edge where seen first
// showed the tap, which tells whether the falling edge half a period before that rising
// edge had already seen the tap. It stays frozen while sync is high.
module listra_edge_capture (
    input  logic clk_ref,
    input  logic sync_clock,
    input  logic rst_n,
    input  logic tap,
    output logic sync,
    output logic clear,
    output logic early
);

    logic seen, seen_fall, fall_sync, sync_held;

    // Samples of the tap
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) seen <= 1'b0;
        else seen <= tap;
    end

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) seen_fall <= 1'b0;
        else seen_fall <= tap;
    end

    // Synchronised flags
    always_ff @(posedge sync_clock or negedge rst_n) begin
        if (!rst_n) begin
            sync      <= 1'b0;
            sync_held <= 1'b0;
            fall_sync <= 1'b0;
            early     <= 1'b0;
        end else begin
            sync      <= seen;
            sync_held <= sync;
            fall_sync <= seen_fall;
            if (!sync) early <= fall_sync;
        end
    end

    // A tap that only the falling edge saw never reaches the control, so the
    // rising flags alone say whether the catch is empty. clear reads only
    // synchronised flags, and once it is high after the catch was disarmed,
    // the tap has been low for two periods.
    assign clear = ~(sync | sync_held);

endmodule
