// Does not compile: the statement lacks its semicolon.
`timescale 1ns / 100ps

module logic_broken_tb;

    initial $display("logic.failures = 0")

endmodule
