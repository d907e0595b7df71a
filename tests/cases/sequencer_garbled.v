module gl_sequencer(clk, rst_n, en, we, addr, din, mode, rep, row, wlr, wlw, fbo, wd_en, pre_n, le, dq);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  sg13g2_and2_1 _05_ (
    .A(en_q),
    .B(we_q
