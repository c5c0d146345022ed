// IM2 trim test sequencer

`timescale 1ps / 1ps

module hmix_seq (
    input  logic       test,
    input  logic       strobe,
    input  logic       latch,
    input  logic [2:0] codei_pin,
    input  logic [2:0] codeq_pin,
    output logic [2:0] codei,
    output logic [2:0] codeq,
    output logic [2:0] tcode,
    output logic       tbuf_en,
    output logic       sel_q
);

    // IDLE is not stored: it is test low, which also holds the register in STEP_I
    typedef enum logic [1:0] {
        STEP_I = 2'b00,
        STEP_Q = 2'b01,
        DONE   = 2'b10
    } state_t;

    state_t     state;
    logic [2:0] counter;
    logic [2:0] held_i;
    logic [2:0] held_q;

    // Step on strobe, reset while test is low
    always_ff @(posedge strobe or negedge test) begin
        if (!test) begin
            state   <= STEP_I;
            counter <= 3'd0;
            held_i  <= 3'd0;
            held_q  <= 3'd0;
        end else begin
            case (state)
                STEP_I: begin
                    if (latch) begin
                        held_i  <= counter;
                        counter <= 3'd0;
                        state   <= STEP_Q;
                    end else begin
                        counter <= counter + 3'd1;
                    end
                end
                STEP_Q: begin
                    if (latch) begin
                        held_q <= counter;
                        state  <= DONE;
                    end else begin
                        counter <= counter + 3'd1;
                    end
                end
                default: state <= DONE;
            endcase
        end
    end

    // Drive the codes for each state
    always_comb begin
        codei   = codei_pin;
        codeq   = codeq_pin;
        tbuf_en = test;
        sel_q   = 1'b0;
        if (test) begin
            case (state)
                STEP_I: codei = counter;
                STEP_Q: begin
                    codei = held_i;
                    codeq = counter;
                    sel_q = 1'b1;
                end
                default: begin
                    codei = held_i;
                    codeq = held_q;
                    sel_q = 1'b1;
                end
            endcase
        end
    end

    assign tcode = sel_q ? codeq : codei;

endmodule
