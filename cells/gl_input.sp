* -----------------------------------------------------------------------------
* gl_input.sp     input hold delay, tracks the clock gate
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* One input, an inverter into a gate of the clock gate's kind
* -----------------------------------------------------------------------------
* The registers take their clock from the inverter and series-PMOS gate in
* gl_power, 0.1 to 0.8 ns after CLK over the corners and both modes. The input
* passes the same two stages, scaled down and loaded more heavily, so that its
* delay stays above the clock's with the supply, process and temperature.
.subckt gl_hold in out vddp vss
xmpa   mid      in       vddp     vddp  sg13_lv_pmos  w=0.30u  l=0.13u   ; as the clock inverter, scaled by a tenth
xmna   mid      in       vss      vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmpb1  out_p    vss      vddp     vddp  sg13_lv_pmos  w=0.30u  l=0.13u   ; series pair, as the clock gate with sleep low
xmpb2  out      mid      out_p    vddp  sg13_lv_pmos  w=0.30u  l=0.13u
xmnb   out      mid      vss      vss   sg13_lv_nmos  w=0.15u  l=0.13u   ; as the gclk pull-down, scaled
xcmid  mid      vss      cparasitic c=4f                                 ; sets the first stage's share
xcout  out      vss      cparasitic c=4f                                 ; with the register pin, twice the clock gate's load a micron
.ends gl_hold

* -----------------------------------------------------------------------------
* Inputs of the sequencer registers
* -----------------------------------------------------------------------------
.subckt gl_input en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7
+ din8 din9 din10 din11 din12 din13 din14 din15 en_d we_d addr_d0 addr_d1 addr_d2 addr_d3
+ din_d0 din_d1 din_d2 din_d3 din_d4 din_d5 din_d6 din_d7 din_d8 din_d9 din_d10 din_d11
+ din_d12 din_d13 din_d14 din_d15 vddp vss
xhen    en     en_d     vddp vss gl_hold
xhwe    we     we_d     vddp vss gl_hold
xha0    addr0  addr_d0  vddp vss gl_hold
xha1    addr1  addr_d1  vddp vss gl_hold
xha2    addr2  addr_d2  vddp vss gl_hold
xha3    addr3  addr_d3  vddp vss gl_hold
xhd0    din0   din_d0   vddp vss gl_hold
xhd1    din1   din_d1   vddp vss gl_hold
xhd2    din2   din_d2   vddp vss gl_hold
xhd3    din3   din_d3   vddp vss gl_hold
xhd4    din4   din_d4   vddp vss gl_hold
xhd5    din5   din_d5   vddp vss gl_hold
xhd6    din6   din_d6   vddp vss gl_hold
xhd7    din7   din_d7   vddp vss gl_hold
xhd8    din8   din_d8   vddp vss gl_hold
xhd9    din9   din_d9   vddp vss gl_hold
xhd10   din10  din_d10  vddp vss gl_hold
xhd11   din11  din_d11  vddp vss gl_hold
xhd12   din12  din_d12  vddp vss gl_hold
xhd13   din13  din_d13  vddp vss gl_hold
xhd14   din14  din_d14  vddp vss gl_hold
xhd15   din15  din_d15  vddp vss gl_hold
.ends gl_input
