// Runs its clock and never finishes.
`timescale 1ns / 100ps

module logic_endless_tb;

    logic clk = 1'b0;

    always #20ns clk = ~clk;

endmodule
