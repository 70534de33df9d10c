// Integrated clock gate of the kit, with a model for simulation
`timescale 1ns / 1ps

// The latch holds enable while the clock is high, so gated carries whole
// pulses only. Synthesis takes the kit's cell, simulation the model.
module listra_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK(clock),
        .GATE(enable),
        .GCLK(gated)
    );
`else
    logic enable_held;

    always_latch begin
        if (!clock) enable_held = enable;
    end

    assign gated = clock & enable_held;
`endif

endmodule
