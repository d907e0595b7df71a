# gislatch

Gislatch is a 256-bit (16 words of 16 bits) single-ended 7T latch SRAM macro on IHP SG13G2 for the
descriptor buffer of an Energy-Efficient Ethernet PHY. It has a fast mode (1.2 V, 100 MHz), a
low-power mode (0.8 V, 10 MHz) and a retention sleep. The cell breaks its inverter loop with a
transmission gate while it is written, so its access device can be weak and the read margin stays
close to the hold margin.

The datasheet, doc/datasheet.rst, gives the pins, the operation in each mode and in sleep, the
timing at the CLK pin and every result at every corner with its run and netlist.

## Block diagram

```
 CLK EN WE ADDR DIN MODE SLEEP            VDD                 VWWL
   |                     |                 |                    |
 gl_input (VDDP)         |                 |                    |
   |                     |                 |                    |
 gl_sequencer (VDDP)   gl_power: sleep latch, clock gate, headers A and P, clamp,
   |   |    |          isolation, DOUT drivers, well switch (VNW)
 gl_rows  phases  ---> gl_core: gl_array (16 x 16 gl_bitcell and a gl_replica column)
   |                   over gl_column x17 and gl_sense x17 ---> DOUT[15:0]
```

## Ports

Inputs are sampled on the rising edge of CLK. Setup and hold are stated at the CLK pin, so they
include the clock gate in gl_power and the input delay in gl_input.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock. A rising edge with EN high starts an access |
| EN | input | Access enable |
| WE | input | 1 writes DIN, 0 reads |
| ADDR[3:0] | input | Word address |
| DIN[15:0] | input | Write data |
| DOUT[15:0] | output | Read data. Changes once a read, holds through writes, low in sleep and from wake until the first read |
| MODE | input, static | 1 fast, 0 low-power. Changed only with EN low for one cycle |
| SLEEP | input | 1 enters sleep. Changes only while CLK is low, at least one cycle after the last access |
| VDD | supply | Array and periphery, 1.08 to 1.32 V fast, 0.76 to 0.84 V low-power |
| VWWL | supply | Write-wordline rail, 1.08 to 1.32 V |
| VSS | ground | |

The table gives the setup and hold of EN, WE, ADDR and DIN at the CLK pin, the worst over the five
corners (pin_timing bench, schematic, design notes section 10). The hold is resolved to 60 ps, so
0.06 ns can stand for an actual hold of 0 ns or less. Each setup figure holds with the input kept
until the next cycle, and each hold figure with the input set a cycle ahead. An input valid only
from tSU before to tH after the edge fails at ss_cold in both modes (every access lost).

| Mode | Setup | Setup of EN | Hold |
|---|---|---|---|
| Fast | 0.48 ns | 0.60 ns | 0.06 ns |
| Low-power | 1.48 ns | 1.48 ns | 0.06 ns |

The setup of EN in fast mode is set by the enable latch of the clock gate, timed in the
sequencer's flow at the slow Liberty (design notes section 13.4). In low-power mode that path is
not timed.

## Drawn core

The 16 x 16 array with its replica column and the periphery of its 17 columns (gl_column and
gl_sense under each) are drawn in Magic from the kit's MOS generator by layout/draw_core.tcl and
assembled in gl_core. `make layout` writes their GDS to build/layout, and
signoff/gislatch_core.toml checks them with the kit's DRC deck, LVS and extraction. Every macro
bench simulates the extraction of gl_core. The bitcell is 5.00 x 4.10 um, the array 5,814 um2 and
gl_core 87.45 x 85.30 um. The replica column stands between data columns 7 and 8. Design notes
section 11 gives the floorplan and the extracted loads.

![Drawn core](doc/gl_core.png)

## Model

model/gl_macro_model.sv is a real-number SystemVerilog model with gl_macro's logic pins, run in
Icarus Verilog. It times each read from the wordline delay, the bitline falling at the cell's read
current into the bitline capacitance, the replica and sense trips, and the latch and output delay,
and it decides from margins (phase edges, written levels, the bitline reading 1, the latch enable
against the slowest data bitline) whether a bit is written or read wrong. Its parameters come from
block runs that the model and model_pattern benches make at the corner being judged (design notes,
sections 12 and 3.6).

## Results

The figures below come from the clean-clone CI of commit 426db37 unless the row says otherwise.
Rows marked "extracted core" simulate the flat extraction of gl_core, the drawn array over its
column and sense cells, with the rows, power, input and sequencer blocks from their schematics (pre-layout
netlists with the kit's estimated junctions). Because part of such a netlist is schematic, signoff
labels these figures "met on the schematic" in its table and in spec/values.csv. Rows marked
"schematic" use no drawn cell. Rows marked "model" come from the real-number model, whose
parameters are taken from block runs at the same corner. The 0.7 V pattern on transistors is a
record made outside CI by `make pattern-0v7` on the schematic (design notes, section 3.5), and in CI
its stretch row reads the model. Every open row is listed in signoff/pending, and the design notes
give the cost of each run and the settings behind it.

| Row | Bench | Corner | Figure | Limit | Source |
|---|---|---|---|---|---|
| Read SNM of the drawn bitcell, 0.76 V, mean minus 3 sigma, 40 samples | snm (gislatch_core) | tt, ss_cold, ff_hot, sf_cold, fs_hot | 102.40, 97.86, 100.29, 122.29, 80.66 mV (fs_hot 83.78 mV with 200 samples, by hand) | at least 80 mV | extracted bitcell |
| Read SNM, 0.76 V, mean minus 3 sigma, 40 samples | snm | fs_hot (worst) | 93.6 mV | at least 80 mV | schematic |
| Write margin writing 0, 0.76 V, mean minus 3 sigma | write_margin | fs_hot (worst) | 265 mV | at least 200 mV | schematic |
| Write margin writing 1, 0.76 V, mean minus 3 sigma | write_margin | sf_cold (worst) | 330 mV | at least 200 mV | schematic |
| Fast-mode write of 1 at 1.08 V, 40 samples | write_fast | ss_cold, sf_cold | 40 of 40 written | every sample | schematic |
| Checkerboard then inverse, fast mode, 100 MHz | pattern_fast | tt | 0 bit errors | 0 | extracted core |
| Checkerboard then inverse, low-power mode, 10 MHz | pattern_lp | every corner | 0 bit errors | 0 | extracted core |
| Checkerboard then inverse, low-power mode at 0.7 V (stretch) | make pattern-0v7, commit e08fc17 | tt, ss_cold, ff_hot, fs_hot | 0 bit errors; sf_cold stalls at 4.270 us in cycle 42, with 0 bit errors in the 16 reads before it | 0 | schematic |
| Read access, low-power mode (stretch) | pattern_lp | tt, ss_cold, ff_hot, sf_cold, fs_hot | 7.88, 16.19, 4.54, 10.54, 8.34 ns | at most 40 ns | extracted core |
| Read access at 1.08 V | access | tt, ss_cold, ff_hot, sf_cold, fs_hot | 3.27, 4.22, 2.64, 3.29, 3.31 ns | at most 5 ns | extracted core |
| Wake to first correct read, first edge at tWAKE (`signoff sim` of wake) | wake | tt, ss_cold, ff_hot, sf_cold, fs_hot | 9.68, 11.14, 8.98, 10.34, 10.37 ns | at most 20 ns | extracted core |
| Bits lost over sleep and wake | wake | every corner | 0 | 0 | extracted core |
| Sleep current, checkerboard stored, with VWWL at 1.32 V | sleep | ff_hot | 0.705 uA | at most 1 uA | extracted core |
| Sleep current, all ones stored (outside CI, before the clock gate was resized) | sleep_ones | ff_hot | 0.522 uA | for reference | schematic |
| Active power, alternating read and write | power | tt | 0.291 mW | at most 0.5 mW | extracted core |
| N-well to VWWL in low-power mode, four rail extremes | well_switch | ss_cold, ff_hot | under 0.01 mV | at most 50 mV | schematic |
| Inputs changing 0.15 ns after CLK, one-cycle EN pulses and back-to-back accesses | hold_fast, hold_lp | ss_cold, ff_hot | 0 bit errors | 0 | extracted core |
| Latch enable after the slowest data column, 40 samples | read_path | ss_cold, sf_cold | at least 0.42 ns fast, 1.09 ns low-power | at least 0 ns | extracted column and sense, extracted wire loads on a slice of cells |
| DOUT rises between wake and the first read | wake | every corner | 0 | 0 | extracted core |
| Read at the first CLK edge, tWAKE (7 ns) after SLEEP falls (`signoff sim` of wake_first) | wake_first | ss_cold at 85 C | 0 bit errors | 0 | extracted core |
| DOUT edge faults in the access bench at 1.08 V | access | every corner | 0 | 0 | extracted core |
| SLEEP 0.5 to 4 ns after a write edge, and falling while CLK is high | sleep_timing | fs_hot | 0 lost bits, no early wordline | 0 | extracted core |
| Highest unselected wordline at power-up, either rail order and mode | powerup | ss_cold, ff_hot | 40.93 to 79.19 mV | at most 100 mV | schematic |
| Model against one transistor read, access at 1.08 V (design notes 12.3) | model | tt, ss_cold, ff_hot, sf_cold, fs_hot | 8.72, 9.03, 7.65, 8.68, 7.80% | at most 15% | model against extracted core |
| Checkerboard then inverse at 0.7 V, low-power mode (stretch, design notes 3.6) | model_pattern | every corner | 0 bit errors | 0 | model from block runs at 0.7 V |
| Model against one transistor read, access at 0.7 V (design notes 3.6) | model_pattern | tt, ss_cold, ff_hot, sf_cold, fs_hot | 5.5, 7.2, 2.8, 5.2, 6.0% | at most 15% | model against extracted core |
| Sequencer testbench around the model, both modes, sleep and wake (design notes 13.1) | sequencer_bench | none (typical Liberty delays) | 0 of 8,017 checks failed | 0 | gate netlist, Verilator |
| Sequencer outputs unknown under and after reset (design notes 13.2) | sequencer_reset | none | 0 bits in 5,005 samples | 0 | gate netlist, Icarus |
| Sequencer setup and hold slack, routed, 5% derate (design notes 13.4) | sequencer_flow | slow and fast Liberty | setup 0.000 ns (EN borrows through the enable latch), hold 0.179 ns | at least 0 ns | routed block |
| Sequencer routing violations | sequencer_flow | | 0 | 0 | routed block |

## Use

The project needs `signoff`, the sign-off tool installed on the design machines, together with
ngspice, Yosys with its slang frontend, Magic, Icarus Verilog (the real-number model and the
sequencer's reset test), Verilator and a C++ compiler (the sequencer's testbench),
OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD and KLayout (the sequencer's flow), and the
IHP SG13G2 kit under $PDK_ROOT. Its last line is the verdict, and only
SIGNOFF PASS is signed off. The first make target that needs Python makes a virtual environment in
build/venv from requirements.txt, so a fresh clone needs no other set-up.

Run the tests (pytest, then the layout and the sign-off of the drawn core and of the macro), and
the macro's pattern at the typical corner:

    make test
    make pattern

Four records are too long for CI and are made by hand, and their results are kept in the design
notes. `make march` runs March C- over all 16 words through the real-number model in both modes
at the five corners, from block runs at each corner (tools/records.toml), `make pattern-0v7` runs the low-power pattern at 0.7 V on transistors at the five corners
(five runs side by side, 34 to 48 minutes each), `make sleep-ones` the sleep current with all ones
stored, and `make crossings` the block benches at the crossings of the supply, temperature and
passive ranges (tools/crossings.toml, outside signoff/ so that CI does not run it).
`make datasheet-plots` runs the snm, write_margin, access and sleep benches once each and draws the
datasheet's curves into doc/ with tools/datasheet_plots.py.
