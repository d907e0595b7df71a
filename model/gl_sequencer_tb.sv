// -----------------------------------------------------------------------------
// gl_sequencer_tb.sv    sequencer in the macro, checked against the model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gl_sequencer_tb;

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] READ  = 2'd1;
    localparam logic [1:0] WRITE = 2'd2;

    // a host that moves its inputs this long after the CLK edge
    localparam real HOST_DELAY = 0.15;

    // -------------------------------------------------------------------------
    // Macro
    // -------------------------------------------------------------------------
    logic        clk = 1'b0, en = 1'b0, we = 1'b0, mode = 1'b1, sleep = 1'b1;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    wire  [15:0] dout, reference_dout;

    wire         gclk, iso_n, en_d, we_d, rep;
    wire  [3:0]  addr_d, row;
    wire  [15:0] din_d, dq, wordlines, feedback_open;
    wire         wlr, wlw, fbo, wd_en, pre_n, le;

    gl_power_behaviour power (.clk(clk), .sleep(sleep), .gclk(gclk), .iso_n(iso_n));

    gl_input_behaviour inputs (
        .en(en), .we(we), .addr(addr), .din(din),
        .en_d(en_d), .we_d(we_d), .addr_d(addr_d), .din_d(din_d));

    gl_sequencer sequencer (
        .clk(gclk), .rst_n(iso_n), .en(en_d), .we(we_d), .addr(addr_d), .din(din_d),
        .mode(mode), .rep(rep), .row(row), .wlr(wlr), .wlw(wlw), .fbo(fbo), .wd_en(wd_en),
        .pre_n(pre_n), .le(le), .dq(dq));

    gl_core_behaviour core (
        .row(row), .wlr(wlr), .wlw(wlw), .fbo(fbo), .wd_en(wd_en), .pre_n(pre_n), .le(le),
        .dq(dq), .iso_n(iso_n), .rep(rep), .dout(dout), .wordlines(wordlines),
        .feedback_open(feedback_open));

    // The model's mode pin only checks its parameter set against the pin, and
    // its timing comes from that set alone. It is held at the set's mode, so
    // that in low-power cycles it serves as the data reference only.
    gl_macro_model reference (
        .clk(clk), .en(en), .we(we), .addr(addr), .din(din), .dout(reference_dout),
        .mode(1'b1), .sleep(sleep));

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    logic [1:0]  access = IDLE;
    logic [15:0] written_data = '0;

    gl_phase_checks phases (
        .clk(clk), .access(access), .fast(mode), .written_data(written_data), .row(row),
        .wlr(wlr), .wlw(wlw), .fbo(fbo), .wd_en(wd_en), .pre_n(pre_n), .le(le), .rep(rep),
        .dq(dq), .wordlines(wordlines), .feedback_open(feedback_open));

    int   checks   = 0;
    int   failures = 0;
    int   reads    = 0;
    logic dout_held_low = 1'b1;

    function automatic void check(input logic good, input string rule);
        checks++;
        if (!good) begin
            failures++;
            $display("%0.3f ns  output: %s", $realtime, rule);
        end
    endfunction

    // DOUT changes only in reads, once a read, and is low in sleep and after
    // wake until the first read
    int dout_changes [0:15];

    initial
        for (int b = 0; b < 16; b++)
            dout_changes[b] = 0;

    always @(dout)
        check(access == READ || ((sleep || !iso_n) && dout == '0), "DOUT changed outside a read");

    for (genvar b = 0; b < 16; b++) begin : edges
        always @(dout[b]) dout_changes[b]++;
    end

    logic [1:0] ending = IDLE;

    always @(posedge clk) begin
        if (ending == READ) begin
            logic twice = 1'b0;
            for (int b = 0; b < 16; b++)
                twice |= dout_changes[b] > 1;
            check(!twice, "a DOUT bit changed twice in one read");
        end
        for (int b = 0; b < 16; b++)
            dout_changes[b] = 0;
        ending = access;
    end

    initial forever begin
        #1.0;
        if (dout_held_low)
            check(dout == '0 && reference_dout == '0, "DOUT high in sleep or before the first read");
    end

    // -------------------------------------------------------------------------
    // Cycles
    // -------------------------------------------------------------------------
    int stirred = 0;

    // Idle cycles and reads move ADDR and DIN as well, which the sequencer
    // must not act on.
    function automatic logic [15:0] stir;
        stirred++;
        return 16'(stirred * 16'h3b1d) ^ 16'ha5c3;
    endfunction

    task automatic compare_read;
        #(0.9 * gl_macro_timing::period);
        check(dout == reference_dout,
              $sformatf("DOUT %h against the model's %h", dout, reference_dout));
        reads++;
    endtask

    // The task starts HOST_DELAY after an edge. It sets the inputs for the
    // next edge and returns HOST_DELAY after it.
    task automatic cycle(input logic [1:0] kind, input logic [3:0] address = '0,
                         input logic [15:0] data = '0);
        logic [15:0] noise = stir();
        en   = kind != IDLE;
        we   = kind == WRITE;
        addr = kind == IDLE ? noise[3:0] : address;
        din  = kind == WRITE ? data : noise;

        #(0.5 * gl_macro_timing::period - HOST_DELAY);
        clk = 1'b0;
        #(0.5 * gl_macro_timing::period);
        access = kind;
        if (kind == WRITE)
            written_data = data;
        if (kind == READ)
            dout_held_low = 1'b0;
        clk = 1'b1;
        if (kind == READ)
            fork
                compare_read();
            join_none
        #(HOST_DELAY);
    endtask

    // Called after an idle edge. MODE and the supply change 1 ns into the low
    // phase of that idle cycle, MODE first when going down and last when
    // going up, and the low phase then takes the new period.
    task automatic change_mode(input logic fast);
        #(0.5 * gl_macro_timing::period - HOST_DELAY);
        clk = 1'b0;
        #(1.0);
        if (!fast)
            mode = 1'b0;
        gl_macro_timing::select(fast);
        gl_cell_timing::scale = gl_macro_timing::cell_scale;
        mode = fast;
        #(0.5 * gl_macro_timing::period);
        access = IDLE;
        clk = 1'b1;
        #(HOST_DELAY);
    endtask

    // CLK stops low, SLEEP rises and falls with it stopped, and the first
    // edge comes tWAKE (7 ns) or more after SLEEP falls.
    task automatic sleep_and_wake(input real length);
        en = 1'b0;
        #(0.5 * gl_macro_timing::period - HOST_DELAY);
        clk = 1'b0;
        #(2.0);
        sleep = 1'b1;
        @(negedge iso_n);
        #(gl_macro_timing::output_driver + 0.01);
        dout_held_low = 1'b1;
        #(length);
        sleep = 1'b0;
        #(7.0);
    endtask

    function automatic logic [15:0] word(input int address, input int pass);
        return 16'(address * 16'h1111) ^ 16'(pass * 16'h5a5a) ^ 16'h0f0f;
    endfunction

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        wait (reference.loaded);
        gl_macro_timing::select(1'b1);
        gl_cell_timing::scale = gl_macro_timing::cell_scale;

        // power-up from sleep, fast mode
        #(20.0);
        sleep = 1'b0;
        #(5.0);
        repeat (2) cycle(IDLE);

        // back-to-back writes and reads of every word
        for (int a = 0; a < 16; a++)
            cycle(WRITE, a[3:0], word(a, 0));
        for (int a = 0; a < 16; a++)
            cycle(READ, a[3:0]);

        // one-cycle EN pulses, and a read and a write next to each other
        cycle(IDLE);
        cycle(WRITE, 4'd3, 16'hffff);
        cycle(IDLE);
        cycle(READ, 4'd3);
        cycle(IDLE);
        cycle(WRITE, 4'd12, 16'h0000);
        cycle(IDLE);
        cycle(READ, 4'd12);
        cycle(WRITE, 4'd12, 16'hffff);
        cycle(READ, 4'd12);
        cycle(READ, 4'd3);
        cycle(WRITE, 4'd3, 16'h0000);
        cycle(READ, 4'd3);
        repeat (3) cycle(IDLE);

        // low-power mode, entered and left with EN low for a cycle
        change_mode(1'b0);
        cycle(IDLE);
        for (int a = 0; a < 16; a++)
            cycle(READ, a[3:0]);
        cycle(IDLE);
        cycle(WRITE, 4'd5, 16'h1234);
        cycle(IDLE);
        cycle(READ, 4'd5);
        cycle(IDLE);
        for (int a = 0; a < 16; a += 2)
            cycle(WRITE, a[3:0], word(a, 1));
        for (int a = 0; a < 16; a++)
            cycle(READ, a[3:0]);
        cycle(WRITE, 4'd9, 16'hffff);
        cycle(READ, 4'd9);
        cycle(WRITE, 4'd9, 16'h0000);
        cycle(READ, 4'd9);
        repeat (2) cycle(IDLE);

        change_mode(1'b1);
        cycle(IDLE);
        for (int a = 0; a < 16; a++)
            cycle(WRITE, a[3:0], word(a, 2));
        cycle(READ, 4'd0);
        cycle(READ, 4'd15);
        cycle(IDLE);

        // sleep, then every word read back
        sleep_and_wake(200.0);
        cycle(IDLE);
        for (int a = 0; a < 16; a++)
            cycle(READ, a[3:0]);
        cycle(WRITE, 4'd6, 16'h8001);
        cycle(READ, 4'd6);
        repeat (2) cycle(IDLE);

        checks   += phases.checks + gl_cell_timing::checks;
        failures += phases.failures + gl_cell_timing::violations;
        phases.report();
        $display("reads = %0d", reads);
        $display("bitline_contentions = %0d", core.contentions);
        $display("unsafe_writes = %0d", core.unsafe_writes);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A run that does not reach the end of the sequence has failed.
    initial begin
        #(100000.0);
        $fatal(1, "gl_sequencer_tb: sequence not finished within 100 us");
    end

endmodule
