// listra_logic for d_cosim in ngspice, with its pins gathered into vectors
`timescale 1ps / 1ps

// The Icarus shim of d_cosim carries at most 32 bits a port, so the 134 inputs
// come in five vectors. Each port takes the next nodes of the d_cosim list,
// the first node in its top bit.
module listra_logic_cosim (
    input  logic [5:0]  controls,
    input  logic [31:0] start_low,
    input  logic [31:0] start_high,
    input  logic [31:0] stop_low,
    input  logic [31:0] stop_high,
    output logic [17:0] pins_out
);

    logic [63:0] start_q, stop_q;
    logic [13:0] code;

    for (genvar i = 0; i < 32; i++) begin : latches
        assign start_q[i]      = start_low[31 - i];
        assign start_q[32 + i] = start_high[31 - i];
        assign stop_q[i]       = stop_low[31 - i];
        assign stop_q[32 + i]  = stop_high[31 - i];
    end

    for (genvar i = 0; i < 14; i++) begin : code_pins
        assign pins_out[16 - i] = code[i];
    end

    listra_logic logic_core (
        .clk_ref  (controls[5]),
        .rst_n    (controls[4]),
        .raw      (controls[3]),
        .locked   (controls[2]),
        .start_tap(controls[1]),
        .stop_tap (controls[0]),
        .start_q,
        .stop_q,
        .arm      (pins_out[17]),
        .code,
        .done     (pins_out[2]),
        .overflow (pins_out[1]),
        .ready    (pins_out[0])
    );

endmodule
