// -----------------------------------------------------------------------------
// gl_model_cycles.svh    clock, access cycles and checks of the model benches
// -----------------------------------------------------------------------------

logic        clk = 1'b0, en = 1'b0, we = 1'b0, mode = 1'b1, sleep = 1'b0;
logic [3:0]  addr = '0;
logic [15:0] din = '0;
wire  [15:0] dout;

gl_macro_model dut (.clk(clk), .en(en), .we(we), .addr(addr), .din(din), .dout(dout),
                    .mode(mode), .sleep(sleep));

real period_ns;
real access_ns = -1.0;
int  errors    = 0;
int  reads     = 0;

// Each DOUT change is timed from the edge of the read that made it, so that a
// read slower than the period is still timed as such.
always @(dout)
    if (!sleep && $realtime - dut.dout_edge_ns > access_ns)
        access_ns = $realtime - dut.dout_edge_ns;

// Bits are counted one by one, because $countones of an expression gave wrong
// counts in Icarus 13.
task automatic check_read(input logic [15:0] expected);
    logic [15:0] wrong;
    #(0.9 * period_ns);
    wrong = dout ^ expected;
    for (int b = 0; b < 16; b++)
        errors += wrong[b];
    reads++;
endtask

// Inputs change in the middle of the low phase, half a period before the edge,
// and a read is checked 0.9 periods after its edge.
task automatic cycle(input string operation, input logic [3:0] address,
                     input logic [15:0] data = '0, input logic [15:0] expected = '0);
    en   = operation != "idle";
    we   = operation == "write";
    addr = address;
    if (operation == "write")
        din = data;
    #(0.5 * period_ns);
    clk = 1'b1;
    if (operation == "read")
        fork
            check_read(expected);
        join_none
    #(0.5 * period_ns);
    clk = 1'b0;
endtask

task automatic start;
    wait (dut.loaded);
    period_ns = dut.period_ns;
    mode = dut.mode_parameter > 0.5;
    #(0.5 * period_ns);
endtask

task automatic finish;
    cycle("idle", 4'd0);
    cycle("idle", 4'd0);
    $display("errors = %0d", errors);
    $display("reads = %0d", reads);
    if (access_ns >= 0.0)
        $display("t_access_ns = %g", access_ns);
    $finish;
endtask
