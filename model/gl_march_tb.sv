// -----------------------------------------------------------------------------
// gl_march_tb.sv    model March C- over all words
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gl_march_tb;

    `include "gl_model_cycles.svh"

    localparam logic [15:0] ZEROS = 16'h0000;
    localparam logic [15:0] ONES  = 16'hffff;

    // one march element: at each address, an optional read, then an optional write
    task automatic element(input logic down, input logic read, input logic [15:0] expected,
                           input logic write, input logic [15:0] data);
        int address;
        for (int k = 0; k < 16; k++) begin
            address = down ? 15 - k : k;
            if (read)
                cycle("read", address[3:0], '0, expected);
            if (write)
                cycle("write", address[3:0], data);
        end
    endtask

    initial begin
        start();

        element(1'b0, 1'b0, ZEROS, 1'b1, ZEROS);    // up(w0)
        element(1'b0, 1'b1, ZEROS, 1'b1, ONES);     // up(r0, w1)
        element(1'b0, 1'b1, ONES,  1'b1, ZEROS);    // up(r1, w0)
        element(1'b1, 1'b1, ZEROS, 1'b1, ONES);     // down(r0, w1)
        element(1'b1, 1'b1, ONES,  1'b1, ZEROS);    // down(r1, w0)
        element(1'b0, 1'b1, ZEROS, 1'b0, ZEROS);    // up(r0)

        finish();
    end

endmodule
