// -----------------------------------------------------------------------------
// gl_macro_timing.sv    typical block delays of both modes
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Transistor figures at tt, 1.2 V in fast mode and 0.8 V in low-power mode.
// Clock and input delays come from the pin_timing bench, the wake steps from
// the wake bench, and the read steps from the model bench's block runs.
// Restore and drive are the column's figures at ss_cold, scaled like the
// cells in low-power mode.
package gl_macro_timing;

    real period;          // CLK period
    real cell_scale;      // sg13g2 cell delays against the typical Liberty
    real clock_gate;      // CLK to gclk
    real input_hold;      // input pin to sequencer register
    real wordline;        // wlr, wlw or fbo to the row's line at half supply
    real bitline;         // cell current, bitline down to the sense trip
    real replica;         // replica cells, replica bitline down to the sense trip
    real sense;           // sense inverter
    real latch;           // le to q
    real output_driver;   // q to DOUT
    real restore;         // precharge, bitline back up from 0 V
    real drive;           // write driver, bitline across the supply
    real trip;            // sense trip as a share of the supply

    // fast mode only, since sleep is entered from fast mode
    localparam real ISOLATION_ASSERT  = 1.0;
    localparam real ISOLATION_RELEASE = 2.68;

    // The low-power cell scale is the ratio of gclk to wlr in the two modes
    // (1.943 and 0.712 ns), a path of sequencer cells alone.
    function automatic void select(input logic fast);
        if (fast) begin
            period        = 10.0;
            cell_scale    = 1.0;
            clock_gate    = 0.148;
            input_hold    = 0.261;
            wordline      = 0.297;
            bitline       = 0.347;
            replica       = 0.441;
            sense         = 0.144;
            latch         = 0.198;
            output_driver = 0.157;
            restore       = 0.45;
            drive         = 0.33;
            trip          = 0.567;
        end else begin
            period        = 100.0;
            cell_scale    = 2.73;
            clock_gate    = 0.410;
            input_hold    = 0.748;
            wordline      = 1.077;
            bitline       = 0.980;
            replica       = 1.187;
            sense         = 0.655;
            latch         = 0.687;
            output_driver = 0.450;
            restore       = 1.2;
            drive         = 0.9;
            trip          = 0.557;
        end
    endfunction

endpackage

// -----------------------------------------------------------------------------
// Inertial delay of a block, rise and fall taken at each change
// -----------------------------------------------------------------------------
module gl_line_delay (
    input  real  rise,
    input  real  fall,
    input  logic in,
    output logic out
);
    int unsigned pending = 0;

    initial out = 1'b0;

    always @(in) begin
        automatic logic        value  = in;
        automatic int unsigned ticket = ++pending;
        fork
            begin
                #(value ? rise : fall);
                if (ticket == pending)
                    out = value;
            end
        join_none
    end
endmodule
