// -----------------------------------------------------------------------------
// gl_sleep_tb.sv    model sleep, retention and DOUT after wake
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gl_sleep_tb;

    `include "gl_model_cycles.svh"

    localparam logic [15:0] WORD = 16'hbeef;

    int   dout_high    = 0;
    logic sleep_window = 1'b0;

    // DOUT must stay low from sleep entry until the first read after wake
    always @(dout)
        if (sleep_window && dout !== '0)
            dout_high++;

    initial begin
        start();

        cycle("write", 4'd3, WORD);
        cycle("read", 4'd3, '0, WORD);
        cycle("idle", 4'd0);

        sleep_window = 1'b1;
        sleep = 1'b1;
        cycle("read", 4'd3, '0, '0);
        cycle("write", 4'd3, ~WORD);
        sleep = 1'b0;
        cycle("idle", 4'd0);
        sleep_window = 1'b0;

        cycle("read", 4'd3, '0, WORD);
        $display("dout_high_in_sleep = %0d", dout_high);
        finish();
    end

endmodule
