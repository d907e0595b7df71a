// -----------------------------------------------------------------------------
// gl_sequencer.sv    access registers and cycle phases
// -----------------------------------------------------------------------------
module gl_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        mode,
    input  logic        rep,
    output logic [3:0]  row,
    output logic        wlr,
    output logic        wlw,
    output logic        fbo,
    output logic        wd_en,
    output logic        pre_n,
    output logic        le,
    output logic [15:0] dq
);

    logic en_q, we_q;
    logic rd, wr;
    logic en_held, ck_access, ck_delayed;
    logic fbo_int, fbo_delayed;
    logic wlr_int, wlw_int, wl_any;
    logic wl_tail1, wl_tail2, wl_tail3, wl_tail4, wl_tail;
    logic wd_en_int, le_int, le_delayed, pre_n_int;

    // -------------------------------------------------------------------------
    // Access registers
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_q <= 1'b0;
            we_q <= 1'b0;
            row  <= '0;
            dq   <= '0;
        end else begin
            en_q <= en;
            we_q <= we;
            row  <= addr;
            dq   <= din;
        end
    end

    assign rd = en_q & ~we_q;
    assign wr = en_q & we_q;

    // -------------------------------------------------------------------------
    // Access clock
    // -------------------------------------------------------------------------
    // EN passes a latch that is open while clk is low, so the AND below sees a
    // steady enable for the whole high phase. No phase, precharge off included,
    // then moves in a cycle with EN low, and nothing depends on the moment
    // en_q and we_q change after the edge.
    (* keep *) sg13g2_dllrq_1 enable_latch (.Q(en_held), .D(en), .GATE_N(clk), .RESET_B(rst_n));
    (* keep *) sg13g2_and2_1  access_gate  (.X(ck_access), .A(clk), .B(en_held));

    // Margin past clock-to-q and predecode, and for precharge off
    (* keep *) sg13g2_dlygate4sd3_1 clock_delay (.X(ck_delayed), .A(ck_access));

    // -------------------------------------------------------------------------
    // Feedback and wordlines
    // -------------------------------------------------------------------------
    assign fbo_int = ck_delayed & wr;

    // Write wordline rises after the feedback has opened and falls after it
    // has closed
    (* keep *) sg13g2_dlygate4sd3_1 feedback_delay (.X(fbo_delayed), .A(fbo_int));

    assign wlr_int = (ck_delayed & rd) | (fbo_delayed & mode);
    assign wlw_int = fbo_delayed & ~mode;

    // -------------------------------------------------------------------------
    // Wordline tail
    // -------------------------------------------------------------------------
    // The tail starts from the buffered wordline outputs. Low-power mode adds
    // three more delay cells, because its wordline falls through level
    // shifters at 0.76 V and its low phase is 50 ns long.
    assign wl_any = wlr | wlw;

    (* keep *) sg13g2_dlygate4sd3_1 tail_delay1 (.X(wl_tail1), .A(wl_any));
    (* keep *) sg13g2_dlygate4sd3_1 tail_delay2 (.X(wl_tail2), .A(wl_tail1));
    (* keep *) sg13g2_dlygate4sd3_1 tail_delay3 (.X(wl_tail3), .A(wl_tail2));
    (* keep *) sg13g2_dlygate4sd3_1 tail_delay4 (.X(wl_tail4), .A(wl_tail3));

    assign wl_tail = wl_tail1 | (~mode & wl_tail4);

    // -------------------------------------------------------------------------
    // Write driver, output latch and precharge
    // -------------------------------------------------------------------------
    assign wd_en_int = fbo_int | fbo_delayed | (wr & wl_tail);
    assign le_int    = rd & rep & (ck_delayed | wl_tail);

    (* keep *) sg13g2_dlygate4sd2_1 latch_delay (.X(le_delayed), .A(le_int));

    assign pre_n_int = ck_access | ck_delayed | wl_tail | wd_en_int | le_delayed;

    // -------------------------------------------------------------------------
    // Output drivers
    // -------------------------------------------------------------------------
    (* keep *) sg13g2_buf_4 wlr_driver   (.X(wlr),   .A(wlr_int));
    (* keep *) sg13g2_buf_4 wlw_driver   (.X(wlw),   .A(wlw_int));
    (* keep *) sg13g2_buf_4 fbo_driver   (.X(fbo),   .A(fbo_int));
    (* keep *) sg13g2_buf_4 wd_en_driver (.X(wd_en), .A(wd_en_int));
    (* keep *) sg13g2_buf_4 le_driver    (.X(le),    .A(le_int));
    (* keep *) sg13g2_buf_8 pre_n_driver (.X(pre_n), .A(pre_n_int));

endmodule
