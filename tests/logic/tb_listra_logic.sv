// Self-checking testbench of listra_logic around the front-end stand-in
`timescale 1ps / 1fs

module tb_listra_logic;

    logic        start = 1'b0;
    logic        stop = 1'b0;
    logic        rst_n = 1'b0;
    logic        raw = 1'b0;
    logic        locked = 1'b1;
    logic        clk_ref, start_tap, stop_tap, arm, done, overflow, ready;
    logic [63:0] start_q, stop_q;
    logic [13:0] code;

    listra_frontend_model front (.*);
    listra_logic dut (.*);

    // Periods from the rising edge that first samples the stop tap to done and ready
    localparam int LatencyLimit = 7;
    // Start-up wait after reset, in periods, and the latest rise of arm with locked high
    localparam int StartupPeriods = 3;
    localparam int ArmPeriods = 4;

    int  failures = 0;
    int  conversions = 0;
    int  done_count = 0;
    int  overflow_count = 0;
    int  latency = 0;
    real done_at = 0.0;
    real ready_at = 0.0;
    real stop_sampled_at = -1.0;
    real released_at = 0.0;
    logic [2:0] locked_history = 3'b000;
    real positions [20];

    always @(posedge done) begin
        done_count++;
        done_at = $realtime;
    end

    always @(posedge overflow) begin
        overflow_count++;
        done_at = $realtime;
    end

    always @(posedge ready) ready_at = $realtime;

    always @(posedge clk_ref) begin
        if (stop_tap === 1'b1 && stop_sampled_at < 0.0) stop_sampled_at = $realtime;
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

    // ready falls only for a start, a reset or a loss of lock
    always @(negedge ready) begin
        if (rst_n === 1'b1 && !front.start_taken && locked_history[2:1] === 2'b11) fail("ready fell with no start");
    end

    // Start-up wait after reset
    always @(posedge arm or posedge ready) begin
        if ($realtime - released_at < StartupPeriods * front.period_ps)
            fail("arm or ready rose within the start-up wait");
    end

    // arm and ready follow locked through two flip-flops, so each may be high
    // after an edge only if locked was high two edges before
    always @(posedge clk_ref) begin
        locked_history <= {locked_history[1:0], locked};
        #1;
        if ((arm === 1'b1 || ready === 1'b1) && locked_history[2] !== 1'b1)
            fail("arm or ready high with the synchronised locked low");
    end

    task automatic check_arm_rise(input string label);
        #(ArmPeriods * front.period_ps + 1.0);
        if (arm !== 1'b1) fail($sformatf("%s: arm not up %0d periods after the reset", label, ArmPeriods));
    endtask

    // Input time that puts bank 0's instant at position_ps after ph0 edge index
    function automatic real edge_time(input int index, input real position_ps);
        return front.ph0_edge(index) + position_ps - front.catch_ps - front.stagger_ps[0];
    endfunction

    // A ph0 edge at least one period ahead
    function automatic int next_edge();
        return $rtoi($ceil(($realtime - front.ph0_edge(0)) / front.period_ps)) + 2;
    endfunction

    // Send a start and a stop (none for a negative stop_at) and check what comes back.
    // A second start, which the catch must ignore, goes out at second_at if that is positive.
    task automatic convert(input real start_at, input real stop_at, input string label,
                           input real second_at = -1.0);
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

        if (start_at < $realtime - 0.5) fail($sformatf("%s: start time already past", label));
        if (start_at > $realtime) #(start_at - $realtime);
        stop_sampled_at = -1.0;
        start = 1'b1;
        if (second_at >= 0.0) begin
            #1000 start = 1'b0;
            if (second_at > $realtime) #(second_at - $realtime);
            start = 1'b1;
        end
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

        if (stop_sampled_at >= 0.0 && (done_count != done_before || overflow_count != overflow_before))
            check_latency(label);
    endtask

    task automatic check_latency(input string label);
        int periods;
        if (ready !== 1'b1 || ready_at < stop_sampled_at) begin
            fail($sformatf("%s: no ready with the result", label));
        end else begin
            periods = $rtoi(((done_at > ready_at ? done_at : ready_at) - stop_sampled_at) / front.period_ps + 0.5);
            if (periods > latency) latency = periods;
            if (periods > LatencyLimit) fail($sformatf("%s: done or ready %0d periods after the stop", label, periods));
        end
    endtask

    // Nothing may change for a stop with no start, which the stop catch ignores
    task automatic lone_stop();
        int   done_before, overflow_before;
        logic [15:0] flags;
        done_before     = done_count;
        overflow_before = overflow_count;
        flags           = {arm, ready, code};
        #1300 stop = 1'b1;
        #500 stop = 1'b0;
        repeat (20) @(posedge clk_ref);
        #1;
        if (done_count != done_before || overflow_count != overflow_before) fail("lone stop: a result came");
        if ({arm, ready, code} !== flags) fail("lone stop: arm, ready or code changed");
    endtask

    // A reset some time after a start, with a stop 9.7 ns after the start
    task automatic reset_during(input real reset_after_ps, input string label);
        real start_at;
        int  done_before, overflow_before;
        start_at = edge_time(next_edge(), 1000.0);
        #(start_at - $realtime) start = 1'b1;
        fork
            begin
                #9700 stop = 1'b1;
                #500 stop = 1'b0;
            end
            begin
                #(reset_after_ps) rst_n = 1'b0;
            end
        join
        start = 1'b0;
        #10000;
        if (done !== 1'b0 || overflow !== 1'b0 || ready !== 1'b0 || arm !== 1'b0)
            fail($sformatf("%s: outputs not cleared by the reset", label));
        done_before     = done_count;
        overflow_before = overflow_count;
        rst_n = 1'b1;
        released_at = $realtime;
        check_arm_rise(label);
        for (int cycle = 0; cycle < 400 && ready !== 1'b1; cycle++) begin
            @(posedge clk_ref);
            #1;
        end
        if (ready !== 1'b1) fail($sformatf("%s: no ready after the reset", label));
        if (done_count != done_before || overflow_count != overflow_before)
            fail($sformatf("%s: a result came for the interrupted conversion", label));
    endtask

    // Wait up to a number of periods for ready
    task automatic wait_ready(input int periods, input string label);
        for (int cycle = 0; cycle < periods && ready !== 1'b1; cycle++) begin
            @(posedge clk_ref);
            #1;
        end
        if (ready !== 1'b1) fail($sformatf("%s: no ready", label));
    endtask

    // Lock lost with no conversion open. arm and ready fall, a pair sent
    // meanwhile is not taken, and the last result stands when lock returns.
    task automatic lock_lost_idle(input string label);
        int   done_before, overflow_before;
        logic [15:0] result;
        done_before     = done_count;
        overflow_before = overflow_count;
        result          = {done, overflow, code};
        @(posedge clk_ref);
        #1300 locked = 1'b0;
        repeat (3) @(posedge clk_ref);
        #1;
        if (arm !== 1'b0 || ready !== 1'b0) fail($sformatf("%s: arm or ready still high", label));
        #1000 start = 1'b1;
        #9700 stop = 1'b1;
        #500;
        start = 1'b0;
        stop  = 1'b0;
        repeat (20) @(posedge clk_ref);
        if (front.start_taken || arm !== 1'b0) fail($sformatf("%s: a start was taken while unlocked", label));
        #700 locked = 1'b1;
        wait_ready(8, label);
        if (done_count != done_before || overflow_count != overflow_before || {done, overflow, code} !== result)
            fail($sformatf("%s: the last result changed", label));
    endtask

    // Lock lost during a conversion, drop_ps after the start, with a stop
    // stop_ps after the start. It ends in overflow once lock returns.
    task automatic lock_lost_converting(input real drop_ps, input real stop_ps, input string label);
        real start_at;
        int  done_before, overflow_before;
        done_before     = done_count;
        overflow_before = overflow_count;
        start_at = edge_time(next_edge(), 1000.0);
        #(start_at - $realtime) start = 1'b1;
        fork
            #(drop_ps) locked = 1'b0;
            begin
                #(stop_ps) stop = 1'b1;
                #500 stop = 1'b0;
            end
        join
        start = 1'b0;
        #60000 locked = 1'b1;
        wait_ready(12, label);
        if (done_count != done_before) fail($sformatf("%s: done after a loss of lock", label));
        if (overflow_count != overflow_before + 1 || overflow !== 1'b1 || code !== 14'h3fff)
            fail($sformatf("%s: no overflow after a loss of lock", label));
    endtask

    // A start that the catch takes as lock is lost is a conversion, and it ends in overflow
    task automatic lock_lost_at_start(input string label);
        int done_before, overflow_before;
        done_before     = done_count;
        overflow_before = overflow_count;
        @(posedge clk_ref);
        #1300 locked = 1'b0;
        #4000 start = 1'b1;
        #500 start = 1'b0;
        if (!front.start_taken) fail($sformatf("%s: the start was not taken", label));
        #60000 locked = 1'b1;
        wait_ready(12, label);
        if (done_count != done_before || overflow_count != overflow_before + 1 || overflow !== 1'b1)
            fail($sformatf("%s: no overflow", label));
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
        check_arm_rise("first reset");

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

        // Odd sequences: a stop with no start, two starts, resets during a conversion
        lone_stop();
        index = next_edge();
        convert(edge_time(index, 700.0), edge_time(index, 700.0) + 9700.0, "after a lone stop");
        index = next_edge();
        convert(edge_time(index, 700.0), edge_time(index, 700.0) + 15300.0, "two starts",
                edge_time(index, 700.0) + 2500.0);
        index = next_edge();
        convert(edge_time(index, 3900.0), edge_time(index, 3900.0) + 4100.0, "two starts, 4.1 ns",
                edge_time(index, 3900.0) + 2000.0);
        reset_during(5000.0, "reset before the stop");
        convert(ready_at + 1.0, ready_at + 1.0 + 9700.0, "start right after ready, after a reset");
        reset_during(9700.0 + 8000.0, "reset after the stop");
        index = next_edge();
        convert(edge_time(index, 2100.0), edge_time(index, 2100.0) + 24900.0, "after a reset");

        // Lock lost before, during and after a conversion
        lock_lost_idle("lock lost after a conversion");
        index = next_edge();
        convert(edge_time(index, 1300.0), edge_time(index, 1300.0) + 9700.0, "after a loss of lock");
        lock_lost_converting(2000.0, 9700.0, "lock lost right after the start");
        lock_lost_converting(8000.0, 24900.0, "lock lost between the start and the stop");
        lock_lost_converting(9700.0 + 4000.0, 9700.0, "lock lost a period after the stop");
        convert(ready_at + 1.0, ready_at + 1.0 + 15300.0, "start right after ready, after a loss of lock");
        lock_lost_at_start("lock lost at the start");
        index = next_edge();
        convert(edge_time(index, 3700.0), edge_time(index, 3700.0) + 4100.0, "after a loss of lock at the start");
        lock_lost_idle("lock lost with no conversion");
        index = next_edge();
        convert(edge_time(index, 200.0), edge_time(index, 200.0) + 24900.0, "after a loss of lock");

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
        // 3.7 ns after the reset's release for 2.3 ns, with arm still low. In
        // every other run locked is low until 100 ns after the release, as the
        // DLL gives it, and in the others it is high throughout.
        for (int offset = 0; offset < 16; offset++) begin
            rst_n = 1'b0;
            locked = offset % 2;
            #20000;
            @(posedge clk_ref);
            #(250.0 * offset);
            rst_n = 1'b1;
            released_at = $realtime;
            if (locked !== 1'b1) begin
                fork
                    #100000 locked = 1'b1;
                join_none
            end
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
        $display("result latency_periods %0d", latency);
        $display("result failures %0d", failures);
        $finish;
    end

endmodule
