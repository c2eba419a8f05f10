// Simulation time limit, compiled beside each logic testbench as a second top level.
`timescale 1ns / 100ps

module logic_watchdog;

    longint limit_ns;

    initial begin
        if (!$value$plusargs("timeout_ns=%d", limit_ns)) $fatal(1, "no +timeout_ns given");
        #(limit_ns * 1ns);
        $fatal(1, "time-out after %0d ns of simulated time", limit_ns);
    end

endmodule
