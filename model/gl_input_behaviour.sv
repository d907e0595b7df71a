// -----------------------------------------------------------------------------
// gl_input_behaviour.sv    input hold delay of the sequencer registers
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gl_input_behaviour (
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic        en_d,
    output logic        we_d,
    output logic [3:0]  addr_d,
    output logic [15:0] din_d
);

    logic [21:0] pins, delayed;

    assign pins = {en, we, addr, din};
    assign {en_d, we_d, addr_d, din_d} = delayed;

    for (genvar k = 0; k < 22; k++) begin : hold
        gl_line_delay stage (
            .rise(gl_macro_timing::input_hold), .fall(gl_macro_timing::input_hold),
            .in(pins[k]), .out(delayed[k]));
    end

endmodule
