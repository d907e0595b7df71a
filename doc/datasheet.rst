=====================================
gislatch 16 x 16 latch SRAM datasheet
=====================================

.. list-table::
   :widths: 30 70

   * - Name
     - gislatch
   * - Size
     - 16 words x 16 bits (256 bits), no column mux
   * - Ports
     - 1, read or write each cycle
   * - Process
     - IHP SG13G2, sg13_lv MOS, sg13g2_stdcell for the sequencer
   * - Supplies
     - VDD (array and periphery), VWWL (write wordlines), VSS
   * - Drawn core
     - array with replica column 5,814 um2, bitcell 5.00 x 4.10 um

1. Design
=========

gislatch is a single-port SRAM for the descriptor buffer of an Energy-Efficient Ethernet PHY. It
runs in a fast mode (VDD 1.08 to 1.32 V, 100 MHz), in a low-power mode (VDD 0.76 to 0.84 V,
10 MHz) and in a retention sleep, from which it wakes to a correct read within 20 ns.

The bitcell is a 7T latch. Two cross-coupled inverters (INV1, INV2) hold the bit, one NMOS access
device (T1) connects the node q to a single bitline, and a transmission gate (T2) in the inverter
loop opens only while the row is written. A write therefore never overpowers the latch, so T1 can
be narrow and long, and the read margin stays close to the hold margin. T1 passes a poor high
level, so the write wordline is driven from the VWWL rail through level shifters, while the read
wordline stays at the array supply. The W and WB lines of the loop gate run per row, and a word
is the whole row, so no half-selected cell ever has its loop open.

A read precharges the bitlines to VDD, raises the row's wordline and lets the cells that hold 0
pull their bitline down. A skewed inverter in each column senses the bitline. A replica column
of cells wired to read 0, on a heavier bitline, trips its own sense inverter after the slowest
data column, and that edge opens the output latches. A write opens the row's loop gate, drives
the bitlines from the DIN registers, raises the write wordline to VWWL and closes the loop gate
while the wordline is still high, so the latch regenerates from the bitline.

The macro has the blocks in the table below. Every block apart from the sequencer is a
hand-written transistor netlist in cells/, and the sequencer is SystemVerilog synthesised to
sg13g2 standard cells.

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - Contents
   * - gl_array
     - VDDA, VDD well
     - 16 x 16 gl_bitcell and one gl_replica column
   * - gl_rows
     - VDDP, VDDA, VWWL
     - two 2-to-4 predecoders, 16 row gates, read wordline, write wordline and W/WB drivers,
       level shifters, isolation
   * - gl_column (x17)
     - VDDP
     - precharge, keeper (low-power mode only), tri-state write driver
   * - gl_sense (x17)
     - VDDP
     - skewed sense inverter and output latch
   * - gl_power
     - VDD, VWWL
     - sleep latch, clock gate, header A (VDDA) with its diode-connected clamp, header P (VDDP),
       isolation, DOUT drivers, n-well switch (VNW)
   * - gl_input
     - VDDP
     - delay of EN, WE, ADDR and DIN that follows the clock gate's delay
   * - gl_sequencer
     - VDDP
     - input registers and the phases of each cycle, 49 standard cells

2. Pins
=======

The pins are listed below. Inputs are sampled at the rising edge of CLK.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Sensitivity
     - Function
   * - CLK
     - input
     - clock
     - A rising edge with EN high starts an access
   * - EN
     - input
     - rising CLK edge
     - Access enable, 1 starts an access
   * - WE
     - input
     - rising CLK edge
     - 1 writes DIN, 0 reads
   * - ADDR[3:0]
     - input
     - rising CLK edge
     - Word address
   * - DIN[15:0]
     - input
     - rising CLK edge
     - Write data
   * - DOUT[15:0]
     - output
     - rising CLK edge
     - Read data, no high-impedance state
   * - MODE
     - input
     - level
     - 1 fast mode, 0 low-power mode
   * - SLEEP
     - input
     - level
     - 1 enters retention sleep
   * - VDD
     - supply
     -
     - 1.08 to 1.32 V in fast mode, 0.76 to 0.84 V in low-power mode
   * - VWWL
     - supply
     -
     - 1.08 to 1.32 V in both modes
   * - VSS
     - ground
     -
     -

3. Operation
============

3.1 Access cycles
-----------------

The operation of each rising CLK edge is given below. DOUT changes once in a read, to the word
read, and keeps its value through writes and idle cycles.

.. list-table::
   :header-rows: 1

   * - SLEEP
     - EN
     - WE
     - Operation
     - DOUT
   * - 0
     - 0
     - X
     - none
     - unchanged
   * - 0
     - 1
     - 0
     - read of ADDR
     - word at ADDR, after the access time
   * - 0
     - 1
     - 1
     - write of DIN to ADDR
     - unchanged
   * - 1
     - X
     - X
     - none, clock gated
     - 0

Every cycle has the phases below, made by the sequencer from CLK in both modes. Precharge ends
before any wordline rises, the loop gate opens before the write wordline rises and closes while
it is still high, and the write driver is released and precharge restarts only after the
wordline has fallen.

.. list-table::
   :header-rows: 1

   * - Phase
     - Starts
     - Ends
   * - Precharge
     - after the wordline has fallen
     - CLK rises
   * - Read wordline
     - CLK rises, after precharge is off
     - CLK falls
   * - Output latch open, reads only
     - the replica column's sense trips
     - precharge starts
   * - Loop gate open (W low, WB high), written row only
     - CLK rises
     - CLK falls
   * - Write wordline and write driver
     - after the loop gate is open
     - a delay after the loop gate has closed

3.2 Fast mode
-------------

With MODE at 1 the macro runs from VDD at 1.08 to 1.32 V at up to 100 MHz. Reads and writes both
raise the row's wordline through its pull-up to VDDA, which is high enough at these supplies for
T1 to write a 1. The column keepers are off. The n-well of the PMOS devices that see both rails
(VNW) follows VDD.

3.3 Low-power mode
------------------

With MODE at 0 the macro runs from VDD at 0.76 to 0.84 V at up to 10 MHz. A write raises the row's
wordline through its level-shifted pull-up to VWWL, so T1 passes a full 1 from the bitline, and
the sequencer stretches the wordline's tail by three delay cells because the wordline falls
through the level shifters. The column keepers hold a bitline that reads 1
against the leakage of its 15 unselected cells. VNW follows VWWL, the higher rail in this mode.
MODE may change only after a cycle with EN low.

3.4 Sleep and wake
------------------

SLEEP passes a latch that is open while CLK is low, so SLEEP must change only while CLK is
low, and at least one cycle after the last access. In sleep the clock is gated, the rows are
isolated with every wordline low and every loop gate closed, header P is off and VDDP collapses,
and header A is off, so the array is held by the diode-connected clamp at about 0.93 V (ff_hot).
DOUT is driven low. The sleep current is given with VWWL at 1.32 V. A lower VWWL raises it, and
with VWWL at 1.08 V and VDD at 1.32 V at ff and 85 C it exceeds 1 uA.

When SLEEP falls (CLK low and stopped), both headers turn on, VDDP ramps, the sequencer leaves
reset, and isolation is released. The first access may start at the first rising CLK edge that
comes tWAKE (7 ns) or more after SLEEP falls. Isolation is released latest with slow transistors
at 85 C and 1.08 V: 4.55 ns after SLEEP falls, and 4.17 to 5.00 ns over 10 mismatch samples
(wake_first bench and a hand run of the same wake, extracted core, design notes section 2). An
edge less than about 0.4 ns after the release starts no access. DOUT stays low from the wake
until the first read. Sleep is entered from fast
mode.

3.5 Power-up
------------

VDD and VWWL may come up in either order with SLEEP low. No unselected wordline rises by more than
79.2 mV during either order in either mode (powerup bench, schematic, ss_cold and ff_hot). The
well switch keeps VNW on VWWL until VDD is within about 0.39 V of it, so with VWWL first the PMOS
devices on VWWL see at most 388 mV of forward well bias at ff_hot (452 mV with 1 us ramps) and 409 mV at ss_cold. With 1 us
ramps (`make powerup-ramps`) the highest wordline is 63.6 mV. At ss_cold in fast mode with VDD
first, 10 mismatch samples give a mean plus 3 sigma of 99.4 mV with the bench's 100 ns ramps, so
the margin there is thin (design notes, section 9.1). The contents of the array are undefined
after power-up.

4. Timing at the CLK pin
========================

Setup and hold are given at the CLK pin, so they contain the clock gate of gl_power and the input
delay of gl_input. The clock-to-DOUT time is the read access of one word with every bit toggling,
into 10 fF on each DOUT.

.. code-block:: text

                 read          write          idle          read
             _______       _______       _______       _______
   CLK   ___/       \_____/       \_____/       \_____/       \____
            |       |
            |<-tCK->|
       __  _|_______________  _______________________  ____________
   ADDR  \/ A0 |            \/ A1                    \/ A2
       __/\____|____________/\_______________________/\____________
          |<-->|<->|
          tSU   tH
       ___  _______________  _______________________
   WE     \/ 0             \/ 1                     \______________
       ___/\_______________/\_______________________
       ____________________________________________  ______________
   EN                                              \/ 0    \/ 1
       ____________________________________________/\______/\_____
            |
            |<---- tCQ ---->|
       __________________________  ________________________________
   DOUT      previous            \/ word at A0
       __________________________/\________________________________

The setup and hold below are the worst of the five corners (pin_timing bench, schematic, design
notes section 10). The hold is resolved to 60 ps, so 0.06 ns can stand for an actual hold of 0 ns
or less. A host that drives the inputs from flip-flops on the same clock meets the hold with
0.15 ns after its edge. EN also passes the enable latch of the clock gate, which must settle
before the clock rises at the gate. In fast mode that sets the setup of EN to 0.60 ns (sequencer
flow, slow Liberty at 125 C). In low-power mode the latch path is not timed, and the figure given
is the registers' own. Each setup figure holds with the input kept until the next cycle, and each
hold figure with the input set a cycle ahead. An input valid only from tSU before to tH after the
edge fails at ss_cold in both modes (every access lost).

.. list-table::
   :header-rows: 1

   * - Symbol
     - Parameter
     - Fast mode
     - Low-power mode
   * - tCK
     - Clock period, at least
     - 10 ns
     - 100 ns
   * - tSU
     - Setup of WE, ADDR, DIN
     - 0.48 ns
     - 1.48 ns
   * - tSUEN
     - Setup of EN
     - 0.60 ns
     - 1.48 ns
   * - tH
     - Hold of EN, WE, ADDR, DIN
     - 0.06 ns
     - 0.06 ns
   * - tCQ
     - CLK to DOUT, at VDD 1.08 V in fast mode and 0.76 to 0.84 V in low-power mode
     - 4.22 ns
     - 16.19 ns
   * - tWAKE
     - SLEEP falling to the first rising CLK edge, at least
     - 7 ns
     -

The clock-to-DOUT time at each corner is given in the next table (access and pattern_lp benches,
core extracted, clean-clone CI of commit 426db37).

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast mode at VDD 1.08 V
     - Low-power mode
   * - tt, 25 C
     - 3.27 ns
     - 7.88 ns
   * - ss_cold, 0 C
     - 4.22 ns
     - 16.19 ns
   * - ff_hot, 85 C
     - 2.64 ns
     - 4.54 ns
   * - sf_cold, 0 C
     - 3.29 ns
     - 10.54 ns
   * - fs_hot, 85 C
     - 3.31 ns
     - 7.96 ns

5. Corners
==========

Every figure of this datasheet comes from the corners below. The low-power supply of each corner is
named vlp, and VWWL is given as vwwl. Mismatch runs draw 40 fixed-seed samples at a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature
     - VDD, fast mode
     - VDD, low-power mode
     - VWWL
   * - tt
     - typical
     - 25 C
     - 1.20 V
     - 0.80 V
     - 1.20 V
   * - ss_cold
     - slow n, slow p
     - 0 C
     - 1.08 V
     - 0.76 V
     - 1.08 V
   * - ff_hot
     - fast n, fast p
     - 85 C
     - 1.32 V
     - 0.84 V
     - 1.32 V
   * - sf_cold
     - slow n, fast p
     - 0 C
     - 1.08 V
     - 0.76 V
     - 1.08 V
   * - fs_hot
     - fast n, slow p
     - 85 C
     - 1.08 V
     - 0.76 V
     - 1.08 V

6. Results
==========

The table gives every row of the specification and of the project at each corner where it is
judged. The figures come from the clean-clone CI of commit 426db37 (`.ci/run`), the first with the
macro simulated from gl_core and with the well switch's hold pair. The core's own read SNM comes
from the gislatch_core sign-off of the CI of commit 1451d1c, whose drawn bitcell is unchanged. The netlist column says what was simulated:

- model: the real-number model, with parameters from block runs at the same corner;
- schematic: the hand-written netlists, no drawn cell;
- extracted core: the flat extraction of the drawn core (gl_core, the array over its 17 column
  peripheries, from the CI named in each figure's run, and before that the array, column and
  sense cells extracted apart), with gl_rows,
  gl_power, gl_input and gl_sequencer from their schematics (signoff labels such figures
  schematic, because part of the netlist is);
- extracted bitcell: the drawn bitcell alone, extracted.

Samples give mean minus 3 sigma of 40 fixed-seed samples, and a mismatch row with a minimum gives
the lowest sample.

.. list-table::
   :header-rows: 1
   :widths: 24 12 34 10 20

   * - Row (bench)
     - Limit
     - tt / ss_cold / ff_hot / sf_cold / fs_hot
     - Netlist
     - Note
   * - Read access, fast mode, 1.08 V (access)
     - at most 5 ns
     - 3.27 / 4.22 / 2.64 / 3.29 / 3.31 ns
     - extracted core
     -
   * - Checkerboard then inverse, fast mode, 100 MHz (pattern_fast)
     - 0 bits
     - 0 / - / - / - / -
     - extracted core
     - tt only
   * - Checkerboard then inverse, low-power mode, 10 MHz (pattern_lp)
     - 0 bits
     - 0 / 0 / 0 / 0 / 0
     - extracted core
     -
   * - Read SNM, 0.76 V, 40 samples (snm)
     - at least 80 mV
     - 115.6 / 111.0 / 113.9 / 135.0 / 93.6 mV
     - schematic
     -
   * - Read SNM of the drawn bitcell, 0.76 V, 40 samples (snm, gislatch_core)
     - at least 80 mV
     - 102.4 / 97.9 / 100.3 / 122.3 / 80.7 mV
     - extracted bitcell
     - fs_hot 83.8 mV with 200 samples
   * - Write margin writing 0, 0.76 V, 40 samples (write_margin)
     - at least 200 mV
     - 312.1 / 300.8 / 314.3 / 358.3 / 265.0 mV
     - schematic
     -
   * - Write margin writing 1, 0.76 V, 40 samples (write_margin)
     - at least 200 mV
     - 375.5 / 385.6 / 373.7 / 329.6 / 422.4 mV
     - schematic
     -
   * - Wake to first correct read, first edge at tWAKE (wake)
     - at most 20 ns
     - 9.68 / 11.14 / 8.98 / 10.34 / 10.37 ns
     - extracted core
     - `signoff sim` of the wake bench at each corner; 11.24 ns at ss and 85 C (wake_first)
   * - Bits lost over sleep and wake (wake)
     - 0 bits
     - 0 / 0 / 0 / 0 / 0
     - extracted core
     -
   * - Sleep current, VDD plus VWWL, checkerboard stored (sleep)
     - at most 1 uA
     - - / - / 0.705 uA / - / -
     - extracted core
     - ff_hot only, with VWWL at 1.32 V: 0.672 uA from VDD and 0.033 uA from VWWL
   * - Active power, 1.2 V, 100 MHz, alternating read and write (power)
     - at most 0.5 mW
     - 0.291 mW / - / - / - / -
     - extracted core
     - tt only
   * - Checkerboard then inverse at 0.7 V, stretch (model_pattern)
     - 0 bits
     - 0 / 0 / 0 / 0 / 0
     - model
     - transistor record at tt, ss_cold, ff_hot, fs_hot also 0 (design notes 3.5)
   * - Low-power read access, stretch (pattern_lp)
     - at most 40 ns
     - 7.88 / 16.19 / 4.54 / 10.54 / 8.34 ns
     - extracted core
     -
   * - Model against transistors, read access at 1.08 V (model)
     - at most 15%
     - 8.72 / 9.03 / 7.65 / 8.68 / 7.80%
     - model and extracted core
     -
   * - Model against transistors, read access at 0.7 V (model_pattern)
     - at most 15%
     - 5.49 / 7.21 / 2.75 / 5.23 / 6.00%
     - model and extracted core
     -
   * - Fast-mode write of 1 at 1.08 V, 40 samples (write_fast)
     - every sample
     - - / 40 of 40 / - / 40 of 40 / -
     - schematic
     - ss_cold and sf_cold
   * - N-well to VWWL, low-power mode, four rail extremes (well_switch)
     - at most 50 mV
     - - / 0.0001 / 0.006 / - / - mV
     - schematic
     - ss_cold and ff_hot
   * - Inputs changing 0.15 ns after CLK, fast mode (hold_fast)
     - 0 bits
     - - / 0 / 0 / - / -
     - extracted core
     - ss_cold and ff_hot
   * - Inputs changing 0.15 ns after CLK, low-power mode (hold_lp)
     - 0 bits
     - - / 0 / 0 / - / -
     - extracted core
     - ss_cold and ff_hot
   * - DOUT edge faults at 1.08 V (access)
     - 0 edges
     - 0 / 0 / 0 / 0 / 0
     - extracted core
     -
   * - DOUT rising between wake and the first read (wake)
     - 0 edges
     - 0 / 0 / 0 / 0 / 0
     - extracted core
     -
   * - Read at the first CLK edge, tWAKE after SLEEP falls, ss and 85 C, 1.08 V (wake_first)
     - 0 bits
     - - / 0 / - / - / -
     - extracted core
     - ss_cold's supplies and passives at 85 C, `signoff sim` of wake_first
   * - Latch enable after the slowest data column, fast mode, 40 samples (read_path)
     - at least 0 ns
     - - / 0.51 / - / 0.42 / - ns
     - extracted column and sense
     - lowest sample, ss_cold and sf_cold
   * - Latch enable after the slowest data column, low-power mode, 40 samples (read_path)
     - at least 0 ns
     - - / 1.37 / - / 1.09 / - ns
     - extracted column and sense
     - lowest sample, ss_cold and sf_cold
   * - Highest unselected wordline at power-up, either rail order and mode (powerup)
     - at most 100 mV
     - - / 79.2 / 56.3 / - / - mV
     - schematic
     - ss_cold and ff_hot
   * - SLEEP 0.5 to 4 ns after a write edge (sleep_timing)
     - 0 bits
     - - / - / - / - / 0
     - extracted core
     - fs_hot in CI. 0 bits at ss_cold with a 20 us sleep that leaves VDDP at 1.03 V
       (`make sleep-timing-cold`)
   * - SLEEP falling while CLK is high, bits and early wordlines (sleep_timing)
     - 0
     - - / - / - / - / 0 bits, 0 wordlines
     - extracted core
     - fs_hot in CI. 0 bits and 0 wordlines at ss_cold (`make sleep-timing-cold`)
   * - Sequencer testbench around the model, both modes, sleep and wake (sequencer_bench)
     - 0 checks
     - 0 of 8,017
     - gate netlist, typical Liberty delays
     - Verilator, no corner applies
   * - Sequencer reset, unknown outputs (sequencer_reset)
     - 0 bits
     - 0 of 5,005 samples
     - gate netlist, zero delay
     - Icarus, no corner applies
   * - Sequencer setup slack, routed, 5% derate (sequencer_flow)
     - at least 0 ns
     - 0.000 ns, slow and fast Liberty
     - routed block
     - EN borrows through the enable latch
   * - Sequencer hold slack, routed, 5% derate (sequencer_flow)
     - at least 0 ns
     - 0.193 ns slow, 0.179 ns fast
     - routed block
     -
   * - Sequencer routing violations (sequencer_flow)
     - 0
     - 0
     - routed block
     -

7. Layout
=========

The core is drawn in Magic from the kit's MOS generator under the ordinary logic rules, and it
passes the kit's DRC deck and LVS with zero errors (gislatch_core sign-off). The cells drawn are
listed below. The rows, power, input and sequencer blocks are not drawn.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Devices
   * - gl_bitcell
     - 5.00 x 4.10 um (21.0 um2)
     - 7
   * - gl_replica
     - 5.00 x 4.10 um
     - 7
   * - gl_array, 16 x 16 cells and the replica column
     - 5,814 um2
     - 1,905
   * - gl_column
     - 5.00 x 6.60 um
     - 11
   * - gl_sense
     - 5.00 x 7.60 um
     - 13
   * - gl_column_replica, the replica column's periphery
     - 5.00 x 6.60 um
     - 11
   * - gl_core, gl_array with 17 columns of periphery
     - 87.45 x 85.30 um (7,459 um2)
     - 2,313

The replica column stands between data columns 7 and 8. The bitline runs on Metal2, and the
wordline and the W and WB lines run on Metal3. gl_core places one gl_column and one gl_sense under
each of the 17 columns at the array's 5.00 um pitch, the replica column's with its write driver
tied off (gl_column_replica). Bitlines, sense nodes and the DQ and Q lines run down on Metal3, and
the control lines leave at the left edge. The macro is simulated from the extraction of gl_core,
so the bitline from the array through the column to the sense inverter is extracted (15.2 to
15.8 fF of wiring on a data bitline).

.. figure:: gl_core.png
   :width: 90%

   Drawn core, the 16 x 16 array with its replica column over the 17 column peripheries
   (build/layout/gl_core.gds, `make layout-png`).

8. Curves
=========

The curves below are drawn by tools/datasheet_plots.py from one run of each bench (`make
datasheet-plots`, schematic cell for the butterfly and write trip, extracted core for the access
and the sleep current). They are nominal runs with no mismatch, so the butterfly and write trip
figures are above the rows' mean minus 3 sigma in section 6.

The read butterfly of one cell at tt and 0.76 V, with the wordline high and the bitline
precharged, gives 139.9 mV in its smaller lobe (snm bench).

.. figure:: butterfly.png
   :width: 70%

   Read butterfly, tt, VDD 0.76 V.

The write trip of one cell at tt and 0.76 V, with the loop gate open, gives 345.6 mV writing 0
and 414.4 mV writing 1 (write_margin bench). With the loop open the cell has no hysteresis, so
both sweeps lie on one curve and the two margins add up to VDD.

.. figure:: write_trip.png
   :width: 70%

   Write trip, tt, VDD 0.76 V.

The access waveform is the read of a 0 from word 10 in fast mode at tt and 1.08 V (access bench,
3.13 ns, drawn before the core was assembled in gl_core, which reads in 3.27 ns). From the CLK pin gclk rises at 0.18 ns, the wordline at 1.46 ns, the bitline crosses half
the supply at 1.98 ns, the replica bitline at 2.10 ns, le at 2.60 ns and DOUT at 3.13 ns.

.. figure:: access.png
   :width: 70%

   Fast-mode read of a 0, tt, VDD 1.08 V.

The sleep current at ff_hot and 1.32 V, with VWWL at 1.32 V and a checkerboard stored, is 0.705 uA
(sleep bench, CI of commit 426db37). Of it 504 nA flows into VDDA through header A and the clamp,
89 nA through header P, 78 nA into the always-on logic and 33 nA from VWWL. VDDA settles at
0.934 V and VDDP at 0.028 V.

.. figure:: sleep_current.png
   :width: 70%

   Sleep current by rail, ff_hot, VDD 1.32 V.

9. Sequencer
============

The sequencer (rtl/gl_sequencer.sv) registers EN, WE, ADDR and DIN on gclk, is reset by iso_n
while the macro sleeps, and makes the phases of section 3.1 from an enable latch, an AND clock
gate and delay cells, which the RTL instantiates by name. Its synthesised netlist is simulated in
every macro bench. Three logic views check it, and their figures are in section 6:

- a testbench in Verilator runs the gate netlist with typical Liberty delays around the
  real-number model, through both modes, one-cycle EN pulses, back-to-back accesses, a mode change
  and a sleep and wake, and checks every phase rule and every DOUT against the model;
- a reset test in Icarus drives unknown inputs under reset and finds no unknown output;
- the stock OpenROAD flow routes the block and times it at the slow and fast Liberty with a 5%
  derate, with the clock gate of gl_power as source latency and the delay of gl_input in the input
  constraints.

The routed block is 99.4 x 99.4 um with 80 cells. It is a check of the logic's timing and is not
part of the drawn core.

10. Open items
==============

The open items below are kept in signoff/pending with their figures, and the design notes give
each one in full.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - CI run time
     - The specification aims CI at 30 minutes. The longest low-power pattern run took 45 to 65 minutes
       in the clean-clone CIs, and CI took 52 to 87 minutes.
   * - Bench cost
     - hold_fast and hold_lp, and model_pattern, take more CPU time than their rows of the run
       budget.
   * - Well in fast mode
     - VNW follows VDD in fast mode, so with VWWL up to 0.24 V above VDD the PMOS devices with
       their source on VWWL see that much forward bias to their well. Switches tied to either
       rail or cross-coupled between them were tried and none follows the higher rail.
