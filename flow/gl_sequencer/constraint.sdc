# -----------------------------------------------------------------------------
# constraint.sdc    gl_sequencer timing in fast mode
# -----------------------------------------------------------------------------
current_design gl_sequencer

# Times count from the CLK pin of the macro
set clk_period 10.0

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
# clk is gclk from the clock gate in gl_power, a transistor block outside the
# flow. Its CLK to gclk delay in fast mode (pin_timing bench, 0.107 ns at
# ff_hot to 0.227 ns at ss_cold) stands in as source latency.
set gate_min 0.107
set gate_max 0.227
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_latency -source -min $gate_min [get_clocks clk]
set_clock_latency -source -max $gate_max [get_clocks clk]
set_input_transition 0.10 [get_ports clk]

# MODE is static, and only fast mode is timed because the kit has no Liberty
# at 0.8 V. Low-power timing is shown by the transistor benches.
set_case_analysis 1 [get_ports mode]

# -----------------------------------------------------------------------------
# Access inputs
# -----------------------------------------------------------------------------
# The host changes EN, WE, ADDR and DIN 0.15 ns or more after CLK and has them
# at the pin 0.48 ns before it (the datasheet's fast-mode setup). gl_input then
# delays them by 0.177 to 0.447 ns (pin_timing bench, fast mode).
set host_hold    0.150
set pin_setup    0.480
set data_inputs  [get_ports {en we addr[*] din[*]}]

# gl_input tracks the clock gate, so at each corner the inputs reach the
# sequencer 0.070 (ff_hot) to 0.220 ns (ss_cold) after gclk. The timer launches
# port delays with one end of the source latency and captures with the other,
# and write_sdc drops -source_latency_included, so the delays below are set to
# give that window against gclk exactly.
set track_min 0.070
set track_max 0.220
set_input_delay -clock clk -min [expr {$host_hold + $track_min + $gate_max - $gate_min}] $data_inputs
set_input_delay -clock clk -max [expr {$clk_period - $pin_setup + $track_max + $gate_min - $gate_max}] $data_inputs
set_input_transition 0.10 $data_inputs

# EN also passes the enable latch, whose output must settle at access_gate
# before gclk rises there (the gating check below). The latch's D to Q of
# 0.36 ns in the slow Liberty does not fit the registers' 0.48 ns, so the
# datasheet gives EN a fast-mode setup of 0.60 ns at the pin.
set en_setup 0.600
set_input_delay -clock clk -max [expr {$clk_period - $en_setup + $track_max + $gate_min - $gate_max}] [get_ports en]

# -----------------------------------------------------------------------------
# Replica return and reset
# -----------------------------------------------------------------------------
# rep rises when the replica bitline trips its sense inverter, self-timed and
# asynchronous to the clock. It gets a datapath bound and no hold check. Its
# path to le adds straight to the read access, which the drawn core meets with
# about 1 ns to spare and 0.45 ns from rep to le at ss_cold, so le_driver gets
# 0.6 ns. The path to pre_n, through latch_delay, must end well inside the
# 5 ns high phase. Both bounds end on the drivers' outputs, because a bound to
# the port would subtract the port's output delay.
set_input_transition 0.10 [get_ports rep]
set_max_delay -ignore_clock_latency -from [get_ports rep] -to [get_pins le_driver/X] 0.60
set_max_delay -ignore_clock_latency -from [get_ports rep] -to [get_pins pre_n_driver/X] 1.50
set_false_path -hold -from [get_ports rep]

# rst_n is iso_n from gl_power, released while CLK is stopped low, 1.58 ns
# ahead of the first edge at ss_cold (wake bench). The release gets 1.0 ns to
# reach every register, and no removal check.
set_input_transition 0.10 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 1.00
set_false_path -hold -from [get_ports rst_n]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
# Output delays have the source latency taken off, as the inputs above, so
# that they count from CLK.

# Loads of the pin_timing bench, in pF
set_load 0.040 [get_ports {wlr wlw fbo}]
set_load 0.060 [get_ports wd_en]
set_load 0.080 [get_ports pre_n]
set_load 0.050 [get_ports le]
set_load 0.010 [get_ports {row[*]}]
set_load 0.008 [get_ports {dq[*]}]

# Row and data are valid 0.85 ns after CLK, the read access budget's share of
# clock gate, clock buffer and register at ss_cold.
set registered_outputs [get_ports {row[*] dq[*]}]
set_output_delay -clock clk -max [expr {$clk_period - 0.85 + $gate_min}] $registered_outputs
set_output_delay -clock clk -min $gate_max $registered_outputs

# Every phase output, from either clock edge, settles 0.5 ns before the next
# CLK. pre_n rises about 0.5 ns after CLK at the slow corner, so precharge
# then lasts the 1 ns that the sequencer_tt bench asks of a write cycle.
set phase_outputs [get_ports {wlr wlw fbo wd_en pre_n le}]
set_output_delay -clock clk -max [expr {0.50 + $gate_min}] $phase_outputs
set_output_delay -clock clk -min $gate_max $phase_outputs

# EN reaches access_gate through enable_latch, which is open only while clk is
# low, so a change of en_held never passes the gate. Its setup and hold are the
# gate's clock gating checks, and its path on into the phases is false.
set_false_path -through [get_pins access_gate/B] -to [all_outputs]

# The timer infers no gating check on access_gate, so en_held is checked as
# data against the clock pin A. en_held must settle before the rising edge of
# the next cycle, a change after it shortens or delays ck_access. It must also
# stay until the falling edge of the same cycle, which it leaves by the latch.
set_data_check -rise_from [get_pins access_gate/A] -to [get_pins access_gate/B] -setup 0.0
set_data_check -fall_from [get_pins access_gate/A] -to [get_pins access_gate/B] -hold 0.0
set_multicycle_path -setup 1 -to [get_pins access_gate/B]
set_multicycle_path -hold -1 -to [get_pins access_gate/B]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
