// Self-checking testbench of listra_logic around the front-end stand-in
`timescale 1ps / 1fs

module tb_listra_logic;

    logic        start = 1'b0;
    logic        stop = 1'b0;
    logic        rst_n = 1'b0;
    logic        raw = 1'b0;
    logic        clk_ref, start_tap, stop_tap, arm, done, overflow, ready;
    logic [63:0] start_q, stop_q;
    logic [13:0] code;

    listra_frontend_model front (.*);
    listra_logic dut (.*);

    int  failures = 0;
    int  conversions = 0;
    int  done_count = 0;
    int  overflow_count = 0;
    real done_at = 0.0;
    real released_at = 0.0;
    real positions [20];

    always @(posedge done) begin
        done_count++;
        done_at = $realtime;
    end

    always @(posedge overflow) begin
        overflow_count++;
        done_at = $realtime;
    end

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s at %0.3f ns", message, $realtime / 1000.0);
    endtask

    // Flags rise only with both catches armed and empty
    always @(posedge done or posedge overflow or posedge ready) begin
        #1;
        if (arm !== 1'b1 || front.start_taken || front.stop_taken || start_tap !== 1'b0 || stop_tap !== 1'b0)
            fail("flag raised while a catch holds an edge");
    end

    always @(code) begin
        if (done === 1'b1) fail("code changed while done was high");
    end

    // ready falls only for a start or a reset
    always @(negedge ready) begin
        if (rst_n === 1'b1 && !front.start_taken) fail("ready fell with no start");
    end

    // Start-up wait of 16 periods after reset
    always @(posedge arm or posedge ready) begin
        if ($realtime - released_at < 16.0 * front.period_ps) fail("arm or ready rose within the start-up wait");
    end

    // Input time that puts bank 0's instant at position_ps after ph0 edge index
    function automatic real edge_time(input int index, input real position_ps);
        return front.ph0_edge(index) + position_ps - front.catch_ps - front.stagger_ps[0];
    endfunction

    // A ph0 edge at least one period ahead
    function automatic int next_edge();
        return $rtoi($ceil(($realtime - front.ph0_edge(0)) / front.period_ps)) + 2;
    endfunction

    // Send a start and a stop (none for a negative stop_at) and check what comes back
    task automatic convert(input real start_at, input real stop_at, input string label);
        int  done_before, overflow_before, expected, cycles;
        logic want_overflow;

        done_before     = done_count;
        overflow_before = overflow_count;
        if (stop_at < 0.0) begin
            expected      = 0;
            want_overflow = 1'b1;
        end else if (raw) begin
            expected      = 16 * front.expected_fine(stop_at) + front.expected_fine(start_at);
            want_overflow = 1'b0;
        end else begin
            expected      = front.expected_code(start_at, stop_at);
            want_overflow = expected > 16383;
        end

        if (start_at > $realtime) #(start_at - $realtime);
        start = 1'b1;
        if (stop_at >= 0.0) begin
            if (stop_at > $realtime) #(stop_at - $realtime);
            stop = 1'b1;
        end
        #500;
        start = 1'b0;
        stop  = 1'b0;

        cycles = 0;
        while (done_count == done_before && overflow_count == overflow_before && cycles < 400) begin
            @(posedge clk_ref or posedge done or posedge overflow);
            #1;
            cycles++;
        end
        conversions++;

        if (done_count == done_before && overflow_count == overflow_before)
            fail($sformatf("%s: no result", label));
        else if (want_overflow && overflow_count == overflow_before)
            fail($sformatf("%s: code %0d where overflow was due", label, code));
        else if (!want_overflow && done_count == done_before)
            fail($sformatf("%s: overflow where %0d was due", label, expected));
        else if (!want_overflow && code !== 14'(expected))
            fail($sformatf("%s: code %0d, expected %0d", label, code, expected));
    endtask

    // Every pair of start and stop positions
    task automatic sweep(input string label);
        int index, periods;
        for (int s = 0; s < 20; s++) begin
            for (int p = 0; p < 20; p++) begin
                periods = 1 + (s + p) % 4;
                if (positions[p] <= positions[s]) periods++;
                index = next_edge();
                convert(edge_time(index, positions[s]), edge_time(index + periods, positions[p]),
                        $sformatf("%s skew %0.0f start %0.0f stop %0.0f + %0d periods", label,
                                  front.skew_ps, positions[s], positions[p], periods));
            end
        end
    endtask

    initial begin
        real skews [5];
        real ends [7];
        int  index;

        skews[0] = 0.0;
        skews[1] = 450.0;
        skews[2] = -450.0;
        skews[3] = 900.0;
        skews[4] = -900.0;

        // Stop positions about the end of the range
        ends[0] = -50.0;
        ends[1] = 50.0;
        ends[2] = 125.0;
        ends[3] = 1950.0;
        ends[4] = 2050.0;
        ends[5] = 3875.0;
        ends[6] = 3950.0;

        // Slot centres, then 50 ps about the ph0 edge and about mid period
        for (int fine = 0; fine < 16; fine++) positions[fine] = 250.0 * fine + 125.0;
        positions[16] = -50.0;
        positions[17] = 50.0;
        positions[18] = 1950.0;
        positions[19] = 2050.0;

        #10000 rst_n = 1'b1;
        released_at = $realtime;

        // Start right after ready
        wait (ready === 1'b1);
        #1;
        convert($realtime, $realtime + 4100.0, "start right after ready");

        foreach (skews[i]) begin
            front.skew_ps = skews[i];
            sweep("ideal");
        end

        // Shortest pairs
        foreach (skews[i]) begin
            front.skew_ps = skews[i];
            index = next_edge();
            convert(edge_time(index, 50.0), edge_time(index, 50.0) + 4100.0, "4.1 ns, 50 ps after ph0");
            index = next_edge();
            convert(edge_time(index, -50.0), edge_time(index, -50.0) + 4100.0, "4.1 ns, 50 ps before ph0");
        end
        front.skew_ps = 0.0;

        // Long pairs and the end of the range
        index = next_edge();
        convert(edge_time(index, 125.0), edge_time(index, 125.0) + 1.0e6, "1 us");
        foreach (ends[i]) begin
            index = next_edge();
            convert(edge_time(index, 3000.0), edge_time(index + 255, ends[i]), "255 periods");
            index = next_edge();
            convert(edge_time(index, 1000.0), edge_time(index + 256, ends[i]), "256 periods");
        end
        index = next_edge();
        convert(edge_time(index, 500.0), -1.0, "no stop");

        // Starts right after done and after overflow
        convert(done_at + 1.0, done_at + 1.0 + 9700.0, "start right after overflow");
        convert(done_at + 1.0, done_at + 1.0 + 15300.0, "start right after done");
        convert(done_at + 1.0, done_at + 1.0 + 4100.0, "start right after done");

        // Raw fine codes
        raw = 1'b1;
        for (int fine = 0; fine < 16; fine++) begin
            index = next_edge();
            convert(edge_time(index, positions[fine]), edge_time(index + 3, positions[(5 * fine + 3) % 16]), "raw");
        end
        raw = 1'b0;

        // Uneven slots and stagger, and a duty cycle off 50%
        for (int i = 0; i < 16; i++) front.slot_ps[i] = (i % 2 == 0) ? 238.0 : 262.0;
        front.stagger_ps[1] = 58.0;
        front.stagger_ps[2] = 127.0;
        front.stagger_ps[3] = 183.0;
        front.duty = 0.45;
        front.skew_ps = 300.0;
        sweep("uneven, duty 45%");
        front.duty = 0.55;
        front.skew_ps = -300.0;
        sweep("uneven, duty 55%");

        // Power-up. The stagger chains pulse both taps while the supply settles,
        // 3.7 ns after the reset's release for 2.3 ns, with arm still low.
        for (int offset = 0; offset < 16; offset++) begin
            rst_n = 1'b0;
            #20000;
            @(posedge clk_ref);
            #(250.0 * offset);
            rst_n = 1'b1;
            released_at = $realtime;
            #3700;
            force start_tap = 1'b1;
            force stop_tap  = 1'b1;
            #2300;
            release start_tap;
            release stop_tap;
            for (int cycle = 0; cycle < 400 && ready !== 1'b1; cycle++) @(posedge clk_ref);
            #1;
            if (ready !== 1'b1) fail("no ready after power-up");
            index = next_edge();
            convert(edge_time(index, 40.0), edge_time(index, 40.0) + 9700.0,
                    $sformatf("power-up, reset released %0.0f ps after clk_ref", 250.0 * offset));
        end

        $display("result conversions %0d", conversions);
        $display("result failures %0d", failures);
        $finish;
    end

endmodule
