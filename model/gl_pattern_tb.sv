// -----------------------------------------------------------------------------
// gl_pattern_tb.sv    model checkerboard then inverse, all words
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gl_pattern_tb;

    `include "gl_model_cycles.svh"

    localparam logic [15:0] CHECKER = 16'h5555;

    function automatic logic [15:0] checkerboard(input int address, input logic inverse);
        logic [15:0] word;
        word = address % 2 == 0 ? CHECKER : ~CHECKER;
        return inverse ? ~word : word;
    endfunction

    initial begin
        start();

        for (int inverse = 0; inverse < 2; inverse++) begin
            for (int a = 0; a < 16; a++)
                cycle("write", a[3:0], checkerboard(a, inverse[0]));
            for (int a = 0; a < 16; a++)
                cycle("read", a[3:0], '0, checkerboard(a, inverse[0]));
        end

        finish();
    end

endmodule
