// -----------------------------------------------------------------------------
// gl_macro_model.sv    real-number model of the gislatch macro
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gl_macro_model (
    input  logic        clk,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  logic        mode,
    input  logic        sleep
);

    localparam int WORDS       = 16;
    localparam int BITS        = 16;
    localparam int MAX_ENTRIES = 64;

    // -------------------------------------------------------------------------
    // Parameters from the block runs
    // -------------------------------------------------------------------------
    string names  [0:MAX_ENTRIES-1];
    real   values [0:MAX_ENTRIES-1];
    int    entries = 0;
    logic  loaded  = 1'b0;

    real mode_parameter, period_ns, vdd_v;
    real t_clk_gclk_ns, t_gclk_wlr_ns, t_wlr_wl_ns;
    real c_bl_ff, c_rbl_ff, i_cell_ua, i_rep_ua, v_trip_v;
    real t_sense_ns, t_rep_le_ns, t_le_q_ns, t_q_dout_ns;

    // read timing, in ns (fF times V over uA is ns)
    real t_wl_ns, t_bl_ns, t_rbl_ns, t_le_ns, t_access_ns;
    real margin_read0_le_ns;

    // margins of each stored or written value
    logic read_holds  [0:1];
    logic write_holds [0:1];

    task automatic load_parameters(input string file);
        int    handle, count;
        string name;
        real   value;

        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "gl_macro_model: cannot open %s", file);
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %f\n", name, value);
            if (count == 2) begin
                if (entries == MAX_ENTRIES)
                    $fatal(1, "gl_macro_model: more than %0d parameters", MAX_ENTRIES);
                names[entries]  = name;
                values[entries] = value;
                entries++;
            end else if (count > 0) begin
                $fatal(1, "gl_macro_model: unparsed line in %s after %s", file, name);
            end
        end
        $fclose(handle);
    endtask

    task automatic fetch(input string key, output real value);
        string name;
        for (int k = 0; k < entries; k++) begin
            name = names[k];
            if (name == key) begin
                value = values[k];
                return;
            end
        end
        $fatal(1, "gl_macro_model: missing parameter %s", key);
    endtask

    function automatic logic starts_with(input string name, input string prefix);
        if (name.len() < prefix.len())
            return 1'b0;
        return name.substr(0, prefix.len() - 1) == prefix;
    endfunction

    // every margin of the group and of "any" at least 0
    function automatic logic margins_hold(input string group);
        string name;
        for (int k = 0; k < entries; k++) begin
            name = names[k];
            if ((starts_with(name, group) || starts_with(name, "margin_any_")) && values[k] < 0.0)
                return 1'b0;
        end
        return 1'b1;
    endfunction

    // -------------------------------------------------------------------------
    // Read equations
    // -------------------------------------------------------------------------
    task automatic read_timing;
        t_wl_ns  = t_clk_gclk_ns + t_gclk_wlr_ns + t_wlr_wl_ns;
        t_bl_ns  = c_bl_ff  * (vdd_v - v_trip_v) / i_cell_ua;
        t_rbl_ns = c_rbl_ff * (vdd_v - v_trip_v) / i_rep_ua;
        t_le_ns  = t_wl_ns + t_rbl_ns + t_sense_ns + t_rep_le_ns;
        t_access_ns = t_le_ns + t_le_q_ns + t_q_dout_ns;

        // a 0 is read only where its bitline trips the sense before le opens the latch
        margin_read0_le_ns = t_le_ns - (t_wl_ns + t_bl_ns + t_sense_ns);
    endtask

    initial begin
        string file, name;

        if (!$value$plusargs("parameters=%s", file))
            file = "model_parameters.txt";
        load_parameters(file);

        fetch("mode",          mode_parameter);
        fetch("period_ns",     period_ns);
        fetch("vdd_v",         vdd_v);
        fetch("t_clk_gclk_ns", t_clk_gclk_ns);
        fetch("t_gclk_wlr_ns", t_gclk_wlr_ns);
        fetch("t_wlr_wl_ns",   t_wlr_wl_ns);
        fetch("c_bl_ff",       c_bl_ff);
        fetch("c_rbl_ff",      c_rbl_ff);
        fetch("i_cell_ua",     i_cell_ua);
        fetch("i_rep_ua",      i_rep_ua);
        fetch("v_trip_v",      v_trip_v);
        fetch("t_sense_ns",    t_sense_ns);
        fetch("t_rep_le_ns",   t_rep_le_ns);
        fetch("t_le_q_ns",     t_le_q_ns);
        fetch("t_q_dout_ns",   t_q_dout_ns);

        if (i_cell_ua <= 0.0 || i_rep_ua <= 0.0 || c_bl_ff <= 0.0 || c_rbl_ff <= 0.0)
            $fatal(1, "gl_macro_model: read currents and bitline loads must be positive");
        if (v_trip_v <= 0.0 || v_trip_v >= vdd_v)
            $fatal(1, "gl_macro_model: v_trip_v %g is outside 0 to vdd_v %g", v_trip_v, vdd_v);

        read_timing();

        // margin_read0_le_ns joins the table, so that it is printed and judged with the rest
        for (int k = 0; k < entries; k++) begin
            name = names[k];
            if (name == "margin_read0_le_ns")
                $fatal(1, "gl_macro_model: margin_read0_le_ns is the model's own");
        end
        names[entries]  = "margin_read0_le_ns";
        values[entries] = margin_read0_le_ns;
        entries++;

        read_holds[0]  = margins_hold("margin_read0_");
        read_holds[1]  = margins_hold("margin_read1_");
        write_holds[0] = margins_hold("margin_write0_");
        write_holds[1] = margins_hold("margin_write1_");

        $display("t_wl_ns = %g", t_wl_ns);
        $display("t_bl_ns = %g", t_bl_ns);
        $display("t_rbl_ns = %g", t_rbl_ns);
        $display("t_le_ns = %g", t_le_ns);
        $display("t_model_access_ns = %g", t_access_ns);
        for (int k = 0; k < entries; k++) begin
            name = names[k];
            if (starts_with(name, "margin_"))
                $display("%s = %g", name, values[k]);
        end
        loaded = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Array and access
    // -------------------------------------------------------------------------
    logic [BITS-1:0] memory [0:WORDS-1];
    logic [BITS-1:0] q;
    real             q_edge_ns;       // clock edge of the read that last set q

    initial begin
        for (int a = 0; a < WORDS; a++)
            memory[a] = '0;
        q         = '0;
        q_edge_ns = 0.0;
    end

    always @(posedge clk) begin
        logic [BITS-1:0] word;

        if (loaded && !sleep && en) begin
            if (mode !== (mode_parameter > 0.5))
                $fatal(1, "gl_macro_model: mode pin %b against parameters of mode %g",
                       mode, mode_parameter);
            word = memory[addr];
            if (we) begin
                for (int b = 0; b < BITS; b++)
                    if (write_holds[din[b]])
                        word[b] = din[b];
                memory[addr] = word;
            end else begin
                for (int b = 0; b < BITS; b++)
                    if (!read_holds[word[b]])
                        word[b] = !word[b];
                q_edge_ns <= #(t_le_ns + t_le_q_ns) $realtime;
                q         <= #(t_le_ns + t_le_q_ns) word;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Outputs, low in sleep and from wake until the first read
    // -------------------------------------------------------------------------
    logic [BITS-1:0] dout_driven;
    real             dout_edge_ns;    // clock edge of the read that DOUT shows

    initial begin
        dout_driven  = '0;
        dout_edge_ns = 0.0;
    end

    always @(q) begin
        dout_edge_ns <= #(t_q_dout_ns) q_edge_ns;
        dout_driven  <= #(t_q_dout_ns) q;
    end

    always @(posedge sleep) begin
        q           <= '0;
        dout_driven <= '0;
    end

    assign dout = sleep ? '0 : dout_driven;

endmodule
