// Reset test of the amplitude search: no output may be unknown once EN has been low.
`timescale 1ns / 100ps

module logic_reset_tb;

    localparam realtime PERIOD = 40ns;
    localparam realtime SAMPLE = 1ns;       // clock edge to the output check

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       en;                         // unknown until reset, as at power-up
    logic       above;
    logic [3:0] code;
    logic       done;
    logic       sat;
    real        threshold_mv = 830.0;

    dco_search dut (.clk, .en, .above, .code, .done, .sat);
    amplitude_loop loop (.clk, .en, .code, .threshold_mv, .above);

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // UNKNOWN OUTPUTS
    // Each output bit is counted once, on the first time it is seen as X or Z.
    bit         checking = 1'b0;
    logic [5:0] unknown = '0;

    function automatic string output_name(input int index);
        case (index)
            0: return "sat";
            1: return "done";
            default: return $sformatf("code[%0d]", index - 2);
        endcase
    endfunction

    task automatic sample(input string when);
        logic [5:0] outputs;

        outputs = {code, done, sat};
        for (int index = 0; index < 6; index++)
            if ($isunknown(outputs[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("logic_reset_tb: %t: %s is %b %s", $realtime, output_name(index), outputs[index], when);
            end
    endtask

    always @(code or done or sat) if (checking) sample("on an output change");

    always @(clk) begin
        #(SAMPLE);
        if (checking) sample(clk ? "after a rising edge" : "after a falling edge");
    end

    // SEQUENCE
    // EN is driven low with the clock stopped, so the clear itself must
    // settle the outputs. ABOVE stays unknown until the first falling edge.
    initial begin
        $timeformat(-9, 1, " ns", 0);

        #5ns en = 1'b0;
        #(SAMPLE);
        checking = 1'b1;
        sample("with EN low and the clock stopped");

        // EN LOW, CLOCK RUNNING
        #20ns clock_on = 1'b1;
        repeat (4) @(posedge clk);

        // SEARCH TO A LANDING
        #3ns en = 1'b1;
        repeat (24) @(posedge clk);

        // SEARCH TO SATURATION
        #12ns en = 1'b0;
        threshold_mv = 2000.0;
        repeat (3) @(posedge clk);
        #30ns en = 1'b1;
        repeat (24) @(posedge clk);

        $display("logic.unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
