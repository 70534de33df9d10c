// Sum of the four bank codes of one edge, each unwrapped against bank 0
`timescale 1ns / 1ps

module listra_fine_sum (
    input  logic [3:0]        fine0,
    input  logic [3:0]        fine1,
    input  logic [3:0]        fine2,
    input  logic [3:0]        fine3,
    output logic signed [7:0] sum
);

    // A 4-bit difference read as signed is the circular one, -8 to 7
    logic signed [3:0] step1, step2, step3;

    assign step1 = fine1 - fine0;
    assign step2 = fine2 - fine0;
    assign step3 = fine3 - fine0;

    assign sum = $signed({2'b00, fine0, 2'b00})
               + $signed({{4{step1[3]}}, step1})
               + $signed({{4{step2[3]}}, step2})
               + $signed({{4{step3[3]}}, step3});

endmodule
