// Bank decoder against every run of ones, with and without a bubble
`timescale 1ps / 1fs

module tb_thermo_decode;

    logic [15:0] levels;
    logic [3:0]  fine;
    int          failures = 0;
    int          patterns = 0;

    listra_thermo_decode decoder (.*);

    // Ones from phase last - length + 1 up to phase last
    function automatic logic [15:0] run(input int last, input int length);
        logic [15:0] bits = '0;
        for (int i = 0; i < length; i++) bits[(last - i + 16) % 16] = 1'b1;
        return bits;
    endfunction

    task automatic check(input logic [15:0] bits, input int last, input int tolerance);
        int error;
        levels = bits;
        #10;
        patterns++;
        error = (int'(fine) - last + 24) % 16 - 8;
        if (error > tolerance || error < -tolerance) begin
            failures++;
            $display("FAIL levels %b decoded %0d, expected %0d", bits, fine, last);
        end
    endtask

    initial begin
        int distance;

        // Clean runs, duty cycle from 37% to 63%
        for (int last = 0; last < 16; last++)
            for (int length = 6; length <= 10; length++)
                check(run(last, length), last, 0);

        // One wrong bit. Next to the 1-to-0 transition it may move the code by one.
        for (int last = 0; last < 16; last++) begin
            for (int length = 6; length <= 10; length++) begin
                for (int wrong = 0; wrong < 16; wrong++) begin
                    distance = (wrong - last + 16) % 16;
                    check(run(last, length) ^ (16'd1 << wrong), last,
                          (distance <= 2 || distance == 15) ? 1 : 0);
                end
            end
        end

        $display("result patterns %0d", patterns);
        $display("result failures %0d", failures);
        $finish;
    end

endmodule
