// -----------------------------------------------------------------------------
// gl_access_tb.sv    model read access, every DOUT bit toggling
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gl_access_tb;

    `include "gl_model_cycles.svh"

    localparam logic [15:0] WORD = 16'h5555;

    initial begin
        start();

        cycle("write", 4'd5, WORD);
        cycle("write", 4'd10, ~WORD);

        // the second read turns every bit
        cycle("read", 4'd5, '0, WORD);
        cycle("read", 4'd10, '0, ~WORD);

        finish();
    end

endmodule
