// Circular thermometer code of one latch bank to its fine code
`timescale 1ns / 1ps

module listra_thermo_decode (
    input  logic [15:0] levels,
    output logic [3:0]  fine
);

    logic [15:0] smooth;
    logic [15:0] falling;

    // An isolated wrong bit is voted out by its two neighbours. If it sat next
    // to the 1-to-0 transition, the transition moves by at most one slot.
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            smooth[i] = (levels[(i + 15) % 16] & levels[i])
                      | (levels[i] & levels[(i + 1) % 16])
                      | (levels[(i + 15) % 16] & levels[(i + 1) % 16]);
        end
    end

    // 1-to-0 transitions, going up in phase
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            falling[i] = smooth[i] & ~smooth[(i + 1) % 16];
        end
    end

    // Lowest transition wins
    always_comb begin
        fine = 4'd0;
        for (int i = 15; i >= 0; i--) begin
            if (falling[i]) fine = 4'(i);
        end
    end

endmodule
