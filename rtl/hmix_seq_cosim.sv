// Sequencer wrapper for d_cosim

`timescale 1ps / 1ps

module hmix_seq_cosim (
    input  logic [8:0]  pins,
    output logic [10:0] outs
);

    logic [2:0] codei;
    logic [2:0] codeq;
    logic [2:0] tcode;
    logic       tbuf_en;
    logic       sel_q;

    // Keep the bit order of the netlist port lists, highest bit first
    hmix_seq sequencer (
        .test      (pins[8]),
        .strobe    (pins[7]),
        .latch     (pins[6]),
        .codei_pin (pins[5:3]),
        .codeq_pin (pins[2:0]),
        .codei     (codei),
        .codeq     (codeq),
        .tcode     (tcode),
        .tbuf_en   (tbuf_en),
        .sel_q     (sel_q)
    );

    // Send each code as its difference from the pins, which the deck's xor gates add back. ngspice holds
    // the outputs of d_cosim at zero through the operating point, so the code lines then start at the pin
    // code instead of switching the trim DAC's level shifters at the first time step.
    assign outs = {codei ^ pins[5:3], codeq ^ pins[2:0], tcode, tbuf_en, sel_q};

endmodule
