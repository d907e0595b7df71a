* -----------------------------------------------------------------------------
* gl_sequencer.sp    gl_sequencer gate netlist, generated
* -----------------------------------------------------------------------------
* Written by tools/netlist_spice.py build/rtl/gl_sequencer.json -o cells/gl_sequencer.sp. Edit the RTL, not this file.

.subckt gl_sequencer clk rst_n en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7
+ din8 din9 din10 din11 din12 din13 din14 din15 mode rep row0 row1 row2 row3 wlr wlw fbo wd_en pre_n
+ le dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vdd vss

xn56            n56 en_q we_q vdd vss sg13g2_and2_1
xn58            n58 mode wl_tail4 vdd vss sg13g2_nor2b_1
xn61            n61 ck_delayed wl_tail2 n58 vdd vss sg13g2_or3_1
xwd_en_int      wd_en_int n56 n61 fbo_delayed vdd vss sg13g2_a21o_1
xfbo_int        fbo_int ck_delayed n56 vdd vss sg13g2_and2_1
xwl_any         wl_any wlr wlw vdd vss sg13g2_or2_1
xwlw_int        wlw_int mode fbo_delayed vdd vss sg13g2_nor2b_1
xpre_n_int      pre_n_int fbo_delayed le_delayed ck_access n61 vdd vss sg13g2_or4_1
xn70            n70 we_q en_q vdd vss sg13g2_nor2b_1
xn71            n71 mode fbo_delayed n70 ck_delayed vdd vss sg13g2_a22oi_1
xwlr_int        wlr_int n71 vdd vss sg13g2_inv_1
xle_int         le_int rep n61 n70 vdd vss sg13g2_and3_1
xrow0           row0 clk addr0 rst_n vdd vss sg13g2_dfrbpq_1
xrow1           row1 clk addr1 rst_n vdd vss sg13g2_dfrbpq_1
xrow2           row2 clk addr2 rst_n vdd vss sg13g2_dfrbpq_1
xrow3           row3 clk addr3 rst_n vdd vss sg13g2_dfrbpq_1
xdq0            dq0 clk din0 rst_n vdd vss sg13g2_dfrbpq_1
xdq1            dq1 clk din1 rst_n vdd vss sg13g2_dfrbpq_1
xdq2            dq2 clk din2 rst_n vdd vss sg13g2_dfrbpq_1
xdq3            dq3 clk din3 rst_n vdd vss sg13g2_dfrbpq_1
xdq4            dq4 clk din4 rst_n vdd vss sg13g2_dfrbpq_1
xdq5            dq5 clk din5 rst_n vdd vss sg13g2_dfrbpq_1
xdq6            dq6 clk din6 rst_n vdd vss sg13g2_dfrbpq_1
xdq7            dq7 clk din7 rst_n vdd vss sg13g2_dfrbpq_1
xdq8            dq8 clk din8 rst_n vdd vss sg13g2_dfrbpq_1
xdq9            dq9 clk din9 rst_n vdd vss sg13g2_dfrbpq_1
xdq10           dq10 clk din10 rst_n vdd vss sg13g2_dfrbpq_1
xdq11           dq11 clk din11 rst_n vdd vss sg13g2_dfrbpq_1
xdq12           dq12 clk din12 rst_n vdd vss sg13g2_dfrbpq_1
xdq13           dq13 clk din13 rst_n vdd vss sg13g2_dfrbpq_1
xdq14           dq14 clk din14 rst_n vdd vss sg13g2_dfrbpq_1
xdq15           dq15 clk din15 rst_n vdd vss sg13g2_dfrbpq_1
xen_q           en_q clk en rst_n vdd vss sg13g2_dfrbpq_1
xwe_q           we_q clk we rst_n vdd vss sg13g2_dfrbpq_1
xaccess_gate    ck_access clk en_held vdd vss sg13g2_and2_1
xclock_delay    ck_delayed ck_access vdd vss sg13g2_dlygate4sd3_1
xenable_latch   en_held en clk rst_n vdd vss sg13g2_dllrq_1
xfbo_driver     fbo fbo_int vdd vss sg13g2_buf_4
xfeedback_delay fbo_delayed fbo_int vdd vss sg13g2_dlygate4sd3_1
xlatch_delay    le_delayed le_int vdd vss sg13g2_dlygate4sd2_1
xle_driver      le le_int vdd vss sg13g2_buf_4
xpre_n_driver   pre_n pre_n_int vdd vss sg13g2_buf_8
xtail_delay1    wl_tail1 wl_any vdd vss sg13g2_dlygate4sd3_1
xtail_delay2    wl_tail2 wl_tail1 vdd vss sg13g2_dlygate4sd3_1
xtail_delay3    wl_tail3 wl_tail2 vdd vss sg13g2_dlygate4sd3_1
xtail_delay4    wl_tail4 wl_tail3 vdd vss sg13g2_dlygate4sd3_1
xwd_en_driver   wd_en wd_en_int vdd vss sg13g2_buf_4
xwlr_driver     wlr wlr_int vdd vss sg13g2_buf_4
xwlw_driver     wlw wlw_int vdd vss sg13g2_buf_4

.ends gl_sequencer
