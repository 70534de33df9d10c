// Period count of a bank 0 tap, taken on both edges of clk_ref
`timescale 1ns / 1ps

// seen and seen_fall sample the asynchronous tap on the rising and the falling
// edge, and a second flip-flop behind each resolves metastability. The falling
// flag then crosses to the rising edge. Each count register loads once, from
// load_clock, on the rising edge after its flag first shows the tap. Both read
// two periods more than the counter held when their edge first sampled the tap,
// and since the offset is common it cancels in the difference of two edges.
module listra_edge_capture (
    input  logic       clk_ref,
    input  logic       load_clock,
    input  logic       rst_n,
    input  logic       tap,
    input  logic [7:0] count,
    output logic       sync,
    output logic       clear,
    output logic       load,
    output logic [7:0] rise_count,
    output logic [7:0] fall_count
);

    logic seen, rise_held;
    logic seen_fall, fall_sync, fall_pending, fall_taken, fall_done;
    logic rise_load, fall_load;

    // Rising-edge flags
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            seen         <= 1'b0;
            sync         <= 1'b0;
            rise_held    <= 1'b0;
            fall_pending <= 1'b0;
            fall_taken   <= 1'b0;
            fall_done    <= 1'b0;
        end else begin
            seen         <= tap;
            sync         <= seen;
            rise_held    <= sync;
            fall_pending <= seen_fall | fall_sync;
            fall_taken   <= fall_sync;
            fall_done    <= fall_taken;
        end
    end

    // Falling-edge flags
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            seen_fall <= 1'b0;
            fall_sync <= 1'b0;
        end else begin
            seen_fall <= tap;
            fall_sync <= seen_fall;
        end
    end

    // Only rising-edge flops drive the loads and clear, which keeps the
    // falling-edge flops off any half-period path with logic. At power-up the
    // stagger chains can pulse a tap while the catch is cleared, so clear also
    // waits for fall_pending, the rising-edge copy of the falling-edge flags.
    assign rise_load = sync & ~rise_held;
    assign fall_load = fall_taken & ~fall_done;
    assign load      = rise_load | fall_load;
    assign clear     = ~(seen | sync | rise_held | fall_pending | fall_taken | fall_done);

    // Count registers
    always_ff @(posedge load_clock or negedge rst_n) begin
        if (!rst_n) begin
            rise_count <= 8'd0;
            fall_count <= 8'd0;
        end else begin
            if (rise_load) rise_count <= count;
            if (fall_load) fall_count <= count;
        end
    end

endmodule
