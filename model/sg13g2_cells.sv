// -----------------------------------------------------------------------------
// sg13g2_cells.sv    timed sg13g2 cells for the logic benches
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The kit's own Verilog models compile in Verilator, but every specify delay
// in them is zero and Verilator drops specify blocks, so the sequencer's
// delay cells would order nothing. These cells take one rise and one fall
// delay each from the kit's typical Liberty (1.2 V, 25 C) at 0.1 ns input
// slew and 5 fF, the slowest input pin of each cell. The output drivers are
// taken at their loads in the macro (buf_4 50 fF, buf_8 80 fF) and the
// registers at 10 fF.

package gl_cell_timing;

    // every delay, setup and hold is multiplied by scale
    real scale = 1.0;

    int checks     = 0;
    int violations = 0;

    function automatic void timing_check(input logic failed, input string what);
        checks++;
        if (failed) begin
            violations++;
            $display("%0.3f ns  timing: %s", $realtime, what);
        end
    endfunction

endpackage

// -----------------------------------------------------------------------------
// Inertial delay
// -----------------------------------------------------------------------------
// A pulse shorter than the delay of its trailing edge is lost, as in a gate.
module gl_cell_delay #(parameter real RISE = 0.1, parameter real FALL = 0.1) (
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
                #((value ? RISE : FALL) * gl_cell_timing::scale);
                if (ticket == pending)
                    out = value;
            end
        join_none
    end
endmodule

// -----------------------------------------------------------------------------
// Combinational cells
// -----------------------------------------------------------------------------
module sg13g2_inv_1 (output logic Y, input logic A);
    gl_cell_delay #(.RISE(0.055), .FALL(0.054)) delay (.in(~A), .out(Y));
endmodule

module sg13g2_inv_2 (output logic Y, input logic A);
    gl_cell_delay #(.RISE(0.042), .FALL(0.041)) delay (.in(~A), .out(Y));
endmodule

module sg13g2_buf_1 (output logic X, input logic A);
    gl_cell_delay #(.RISE(0.095), .FALL(0.096)) delay (.in(A), .out(X));
endmodule

module sg13g2_buf_2 (output logic X, input logic A);
    gl_cell_delay #(.RISE(0.100), .FALL(0.103)) delay (.in(A), .out(X));
endmodule

module sg13g2_buf_4 (output logic X, input logic A);
    gl_cell_delay #(.RISE(0.153), .FALL(0.134)) delay (.in(A), .out(X));
endmodule

module sg13g2_buf_8 (output logic X, input logic A);
    gl_cell_delay #(.RISE(0.125), .FALL(0.129)) delay (.in(A), .out(X));
endmodule

module sg13g2_dlygate4sd1_1 (output logic X, input logic A);
    gl_cell_delay #(.RISE(0.161), .FALL(0.184)) delay (.in(A), .out(X));
endmodule

module sg13g2_dlygate4sd2_1 (output logic X, input logic A);
    gl_cell_delay #(.RISE(0.216), .FALL(0.242)) delay (.in(A), .out(X));
endmodule

module sg13g2_dlygate4sd3_1 (output logic X, input logic A);
    gl_cell_delay #(.RISE(0.400), .FALL(0.416)) delay (.in(A), .out(X));
endmodule

module sg13g2_and2_1 (output logic X, input logic A, B);
    gl_cell_delay #(.RISE(0.114), .FALL(0.108)) delay (.in(A & B), .out(X));
endmodule

module sg13g2_and3_1 (output logic X, input logic A, B, C);
    gl_cell_delay #(.RISE(0.146), .FALL(0.118)) delay (.in(A & B & C), .out(X));
endmodule

module sg13g2_and4_1 (output logic X, input logic A, B, C, D);
    gl_cell_delay #(.RISE(0.182), .FALL(0.126)) delay (.in(A & B & C & D), .out(X));
endmodule

module sg13g2_or2_1 (output logic X, input logic A, B);
    gl_cell_delay #(.RISE(0.105), .FALL(0.134)) delay (.in(A | B), .out(X));
endmodule

module sg13g2_or3_1 (output logic X, input logic A, B, C);
    gl_cell_delay #(.RISE(0.118), .FALL(0.173)) delay (.in(A | B | C), .out(X));
endmodule

module sg13g2_or4_1 (output logic X, input logic A, B, C, D);
    gl_cell_delay #(.RISE(0.123), .FALL(0.228)) delay (.in(A | B | C | D), .out(X));
endmodule

module sg13g2_nand2_1 (output logic Y, input logic A, B);
    gl_cell_delay #(.RISE(0.067), .FALL(0.079)) delay (.in(~(A & B)), .out(Y));
endmodule

module sg13g2_nand2b_1 (output logic Y, input logic A_N, B);
    gl_cell_delay #(.RISE(0.097), .FALL(0.112)) delay (.in(~(~A_N & B)), .out(Y));
endmodule

module sg13g2_nand3_1 (output logic Y, input logic A, B, C);
    gl_cell_delay #(.RISE(0.076), .FALL(0.108)) delay (.in(~(A & B & C)), .out(Y));
endmodule

module sg13g2_nand3b_1 (output logic Y, input logic A_N, B, C);
    gl_cell_delay #(.RISE(0.100), .FALL(0.132)) delay (.in(~(~A_N & B & C)), .out(Y));
endmodule

module sg13g2_nand4_1 (output logic Y, input logic A, B, C, D);
    gl_cell_delay #(.RISE(0.081), .FALL(0.141)) delay (.in(~(A & B & C & D)), .out(Y));
endmodule

module sg13g2_nor2_1 (output logic Y, input logic A, B);
    gl_cell_delay #(.RISE(0.090), .FALL(0.064)) delay (.in(~(A | B)), .out(Y));
endmodule

module sg13g2_nor2b_1 (output logic Y, input logic A, B_N);
    gl_cell_delay #(.RISE(0.129), .FALL(0.102)) delay (.in(~(A | ~B_N)), .out(Y));
endmodule

module sg13g2_nor3_1 (output logic Y, input logic A, B, C);
    gl_cell_delay #(.RISE(0.138), .FALL(0.071)) delay (.in(~(A | B | C)), .out(Y));
endmodule

module sg13g2_nor4_1 (output logic Y, input logic A, B, C, D);
    gl_cell_delay #(.RISE(0.189), .FALL(0.076)) delay (.in(~(A | B | C | D)), .out(Y));
endmodule

module sg13g2_a21o_1 (output logic X, input logic A1, A2, B1);
    gl_cell_delay #(.RISE(0.131), .FALL(0.143)) delay (.in((A1 & A2) | B1), .out(X));
endmodule

module sg13g2_a21oi_1 (output logic Y, input logic A1, A2, B1);
    gl_cell_delay #(.RISE(0.107), .FALL(0.091)) delay (.in(~((A1 & A2) | B1)), .out(Y));
endmodule

module sg13g2_a221oi_1 (output logic Y, input logic A1, A2, B1, B2, C1);
    gl_cell_delay #(.RISE(0.185), .FALL(0.107)) delay (.in(~((A1 & A2) | (B1 & B2) | C1)), .out(Y));
endmodule

module sg13g2_a22oi_1 (output logic Y, input logic A1, A2, B1, B2);
    gl_cell_delay #(.RISE(0.115), .FALL(0.097)) delay (.in(~((A1 & A2) | (B1 & B2))), .out(Y));
endmodule

module sg13g2_o21ai_1 (output logic Y, input logic A1, A2, B1);
    gl_cell_delay #(.RISE(0.124), .FALL(0.092)) delay (.in(~((A1 | A2) & B1)), .out(Y));
endmodule

module sg13g2_xor2_1 (output logic X, input logic A, B);
    gl_cell_delay #(.RISE(0.132), .FALL(0.128)) delay (.in(A ^ B), .out(X));
endmodule

module sg13g2_xnor2_1 (output logic Y, input logic A, B);
    gl_cell_delay #(.RISE(0.116), .FALL(0.124)) delay (.in(~(A ^ B)), .out(Y));
endmodule

module sg13g2_mux2_1 (output logic X, input logic A0, A1, S);
    gl_cell_delay #(.RISE(0.161), .FALL(0.184)) delay (.in(S ? A1 : A0), .out(X));
endmodule

module sg13g2_tiehi (output logic L_HI);
    assign L_HI = 1'b1;
endmodule

module sg13g2_tielo (output logic L_LO);
    assign L_LO = 1'b0;
endmodule

// -----------------------------------------------------------------------------
// Register with reset
// -----------------------------------------------------------------------------
// Setup 0.12 ns and hold 0.07 ns are the Liberty's figures for a 0.5 ns clock
// slew, which is slower than gclk at tt, so both are on the safe side.
module sg13g2_dfrbpq_1 (output logic Q, input logic D, CLK, RESET_B);
    localparam real SETUP = 0.12;
    localparam real HOLD  = 0.07;

    logic state = 1'b0;
    real  clock_time = -1.0e9;
    real  data_time  = -1.0e9;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            state <= 1'b0;
        else
            state <= D;

    always @(posedge CLK)
        if (RESET_B) begin
            gl_cell_timing::timing_check($realtime - data_time < SETUP * gl_cell_timing::scale,
                                         $sformatf("setup of %m"));
            clock_time = $realtime;
        end

    always @(D) begin
        if (RESET_B)
            gl_cell_timing::timing_check($realtime - clock_time < HOLD * gl_cell_timing::scale,
                                         $sformatf("hold of %m"));
        data_time = $realtime;
    end

    gl_cell_delay #(.RISE(0.220), .FALL(0.214)) clock_to_q (.in(state), .out(Q));
endmodule

// -----------------------------------------------------------------------------
// Latch, transparent while GATE_N is low
// -----------------------------------------------------------------------------
module sg13g2_dllrq_1 (output logic Q, input logic D, GATE_N, RESET_B);
    localparam real SETUP = 0.08;
    localparam real HOLD  = 0.09;

    logic state = 1'b0;
    real  close_time = -1.0e9;
    real  data_time  = -1.0e9;

    always @(D or GATE_N or RESET_B)
        if (!RESET_B)
            state = 1'b0;
        else if (!GATE_N)
            state = D;

    always @(posedge GATE_N)
        if (RESET_B) begin
            gl_cell_timing::timing_check($realtime - data_time < SETUP * gl_cell_timing::scale,
                                         $sformatf("setup of %m"));
            close_time = $realtime;
        end

    always @(D) begin
        if (RESET_B)
            gl_cell_timing::timing_check($realtime - close_time < HOLD * gl_cell_timing::scale,
                                         $sformatf("hold of %m"));
        data_time = $realtime;
    end

    gl_cell_delay #(.RISE(0.258), .FALL(0.207)) gate_to_q (.in(state), .out(Q));
endmodule
