* -----------------------------------------------------------------------------
* gl_sequencer.sp    access sequencer gate netlist
* -----------------------------------------------------------------------------
.subckt gl_sequencer clk rst_n en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 mode rep row0 row1 row2 row3 wlr wlw fbo wd_en pre_n le dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vdd vss
.ends gl_sequencer
