// Behavioural stand-in for the DLL, edge catches, stagger chains and latch banks
`timescale 1ps / 1fs

module listra_frontend_model (
    input  logic        start,
    input  logic        stop,
    input  logic        arm,
    output logic        clk_ref,
    output logic        start_tap,
    output logic        stop_tap,
    output logic [63:0] start_q,
    output logic [63:0] stop_q
);

    // Timing of the stand-in, in ps. A testbench may change any of these
    // before the first edge it times.
    real period_ps = 4000.0;
    real skew_ps = 0.0;
    real duty = 0.5;
    real slot_ps [16];
    real stagger_ps [4];
    real start_offset_ps [64];
    real stop_offset_ps [64];
    real catch_ps = 150.0;
    real clear_ps = 300.0;
    real latch_ps = 200.0;

    logic start_taken = 1'b0;
    logic stop_taken = 1'b0;

    initial begin
        for (int i = 0; i < 16; i++) slot_ps[i] = 250.0;
        for (int k = 0; k < 4; k++) stagger_ps[k] = 62.5 * k;
        for (int i = 0; i < 64; i++) begin
            start_offset_ps[i] = 0.0;
            stop_offset_ps[i]  = 0.0;
        end
        start_tap = 1'b0;
        stop_tap  = 1'b0;
        start_q   = 'x;
        stop_q    = 'x;
    end

    // Reference copy to the logic, rising at whole periods
    initial begin
        clk_ref = 1'b0;
        #(period_ps);
        forever begin
            clk_ref = 1'b1;
            #(period_ps / 2.0) clk_ref = 1'b0;
            #(period_ps / 2.0);
        end
    end

    // Phase i rises slot_ps[0] + ... + slot_ps[i-1] after ph0
    function automatic real phase_delay(input int phase);
        real delay = 0.0;
        for (int i = 0; i < phase; i++) delay += slot_ps[i];
        return delay;
    endfunction

    function automatic real ph0_edge(input int index);
        return index * period_ps + period_ps + skew_ps;
    endfunction

    function automatic logic phase_level(input int phase, input real at);
        real since;
        since = at - skew_ps - period_ps - phase_delay(phase);
        since = since - period_ps * $floor(since / period_ps);
        return since < duty * period_ps;
    endfunction

    // Slot count from ph0 edge 0 to an instant: 16 per period plus the slot
    function automatic int slot_index(input real at);
        real since;
        int periods, fine;
        since   = at - ph0_edge(0);
        periods = $rtoi($floor(since / period_ps));
        since   = since - periods * period_ps;
        fine    = 0;
        for (int i = 1; i < 16; i++) if (since >= phase_delay(i)) fine = i;
        return 16 * periods + fine;
    endfunction

    function automatic real bank_instant(input real edge_at, input int bank);
        return edge_at + catch_ps + stagger_ps[bank];
    endfunction

    // Code of an ideal converter for edges at these input times
    function automatic int expected_code(input real start_at, input real stop_at);
        int sum = 0;
        for (int k = 0; k < 4; k++) sum += slot_index(bank_instant(stop_at, k)) - slot_index(bank_instant(start_at, k));
        return sum;
    endfunction

    function automatic int expected_fine(input real edge_at);
        return slot_index(bank_instant(edge_at, 0)) % 16;
    endfunction

    // Edge catches
    always @(posedge start) begin
        if (arm === 1'b1 && !start_taken) begin
            start_taken = 1'b1;
            start_tap <= #(catch_ps + stagger_ps[0]) 1'b1;
            for (int k = 0; k < 4; k++) begin
                for (int i = 0; i < 16; i++) begin
                    start_q[16 * k + i] <= #(catch_ps + stagger_ps[k] + latch_ps)
                        phase_level(i, bank_instant($realtime, k) + start_offset_ps[16 * k + i]);
                end
            end
        end
    end

    // The stop catch passes a stop only while the start catch holds one
    always @(posedge stop) begin
        if (arm === 1'b1 && start_taken && !stop_taken) begin
            stop_taken = 1'b1;
            stop_tap <= #(catch_ps + stagger_ps[0]) 1'b1;
            for (int k = 0; k < 4; k++) begin
                for (int i = 0; i < 16; i++) begin
                    stop_q[16 * k + i] <= #(catch_ps + stagger_ps[k] + latch_ps)
                        phase_level(i, bank_instant($realtime, k) + stop_offset_ps[16 * k + i]);
                end
            end
        end
    end

    // Disarming clears both catches. The latch outputs are made unknown so
    // that a late read shows up in the logic's result.
    always @(negedge arm) begin
        start_taken = 1'b0;
        stop_taken  = 1'b0;
        start_tap <= #(clear_ps) 1'b0;
        stop_tap  <= #(clear_ps) 1'b0;
        start_q   <= #(clear_ps) 'x;
        stop_q    <= #(clear_ps) 'x;
    end

endmodule
