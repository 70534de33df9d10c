// Reset test: every output must be known from the reset on
`timescale 1ps / 1fs

module tb_reset;

    logic        start = 1'b0;
    logic        stop = 1'b0;
    logic        rst_n = 1'b1;
    logic        raw = 1'b0;
    logic        locked = 1'b1;
    logic        clk_ref, start_tap, stop_tap, arm, done, overflow, ready;
    logic [63:0] start_q, stop_q;
    logic [13:0] code;

    listra_frontend_model front (.*);
    listra_logic dut (.*);

    logic [17:0] outputs;
    logic [17:0] unknown = '0;
    logic        checking = 1'b0;

    assign outputs = {arm, code, done, overflow, ready};

    task automatic sample();
        for (int i = 0; i < 18; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    // Every 100 ps and at every change, once the reset is applied
    always begin
        #100;
        if (checking) sample();
    end

    always @(outputs) begin
        #0;
        if (checking) sample();
    end

    initial begin
        // Flip-flops start unknown, latch outputs too
        #2500 rst_n = 1'b0;
        #1 checking = 1'b1;
        sample();
        #20000 rst_n = 1'b1;

        // One conversion and a start without a stop
        wait (ready === 1'b1);
        #3000 start = 1'b1;
        #9700 stop = 1'b1;
        #1000;
        start = 1'b0;
        stop  = 1'b0;
        wait (done === 1'b1);
        #3000 start = 1'b1;
        #1000 start = 1'b0;
        wait (overflow === 1'b1);
        #10000;

        // A reset in the middle of a conversion
        wait (ready === 1'b1);
        #3000 start = 1'b1;
        #5000 rst_n = 1'b0;
        #1000 start = 1'b0;
        #10000 rst_n = 1'b1;
        #100000;

        $display("result unknown_outputs %0d", $countones(unknown));
        $finish;
    end

endmodule
