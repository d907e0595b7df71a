# -----------------------------------------------------------------------------
# synth.tcl    gl_sequencer synthesis to sg13g2 cells
# -----------------------------------------------------------------------------
yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty  $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# read
read_liberty -lib $liberty
read_slang rtl/gl_sequencer.sv --top gl_sequencer

# map
synth -top gl_sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# write
file mkdir build/rtl
tee -o build/rtl/gl_sequencer.stat stat -liberty $liberty
write_json build/rtl/gl_sequencer.json
write_verilog -noattr build/rtl/gl_sequencer.v
