// -----------------------------------------------------------------------------
// gl_sequencer_reset_tb.sv    sequencer outputs known under reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gl_sequencer_reset_tb;

    localparam real PERIOD = 10.0;
    localparam int  SEED   = 20251;

    logic        clk, rst_n, en, we, mode, rep;
    logic [3:0]  addr;
    logic [15:0] din;

    wire  [3:0]  row;
    wire  [15:0] dq;
    wire         wlr, wlw, fbo, wd_en, pre_n, le;

    gl_sequencer dut (
        .clk(clk), .rst_n(rst_n), .en(en), .we(we), .addr(addr), .din(din), .mode(mode),
        .rep(rep), .row(row), .wlr(wlr), .wlw(wlw), .fbo(fbo), .wd_en(wd_en), .pre_n(pre_n),
        .le(le), .dq(dq));

    wire [51:0] outputs = {row, wlr, wlw, fbo, wd_en, pre_n, le, dq};

    function automatic string name(input int bit_index);
        string controls [0:5] = '{"le", "pre_n", "wd_en", "fbo", "wlw", "wlr"};
        if (bit_index < 16)
            return $sformatf("dq[%0d]", bit_index);
        if (bit_index < 22)
            return controls[bit_index - 16];
        return $sformatf("row[%0d]", bit_index - 22);
    endfunction

    // -------------------------------------------------------------------------
    // Judge every 0.1 ns once reset is asserted
    // -------------------------------------------------------------------------
    logic        judged  = 1'b0;
    logic [51:0] unknown = '0;
    int          samples = 0;

    always #0.1
        if (judged) begin
            samples++;
            for (int b = 0; b < 52; b++)
                if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1 && !unknown[b]) begin
                    unknown[b] = 1'b1;
                    $display("%0.1f ns  %s is %b", $realtime, name(b), outputs[b]);
                end
        end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    int seed = SEED;

    function automatic logic level(input logic may_be_unknown);
        int pick = $unsigned($random(seed)) % (may_be_unknown ? 3 : 2);
        return pick == 2 ? 1'bx : pick[0];
    endfunction

    task automatic scramble(input logic may_be_unknown);
        en   = level(may_be_unknown);
        we   = level(may_be_unknown);
        mode = level(may_be_unknown);
        rep  = level(may_be_unknown);
        for (int b = 0; b < 4; b++)
            addr[b] = level(may_be_unknown);
        for (int b = 0; b < 16; b++)
            din[b] = level(may_be_unknown);
    endtask

    // inputs move every 1.3 ns, out of step with the clock
    task automatic stir(input real length, input logic may_be_unknown);
        repeat (int'(length / 1.3)) begin
            scramble(may_be_unknown);
            #1.3;
        end
    endtask

    logic clock_running = 1'b0;
    int   count = 0;

    always #(PERIOD / 2)
        if (clock_running)
            clk = clk === 1'b1 ? 1'b0 : 1'b1;

    // The replica output follows the wordline enables in known cycles.
    logic follow_replica = 1'b0;

    always @(wlr or wlw or pre_n)
        if (follow_replica)
            rep <= #1.0 (wlr | wlw) & pre_n;

    initial begin
        clk   = 1'bx;
        rst_n = 1'bx;
        en = 1'bx; we = 1'bx; mode = 1'bx; rep = 1'bx; addr = 'x; din = 'x;
        #5.0;

        // reset with every input unknown, clock unknown, then running
        rst_n = 1'b0;
        #0.5;
        judged = 1'b1;
        #10.0;
        clk = 1'b0;
        clock_running = 1'b1;
        #40.0;

        // inputs toggling through 0, 1 and X, clock running, stopped low and high
        stir(60.0, 1'b1);
        clock_running = 1'b0;
        #(PERIOD);
        clk = 1'b0;
        stir(30.0, 1'b1);
        clk = 1'b1;
        stir(30.0, 1'b1);
        clk = 1'bx;
        stir(20.0, 1'b1);
        clk = 1'b0;

        // release with known inputs, clock low, then accesses in both modes
        scramble(1'b0);
        rep = 1'b0;
        #2.0;
        rst_n = 1'b1;
        follow_replica = 1'b1;
        #3.0;
        clock_running = 1'b1;
        repeat (12) begin
            @(negedge clk);
            #1.0;
            scramble(1'b0);
        end

        // reset again in the middle of an access, released with the clock high
        @(posedge clk);
        #1.0;
        follow_replica = 1'b0;
        rst_n = 1'b0;
        stir(40.0, 1'b1);
        scramble(1'b0);
        rep = 1'b0;
        @(posedge clk);
        #1.0;
        rst_n = 1'b1;
        follow_replica = 1'b1;
        repeat (12) begin
            @(negedge clk);
            #1.0;
            scramble(1'b0);
        end
        #(PERIOD);

        // bit by bit, because $countones gave wrong counts in Icarus 13
        for (int b = 0; b < 52; b++)
            count += unknown[b];
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
