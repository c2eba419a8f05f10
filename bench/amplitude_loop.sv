// Behavioural tank swing against tail DAC code, with the clocked comparator that judges it.
`timescale 1ns / 100ps

module amplitude_loop (
    input  logic       clk,
    input  logic       en,
    input  logic [3:0] code,
    input  real        threshold_mv,
    output logic       above
);

    localparam real MV_PER_CODE = 82.0;     // differential swing per DAC code
    localparam realtime STARTUP = 150ns;    // enable to the settled swing
    localparam realtime SETTLE = 10ns;      // code step to the settled swing
    localparam realtime DECISION = 1ns;     // falling edge to ABOVE

    wire        running;
    wire  [3:0] settled_code;
    real        swing_mv;

    // TANK SWING
    // Both delays are inertial, so an EN pulse shorter than the start-up
    // never brings the oscillation up.
    assign #(STARTUP, 0) running = en;
    assign #(SETTLE) settled_code = code;

    assign swing_mv = running ? MV_PER_CODE * settled_code : 0.0;

    // COMPARATOR
    // ABOVE is unknown from power-up to the first falling edge, as the latch is.
    always @(negedge clk) above <= #(DECISION) swing_mv > threshold_mv;

endmodule
