// Period count of a bank 0 tap, taken on both edges of clk_ref
`timescale 1ns / 1ps

module listra_edge_capture (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       tap,
    input  logic [7:0] count,
    output logic       seen,
    output logic [7:0] rise_count,
    output logic [7:0] fall_count
);

    logic seen_fall;

    // The tap is asynchronous. Only seen and seen_fall sample it, and each
    // count register follows the counter until its flag has gone high.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            seen       <= 1'b0;
            rise_count <= 8'd0;
        end else begin
            seen <= tap;
            if (!seen) rise_count <= count;
        end
    end

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            seen_fall  <= 1'b0;
            fall_count <= 8'd0;
        end else begin
            seen_fall <= tap;
            if (!seen_fall) fall_count <= count;
        end
    end

endmodule
