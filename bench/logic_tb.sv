// Self-checking testbench of the amplitude search against a behavioural amplitude loop.
`timescale 1ns / 100ps

module logic_tb;

    localparam realtime PERIOD = 40ns;      // 25 MHz search clock
    localparam realtime SAMPLE = 5ns;       // rising edge to the output check
    localparam realtime DONE_LIMIT = 1000ns;
    localparam int START_CODE = 8;
    localparam int FIRST_STEP = 9;          // rising edge after EN that may first change the code

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       above;
    logic [3:0] code;
    logic       done;
    logic       sat;
    real        threshold_mv = 830.0;

    dco_search dut (.clk, .en, .above, .code, .done, .sat);
    amplitude_loop loop (.clk, .en, .code, .threshold_mv, .above);

    always #(PERIOD / 2) clk = ~clk;

    // FAILURES
    int failures = 0;
    bit checking = 1'b0;

    task automatic fail(input string message);
        failures++;
        $display("logic_tb: %t: %s", $realtime, message);
    endtask

    // EXPECTED OUTPUTS
    // The search lands on the first code from the start code up whose swing is
    // above the threshold, and sets done on the next edge. When no code is,
    // it ends at code 15 with sat high. The expectation is counted in rising
    // edges since EN rose, independently of the design's own states.
    int      edges = 0;
    int      landing = START_CODE;
    bit      saturates = 1'b0;
    realtime enabled_at = 0;

    always @(posedge clk) if (en) edges++;

    task automatic compare(input string when);
        int steps;
        int want_code;
        bit want_done;
        bit want_sat;

        if (!en) begin
            want_code = START_CODE;
            want_done = 1'b0;
            want_sat  = 1'b0;
        end else begin
            steps     = edges < FIRST_STEP ? 0 : edges - FIRST_STEP + 1;
            want_code = START_CODE + steps < landing ? START_CODE + steps : landing;
            want_done = steps > landing - START_CODE;
            want_sat  = want_done && saturates;
        end

        if (code !== 4'(want_code) || done !== want_done || sat !== want_sat)
            fail($sformatf("%s: code %0d done %b sat %b, expected code %0d done %b sat %b",
                           when, code, done, sat, want_code, want_done, want_sat));
    endtask

    always @(posedge clk) begin
        #(SAMPLE);
        if (checking) compare($sformatf("rising edge %0d after EN", edges));
    end

    // START CODE AT ENABLE
    // The DAC turns on with EN, so the start code and a cleared done and sat
    // must already be there, before any clock edge.
    always @(posedge en) begin
        edges = 0;
        enabled_at = $realtime;
        #0.5ns;
        if (checking) compare("at EN rising");
    end

    // OUTPUT TIMING
    realtime last_rise = -1.0;

    always @(posedge clk) last_rise = $realtime;

    always @(code or done or sat)
        if (checking && en && $realtime != last_rise)
            fail($sformatf("code %0d done %b sat %b changed away from a rising clock edge", code, done, sat));

    always @(posedge done)
        if (checking && $realtime - enabled_at > DONE_LIMIT)
            fail($sformatf("done %t after EN rising, limit %t", $realtime - enabled_at, DONE_LIMIT));

    // SEQUENCES
    // A phase is the delay from a rising edge to the EN change. The amplitude
    // loop gives 82 mV per code, so a threshold of 600 mV lands on code 8,
    // 830 mV on code 11, 1200 mV on code 15, and 1300 mV saturates.
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic drive_enable(input logic level, input realtime phase);
        @(posedge clk);
        #(phase) en = level;
    endtask

    task automatic expect_search(input real threshold, input int last_code, input bit saturated);
        threshold_mv = threshold;
        landing = last_code;
        saturates = saturated;
    endtask

    task automatic search(input real threshold, input int last_code, input bit saturated, input realtime phase);
        drive_enable(1'b0, 12ns);
        clocks(3);
        expect_search(threshold, last_code, saturated);
        drive_enable(1'b1, phase);
        clocks(20);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // DISABLED
        clocks(2);
        checking = 1'b1;
        clocks(3);

        // LANDING INSIDE THE RANGE
        search(830.0, 11, 1'b0, 3ns);

        // ABOVE FALLS BACK AFTER DONE
        threshold_mv = 2000.0;
        clocks(2);
        if (above !== 1'b0) fail("the amplitude loop left ABOVE high after the threshold was raised");
        clocks(6);

        // SATURATION, THEN A FRESH SEARCH THAT MUST CLEAR SAT
        search(1300.0, 15, 1'b1, 37ns);
        search(830.0, 11, 1'b0, 22ns);

        // LANDING AT THE START CODE AND AT CODE 15
        search(600.0, 8, 1'b0, 30ns);
        search(1200.0, 15, 1'b0, 8ns);

        // EN FALLS MID-SEARCH AND RISES AGAIN
        drive_enable(1'b0, 12ns);
        clocks(3);
        expect_search(1300.0, 15, 1'b1);
        drive_enable(1'b1, 8ns);
        clocks(11);
        drive_enable(1'b0, 10ns);
        clocks(2);
        expect_search(830.0, 11, 1'b0);
        drive_enable(1'b1, 30ns);
        clocks(20);

        // EN LOW FOR LESS THAN A CLOCK MID-SEARCH
        drive_enable(1'b0, 12ns);
        clocks(3);
        expect_search(1300.0, 15, 1'b1);
        drive_enable(1'b1, 5ns);
        clocks(10);
        drive_enable(1'b0, 12ns);
        #15ns en = 1'b1;
        clocks(20);

        // EN PULSES SHORTER THAN A CLOCK
        drive_enable(1'b0, 12ns);
        clocks(3);
        expect_search(830.0, 11, 1'b0);
        drive_enable(1'b1, 5ns);
        #10ns en = 1'b0;
        clocks(3);
        drive_enable(1'b1, 25ns);
        #30ns en = 1'b0;
        clocks(14);

        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
