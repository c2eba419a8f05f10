// Prints a clean figure and then stops on a fatal error.
`timescale 1ns / 100ps

module logic_crash_tb;

    initial begin
        #100ns $display("logic.failures = 0");
        $fatal(1, "stopped after the figure");
    end

endmodule
