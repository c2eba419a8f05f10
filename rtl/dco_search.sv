// Amplitude search: raises the tail DAC code one step per clock until the detector reports the swing above threshold.
`timescale 1ns / 100ps

module dco_search #(
    parameter logic [3:0] START_CODE = 4'd8,
    parameter int HOLD_CYCLES = 6
) (
    input  logic       clk,
    input  logic       en,
    input  logic       above,
    output logic [3:0] code,
    output logic       done,
    output logic       sat
);

    typedef enum logic [1:0] {
        HOLD,
        SEARCH,
        FINISHED
    } state_t;

    // EN SYNCHRONISER
    // EN is asynchronous to the search clock. It clears everything at once
    // and is released through two flops.
    logic [1:0] en_sync;

    always_ff @(posedge clk or negedge en) begin
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};
    end

    // SEARCH FSM
    state_t state;
    logic [2:0] hold_count;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state      <= HOLD;
            hold_count <= '0;
            code       <= START_CODE;
            done       <= 1'b0;
            sat        <= 1'b0;
        end else if (en_sync[1]) begin
            case (state)
                HOLD: begin
                    if (hold_count == 3'(HOLD_CYCLES - 1)) state <= SEARCH;
                    hold_count <= hold_count + 3'd1;
                end
                SEARCH: begin
                    if (above) begin
                        done  <= 1'b1;
                        state <= FINISHED;
                    end else if (code == 4'd15) begin
                        done  <= 1'b1;
                        sat   <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        code <= code + 4'd1;
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
