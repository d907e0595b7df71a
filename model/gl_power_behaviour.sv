// -----------------------------------------------------------------------------
// gl_power_behaviour.sv    sleep latch, clock gate and isolation
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gl_power_behaviour (
    input  logic clk,
    input  logic sleep,
    output logic gclk,
    output logic iso_n
);

    // sleep latch, transparent while clk is low
    logic sleep_latched = 1'b1;

    always @(clk or sleep)
        if (!clk)
            sleep_latched = sleep;

    // clock gate
    gl_line_delay clock_gate (
        .rise(gl_macro_timing::clock_gate), .fall(gl_macro_timing::clock_gate),
        .in(clk & ~sleep_latched), .out(gclk));

    // isolation, released once VDDP has ramped
    gl_line_delay isolation (
        .rise(gl_macro_timing::ISOLATION_RELEASE), .fall(gl_macro_timing::ISOLATION_ASSERT),
        .in(~sleep_latched), .out(iso_n));

endmodule
