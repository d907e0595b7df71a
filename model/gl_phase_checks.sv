// -----------------------------------------------------------------------------
// gl_phase_checks.sv    phase rules on the sequencer outputs
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Each ordering must hold by at least one small delay cell (0.2 ns at the
// typical corner, scaled with the cells in low-power mode), because the
// rules are kept by a delay-cell margin and the typical delays say nothing
// of the corners. The real wordline is the row's line from the core.
module gl_phase_checks (
    input  logic        clk,
    input  logic [1:0]  access,
    input  logic        fast,
    input  logic [15:0] written_data,
    input  logic [3:0]  row,
    input  logic        wlr,
    input  logic        wlw,
    input  logic        fbo,
    input  logic        wd_en,
    input  logic        pre_n,
    input  logic        le,
    input  logic        rep,
    input  logic [15:0] dq,
    input  logic [15:0] wordlines,
    input  logic [15:0] feedback_open
);

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] READ  = 2'd1;
    localparam logic [1:0] WRITE = 2'd2;
    localparam real        MARGIN = 0.2;

    int checks   = 0;
    int failures = 0;

    function automatic void check(input logic good, input string rule);
        checks++;
        if (!good) begin
            failures++;
            $display("%0.3f ns  phase: %s", $realtime, rule);
        end
    endfunction

    function automatic real margin;
        return MARGIN * gl_macro_timing::cell_scale;
    endfunction

    function automatic real since(input real moment);
        return $realtime - moment;
    endfunction

    // least margin of each ordering, by mode
    localparam int ORDERINGS = 5;
    string orderings [0:ORDERINGS-1] = '{"precharge_off", "feedback_open", "feedback_close",
                                          "driver_release", "precharge_on"};
    real   least [0:1][0:ORDERINGS-1];

    initial
        for (int m = 0; m < 2; m++)
            for (int k = 0; k < ORDERINGS; k++)
                least[m][k] = 1.0e9;

    function automatic logic ordered(input int ordering, input real moment);
        real elapsed = since(moment);
        if (elapsed < least[fast][ordering])
            least[fast][ordering] = elapsed;
        return elapsed >= margin();
    endfunction

    task automatic report;
        string modes [0:1] = '{"lp", "fast"};
        for (int m = 1; m >= 0; m--)
            for (int k = 0; k < ORDERINGS; k++)
                if (least[m][k] < 1.0e9)
                    $display("margin_%s_%s_ns = %0.3f", modes[m], orderings[k], least[m][k]);
    endtask

    // -------------------------------------------------------------------------
    // Edge times
    // -------------------------------------------------------------------------
    real precharge_off = -1.0e9, precharge_on = -1.0e9;
    real feedback_rise = -1.0e9, feedback_fall = -1.0e9;
    real wordline_fall = -1.0e9;
    logic any_wordline, write_wordline;

    assign any_wordline   = |wordlines;
    assign write_wordline = fast ? wlr : wlw;

    always @(posedge pre_n) precharge_off = $realtime;
    always @(posedge fbo)   feedback_rise = $realtime;
    always @(negedge fbo)   feedback_fall = $realtime;
    always @(negedge any_wordline) wordline_fall = $realtime;

    // -------------------------------------------------------------------------
    // Precharge off before any wordline rises
    // -------------------------------------------------------------------------
    always @(posedge wlr or posedge wlw)
        check(pre_n && ordered(0, precharge_off), "wordline enable rose within the margin of precharge off");

    always @(posedge any_wordline)
        check(pre_n, "row line rose with precharge on");

    always @(posedge wd_en)
        check(pre_n, "write driver on with precharge on");

    // -------------------------------------------------------------------------
    // Feedback open before the write wordline rises, closed while it is high
    // -------------------------------------------------------------------------
    always @(posedge write_wordline)
        if (access == WRITE)
            check(fbo && ordered(1, feedback_rise), "write wordline rose within the margin of the feedback opening");

    always @(negedge write_wordline)
        if (access == WRITE)
            check(!fbo && ordered(2, feedback_fall), "write wordline fell within the margin of the feedback closing");

    // -------------------------------------------------------------------------
    // Write driver released and precharge started after the row line fell
    // -------------------------------------------------------------------------
    always @(negedge wd_en)
        check(!any_wordline && !wlr && !wlw && ordered(3, wordline_fall),
              "write driver released within the margin of the row line falling");

    always @(negedge pre_n) begin
        check(!any_wordline && !wlr && !wlw && ordered(4, wordline_fall),
              "precharge started within the margin of the row line falling");
        check(!wd_en && !le, "precharge started with the write driver or the output latch on");
    end

    // -------------------------------------------------------------------------
    // DIN held from the rising edge until the write driver is released
    // -------------------------------------------------------------------------
    always @(dq)
        check(!wd_en, "DIN register changed while the write driver was on");

    always @(posedge wd_en or negedge wd_en)
        check(dq == written_data, "write driver saw other data than the write's");

    // -------------------------------------------------------------------------
    // Output latch in read cycles only, after the replica
    // -------------------------------------------------------------------------
    always @(posedge le) begin
        check(access == READ, "output latch opened outside a read");
        check(rep, "output latch opened before the replica tripped");
    end

    // -------------------------------------------------------------------------
    // Row held while a wordline or feedback gate is on
    // -------------------------------------------------------------------------
    always @(row)
        check(!wlr && !wlw && !fbo && !any_wordline && !(|feedback_open),
              "row changed while a wordline or feedback gate was on");

    // -------------------------------------------------------------------------
    // Pulses of each cycle, none in a cycle with EN low
    // -------------------------------------------------------------------------
    int   rises [0:5];
    logic [1:0] cycle_access = IDLE;
    logic       cycle_fast   = 1'b1;
    logic       cycle_seen   = 1'b0;

    initial
        for (int k = 0; k < 6; k++)
            rises[k] = 0;

    always @(posedge wlr)   rises[0]++;
    always @(posedge wlw)   rises[1]++;
    always @(posedge fbo)   rises[2]++;
    always @(posedge wd_en) rises[3]++;
    always @(posedge le)    rises[4]++;
    always @(posedge pre_n) rises[5]++;

    function automatic int expected(input int signal, input logic [1:0] kind, input logic mode_fast);
        case (signal)
            0:       return kind == READ || (kind == WRITE && mode_fast) ? 1 : 0;
            1:       return kind == WRITE && !mode_fast ? 1 : 0;
            2, 3:    return kind == WRITE ? 1 : 0;
            4:       return kind == READ ? 1 : 0;
            default: return kind == IDLE ? 0 : 1;
        endcase
    endfunction

    string names [0:5] = '{"wlr", "wlw", "fbo", "wd_en", "le", "pre_n"};

    // Every phase of a cycle must be over at the next CLK edge, and the
    // bitlines restored by then.
    // The testbench sets access before it raises clk.
    always @(posedge clk) begin
        if (cycle_seen) begin
            for (int k = 0; k < 6; k++)
                check(rises[k] == expected(k, cycle_access, cycle_fast),
                      $sformatf("%0d rising edges of %s in a cycle that expects %0d",
                                rises[k], names[k], expected(k, cycle_access, cycle_fast)));
            check(!wlr && !wlw && !fbo && !wd_en && !le && !pre_n && !any_wordline,
                  "a phase still on at the next CLK edge");
            if (cycle_access != IDLE)
                check(since(precharge_on) >= gl_macro_timing::restore,
                      "precharge on for less than the bitline restore before the next edge");
        end
        for (int k = 0; k < 6; k++)
            rises[k] = 0;
        cycle_seen   = 1'b1;
        cycle_access = access;
        cycle_fast   = fast;
    end

    always @(negedge pre_n) precharge_on = $realtime;

endmodule
