// -----------------------------------------------------------------------------
// gl_core_behaviour.sv    rows, array, columns, sense and DOUT
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Bitlines are real levels, a share of the supply, advanced in steps of
// 10 ps. VDDP is not collapsed in sleep. The cells keep their data, and the
// sense outputs and DOUT are held low while iso_n is low.
module gl_core_behaviour (
    input  logic [3:0]  row,
    input  logic        wlr,
    input  logic        wlw,
    input  logic        fbo,
    input  logic        wd_en,
    input  logic        pre_n,
    input  logic        le,
    input  logic [15:0] dq,
    input  logic        iso_n,
    output logic        rep,
    output logic [15:0] dout,
    output logic [15:0] wordlines,
    output logic [15:0] feedback_open
);

    localparam real STEP = 0.01;

    int contentions = 0;
    int unsafe_writes = 0;

    // -------------------------------------------------------------------------
    // Rows
    // -------------------------------------------------------------------------
    // A row's gate passes wlr or wlw, but not both, as the predecoder does.
    logic [15:0] wordline_select, feedback_select;

    always_comb
        for (int r = 0; r < 16; r++) begin
            wordline_select[r] = iso_n && row == r[3:0] && (wlr ^ wlw);
            feedback_select[r] = iso_n && row == r[3:0] && fbo;
        end

    for (genvar r = 0; r < 16; r++) begin : rows
        gl_line_delay wordline (
            .rise(gl_macro_timing::wordline), .fall(gl_macro_timing::wordline),
            .in(wordline_select[r]), .out(wordlines[r]));
        gl_line_delay feedback (
            .rise(gl_macro_timing::wordline), .fall(gl_macro_timing::wordline),
            .in(feedback_select[r]), .out(feedback_open[r]));
    end

    // -------------------------------------------------------------------------
    // Array and bitlines
    // -------------------------------------------------------------------------
    logic [15:0] cells [0:15];
    logic [15:0] written;
    real         bitlines [0:15];
    real         replica_bitline;
    logic [15:0] data_low;
    logic        replica_low;

    initial begin
        for (int r = 0; r < 16; r++)
            cells[r] = '0;
        for (int b = 0; b < 16; b++)
            bitlines[b] = 1.0;
        replica_bitline = 1.0;
        written         = '0;
        data_low        = '0;
        replica_low     = 1'b0;
    end

    function automatic real toward(input real level, input real target, input real full_swing);
        real change = STEP / full_swing;
        if (level < target)
            return level + change > target ? target : level + change;
        return level - change < target ? target : level - change;
    endfunction

    task automatic advance;
        real fall_rate, replica_rate;
        logic any_wordline;

        fall_rate    = STEP * (1.0 - gl_macro_timing::trip) / gl_macro_timing::bitline;
        replica_rate = STEP * (1.0 - gl_macro_timing::trip) / gl_macro_timing::replica;
        any_wordline = |wordlines;

        for (int b = 0; b < 16; b++) begin
            logic pulled_down = 1'b0;
            for (int r = 0; r < 16; r++)
                if (wordlines[r] && !cells[r][b])
                    pulled_down = 1'b1;

            // The precharge device and the write driver fight when both are
            // on, and the bitline is taken to half supply, where it reads neither way.
            if (!pre_n && wd_en && !dq[b]) begin
                bitlines[b] = 0.5;
                contentions++;
            end else if (wd_en)
                bitlines[b] = toward(bitlines[b], dq[b] ? 1.0 : 0.0, gl_macro_timing::drive);
            else if (!pre_n)
                bitlines[b] = toward(bitlines[b], 1.0, gl_macro_timing::restore);
            else if (pulled_down)
                bitlines[b] = bitlines[b] - fall_rate < 0.0 ? 0.0 : bitlines[b] - fall_rate;

            data_low[b] = bitlines[b] < gl_macro_timing::trip;
        end

        // every row's replica cell reads 0
        if (!pre_n)
            replica_bitline = toward(replica_bitline, 1.0, gl_macro_timing::restore);
        else if (any_wordline)
            replica_bitline = replica_bitline - replica_rate < 0.0 ? 0.0 : replica_bitline - replica_rate;
        replica_low = replica_bitline < gl_macro_timing::trip;

        // cells with their feedback open follow the bitline
        for (int r = 0; r < 16; r++)
            if (wordlines[r] && feedback_open[r]) begin
                for (int b = 0; b < 16; b++)
                    cells[r][b] = bitlines[b] >= 0.5;
                written[r] = 1'b1;
            end
    endtask

    initial forever begin
        #(STEP);
        advance();
    end

    // A cell whose wordline fell before its feedback closed is left to the
    // charge on its open node. It is stored inverted here, so that the reads
    // show the failure.
    for (genvar r = 0; r < 16; r++) begin : restore
        always @(negedge feedback_open[r]) begin
            if (written[r] && !wordlines[r]) begin
                cells[r] = ~cells[r];
                unsafe_writes++;
            end
            written[r] = 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Sense, output latch and DOUT
    // -------------------------------------------------------------------------
    logic [15:0] sense_out, store, q, driven;
    logic        replica_sense;

    for (genvar b = 0; b < 16; b++) begin : sense
        gl_line_delay inverter (
            .rise(gl_macro_timing::sense), .fall(gl_macro_timing::sense),
            .in(data_low[b]), .out(sense_out[b]));
        gl_line_delay latch (
            .rise(gl_macro_timing::latch), .fall(gl_macro_timing::latch),
            .in(store[b]), .out(q[b]));
        gl_line_delay driver (
            .rise(gl_macro_timing::output_driver), .fall(gl_macro_timing::output_driver),
            .in(q[b] & iso_n), .out(driven[b]));
    end

    gl_line_delay replica_inverter (
        .rise(gl_macro_timing::sense), .fall(gl_macro_timing::sense),
        .in(replica_low & iso_n), .out(replica_sense));

    // preset while isolated, open while le is high
    always @(le or sense_out or iso_n)
        if (!iso_n)
            store = '0;
        else if (le)
            store = ~sense_out;

    assign rep  = replica_sense;
    assign dout = driven;

endmodule
