==============================
Gislatch design review record
==============================

1. Scope
========

The plan was reviewed before design work by reviewers who had no part in it and who were given only
the specification and the plan. They worked concrete cases by hand from the kit's process
specification, model cards and Liberty, and reported only faults that they could show. No circuit
was simulated in the review. The fixes below are in the architecture, and each row names the bench
or run that must show the fix. A run that has not been made yet is marked as not run.

2. Findings
===========

The table lists each finding with its failing case, its severity, the fix and the covering run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DIN for the next word reaches a cell while its write wordline is still high, at fs_hot in
       low-power mode after a written 1, so the word flips.
     - high
     - DIN is registered on the rising edge and held until the write driver is released. Release
       and precharge are timed from the wordline fall.
     - pattern_fast and pattern_lp, with DIN changing at the falling edge of CLK and carrying the
       complement of the stored word during reads. The project rows hold_fast and hold_lp change
       DIN 0.15 ns after the rising edge between back-to-back writes of complementary data, at
       ss_cold and ff_hot in both modes, and fs_hot in low-power mode ran once outside CI, all with
       0 bit errors. A cell that flipped after CLK fell would show as a bit error in the reads.
   * - R2
     - The output latch opens in write cycles, and a read of 0 at ss_cold shows a 1 ns pulse on
       DOUT while the bitline is still high.
     - high
     - The latch opens only in read cycles, at the trip of a replica column that reads 0 on a
       bitline loaded to trip after the slowest data column, and closes before precharge.
     - access, which counts DOUT edges per bit per cycle (dout_edge_faults), with writes between
       the reads, held at 0 at every corner by the project row access_dout_edges.
   * - R3
     - A fast-mode write of 1 at sf_cold and 1.08 V passes about 0.65 V to Q, and mismatch can erase
       the margin to the INV1 trip.
     - high
     - T1 and INV1 are sized from a simulated threshold sweep (bench bitcell_vt). A wordline boost
       is the fallback after three recorded sizing attempts.
     - bitcell_vt at every corner (run), and the project row write_fast with 40 samples at ss_cold
       and sf_cold.
   * - R4
     - With VDD at 1.32 V and VWWL at 1.08 V the read pull-ups have 0.24 V of drive and the write
       pull-up conducts backwards. With VWWL still at 0 at power-up the read pull-up junctions are
       forward-biased.
     - high
     - The n-wells of devices that see both rails sit on a well switch (the higher of VDD and
       VWWL). Isolation holds the pull-ups off and the pull-downs on until both rails are up.
     - rows bench at the supply pairings, and the project row powerup_wordline (powerup bench, both
       rail orders and modes, ss_cold and ff_hot), met after the change of K1 in section 6.
   * - R5
     - Sleep current at ff_hot recomputed at 1.4 to 1.7 uA, above the 1 uA limit.
     - high
     - A second header without clamp collapses VDDP (sequencer, decoders, columns, sense) in sleep.
       Only the array, the W/WB drivers and the wordline pull-downs stay on clamped VDDA. DOUT is
       driven low from the always-on side, and the level shifters use long or stacked devices.
     - sleep at ff_hot, which prints the current of VDD and VWWL, each header and the clamp, VDDA and
       its slope (0.685 uA in all).
   * - R6
     - Floating bitlines bias powered sense inverters into conduction in sleep.
     - high
     - Columns and sense stages are on VDDP, which collapses in sleep.
     - sleep, with a checkerboard stored (every column 8 and 8). It prints every bitline and counts
       those between 0.2 V and VDDA minus 0.2 V while VDDP is up (bl_powered_midlevel, 0 at ff_hot).
   * - R7
     - Level shifters at VDD 0.76 V and VWWL 1.32 V at sf_cold need Wn/Wp above 4.1, and no locked
       corner pairs those extremes.
     - high
     - Shifters are sized at sf_cold with VDD 0.76 V and VWWL 1.32 V.
     - level_shift at the four VDD and VWWL extremes at every corner.
   * - R8
     - SLEEP rising just after a write edge, or falling while CLK is high, makes a runt access.
     - medium
     - SLEEP changes only while CLK is low, at least one cycle after the last access. A latch-based
       clock gate on VDD captures it and the clock is stopped low in sleep.
     - Project rows sleep_after_write, sleep_fall_clock_high and sleep_fall_clock_high_wordlines
       (sleep_timing bench at fs_hot): 0 lost bits and no early wordline in every variant. At
       ss_cold VDDP does not collapse within a sleep short enough to simulate, so that corner
       has two runs by hand with legal SLEEP timing only (signoff/pending).
   * - R9
     - VDDA needs 50 to 100 us to settle in sleep at ss_cold, and an unsettled VDDA is the easy case.
     - high
     - Every transient sets TMAX. Sleep and wake benches print VDDA and its slope.
     - sleep and wake start from the operating point with SLEEP high and the array preloaded, so
       VDDA starts settled, and both print vdda_slope_mv_us (below 0.003 mV/us at every corner run).
   * - R10
     - The locked rows need 300 to 360 CPU minutes of simulation.
     - medium
     - TMAX in every deck, planted faults aimed at short benches.
     - The CPU time of each run is printed by CI (tools/run_times.py, which fails when a run has no
       time) and recorded in the design notes.
   * - R11
     - The read access budget left out the clock gate, the precharge-off margin and the level
       shifter, and assumed a sense trip that ss_cold cannot reach.
     - medium
     - The budget was rebuilt from the slow Liberty, with a skewed sense trip near 0.55 VDD.
     - access prints the crossing time of each step of a read of 0.

3. Review of the first macro
============================

The first macro was read as netlists and as the access waveforms at ss_cold, and its CI was run from
a clean clone. The table lists each finding with the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - No whole-macro run finished in CI. A fast cycle cost 2,540 Newton iterations at reltol 1e-4,
       and the supply ramp and the wake stalled the step at looser tolerances.
     - high
     - The function, access and power benches start from the operating point of the idle macro
       with every cell and the sequencer in a defined state, at reltol 1e-3 and TMAX 0.1 ns
       (in low-power mode TMAX 5 ns with a 1 ns breakpoint grid after each clock edge, and the
       clock gate resized, L10), with trap where gear stalled. The stalls come from NaN in a
       Newton iterate of the PSP devices. Section 3 of the design notes gives the cause and the
       cost.
     - CI runs every whole-macro bench at every corner it names, and tools/run_times.py prints
       the elapsed time of every run. function_typical is met at tt (pattern_fast, 0 bit
       errors, 27 minutes in CI). pattern_lp ran its five runs in the CI of commit a2b72e8,
       each in 46 to 51 minutes, and CI took 3,052 s. The 0.7 V pattern left CI (M1), and its
       sf_cold stall at 4.270 us is explained in the design notes (section 3.5).
   * - L2
     - At ss_cold the replica bitline trips only 0.21 ns after the first data bitline, less than
       the mismatch spread of the slowest of 256 cells.
     - high
     - None needed. In simulation a column's sense trip spreads by 3.5% a sigma at 1.08 V and
       6.8% at 0.76 V, about half the estimate, so the single replica cell a row holds.
     - Project row read_path_margin (read_path bench, 40 samples at ss_cold and sf_cold, both
       modes): the latch opens at least 0.39 ns (fast) and 1.16 ns (low-power) after the slowest
       data column in every sample.
   * - L3
     - The sleep bench stored data that split few columns, while a checkerboard splits every
       column 8 and 8 and costs about 0.5 uA in the array at ff_hot.
     - high
     - The sleep bench stores a checkerboard, preloaded at the operating point, and prints the
       current of each rail and the array's share. All-ones is a second deck run outside CI.
     - sleep at ff_hot, and sleep_ones once by hand (design notes, section 6).
   * - L4
     - gl_rows.sp held one row written out 16 times.
     - medium
     - gl_rows holds one gl_predecode and 16 instances of gl_row. The flattened device list is
       the same (996 devices, every connection mapped).
     - access at tt gave 2.9755 ns before and after the change at the same settings.
   * - L5
     - Pending reasons said the blocks were not integrated while the macro ran.
     - medium
     - Every pending row says what was measured and why it is open.
     - Read at each review.
   * - L6
     - The output latches have no reset, so DOUT shows stale data after a wake.
     - medium
     - A PMOS in each gl_sense holds the latch's store node high while iso_n is low, so DOUT
       stays low until the first read.
     - The wake bench counts the DOUT rises between the release of isolation and the first read,
       held at 0 at every corner by the project row dout_after_wake.
   * - L7
     - The registers see their clock 0.29 to 0.43 ns after CLK (before the clock gate was resized,
       L10), so a host that moves ADDR 0.2 to 0.3 ns after the edge writes the wrong word.
     - high
     - gl_input delays every input through an inverter and a series-PMOS gate, scaled from the
       clock inverter and clock gate, so the delay follows the clock insertion.
     - pin_timing at every corner in both modes (hold at the pin at most 0.06 ns, design notes
       section 10), and the project rows hold_fast and hold_lp (whole macro, inputs 0.15 ns after
       CLK, ss_cold and ff_hot).
   * - L8
     - The delay chain takes 1.22 ns of the 3.85 ns access at ss_cold.
     - low
     - None. On the drawn core the chain is unchanged, and the output latch grew instead (D3 in
       section 7), with the access still 1 ns inside its limit at ss_cold.
     - access prints each step, on the extracted core since the core was drawn.
   * - L9
     - The cross-coupled well switch left VNW 0.25 V below VWWL in low-power mode at ss_cold, and
       0.3 V below VWWL in fast mode at tt with VDD 1.08 V and VWWL 1.2 V.
     - high
     - gl_well ties VNW to VWWL in low-power mode and to VDD in fast mode, each through a PMOS
       with full gate drive, with a small VWWL level shifter for the gate of the VDD side.
     - Project row well_switch_lp (ss_cold and ff_hot). In fast mode VNW follows VDD, so with VWWL
       above VDD the VWWL-sourced devices see up to 0.24 V of forward source-well bias. That part
       is listed as open.
   * - L10
     - The clock gate drove gclk, 66 fF of register clock pins, through a 0.5 um pull-down and a
       2 um series PMOS pair. At 0.7 V and ss_cold gclk fell over more than 4 ns, all 22
       registers switched slowly together, and the low-power runs stalled in or after these
       edges.
     - medium
     - The pair is 6 um, the pull-down 2 um and the clock inverter 3/1.5 um: 1.1 ns rise and
       0.7 ns fall at 0.76 V and ss_cold. pattern_lp adds a 1 ns breakpoint grid after each
       clock edge, 0.5 ns for its first 4 ns, where the register latches regenerate together
       (the sf_cold stall at 5.012 us, design notes 3.1).
     - pattern_lp prints gclk_edge_ns: in CI (commit 8a05874) 0.41 to 1.16 ns at the low-power supply
       and up to 1.69 ns at 0.7 V. function_lowpower: 0 bit errors in CI at tt, ss_cold, ff_hot and fs_hot,
       and stretch_pattern_0v7 0 bit errors at every corner at 0.7 V (commit e133cb1);
       sf_cold stalled at 5.012 us. With the 0.5 ns grid (CI,
       commit 8a05874) function_lowpower has 0 bit errors at every corner; at 0.7 V sf_cold
       stalls at 4.270 us and is listed as open.

4. Review of the changed plan
=============================

The changed plan was reviewed against the budgets, and the locked rows were worked by hand from the
kit's mismatch coefficients. The table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The cost budget could not give CI under an hour, and the ten low-power runs were not
       budgeted.
     - high
     - CI is budgeted in CPU minutes. Every run of the locked rows is timed, and the runs that
       exceed 30 minutes are listed as open with their figure.
     - tools/run_times.py in CI, and the cost table of the design notes.
   * - C2
     - The replica column on 1.33 times a data bitline's load trips before the slowest bitline in
       about a third of macros at 1.08 V and nearly all at 0.76 V.
     - high
     - As L2.
     - As L2, in both modes.
   * - C3
     - With only the leaf cells drawn, the schematic's wire loads would be counted twice and the
       figure still called extracted.
     - high
     - gl_array is drawn as one cell with its own ports and listed with its layout key, as are
       gl_column and gl_sense. gl_array.sp holds devices only, and the macro decks no longer
       include it, so a deck without the extracted array stops at the missing subcircuit.
     - gislatch_core (DRC, LVS and extraction of the assembled array and its tile), and every
       whole-macro row on the flat extracted array in CI (design notes, section 11).
   * - C4
     - The input hold at the CLK pin is negative as built.
     - high
     - As L7.
     - As L7, with a one-cycle EN pulse and back-to-back accesses in both modes.
   * - C5
     - DOUT rises when isolation is released after a wake, because the output latch resolves by a
       race.
     - medium
     - As L6.
     - The wake bench prints the DOUT pulses after the release of isolation.

5. Review of the changed budget and of the 0.7 V row
====================================================

The run budget was recounted from the measured runs of the macro, and the 0.7 V stretch row was
moved from a transistor run in CI to the real-number model, with the transistor run kept as a make
target whose results are recorded. The table gives the findings of that review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The budget divided the serial steps (build, tests, flow, DRC, LVS and extraction) by 8. With
       them counted in series and the 0.7 V pattern on transistors, two 52-minute pattern_lp runs
       on one core took CI to about 124 minutes.
     - high
     - The serial steps (about 20 minutes) are added to the parallel sum divided by 8, the longest
       run is checked against the total, and the five pattern_lp runs start first. The 0.7 V
       pattern leaves CI.
     - CI prints its wall time and the CPU time of every run (tools/run_times.py). The design notes
       (section 3.4) set each bench's CPU minutes beside its row of the budget.
   * - M2
     - pattern_fast, wake, the extracted core's added load, the model_pattern block runs, the cell
       runs and the drawn-core checks were left out of the budget or counted low.
     - medium
     - A budget table with the upper end of every bench, about 680 CPU-minutes. A bench over its
       row is made cheaper, and its row is never weakened.
     - As M1. The rows of benches that are not built yet have no measured figure.
   * - M3
     - A fault reruns its row at every corner, so the circuit fault that must move a model figure
       costs the model bench and its transistor read at five corners, about 40 CPU-minutes, which
       the budget did not hold.
     - medium
     - 50 CPU-minutes are set aside for faults. That fault is aimed at model_agreement, the other
       faults at short benches and the layout fault at the drawn core.
     - The [[fault]] tests/faults/model_dout_load.patch, which fails model_agreement (187% at
       ss_cold in a copy of the tree by hand), rerun at every corner in CI. The circuit fault
       tests/faults/well_switch_gate.patch fails well_switch_lp, whose runs take seconds, and
       the logic fault tests/faults/wordline_early_feedback.patch fails sequencer_bench, which
       runs once (design notes, sections 5.1 and 13.3).
   * - M4
     - model_agreement compares the model with the transistors only in fast mode at 1.08 V. At
       0.7 V the read rests on the keeper, the low-power replica load and a sense trip near
       Vtn plus Vtp, so a model result of 0 bit errors would have nothing behind it.
     - medium
     - model_pattern also reads one word on transistors at 0.7 V at the same corner and prints the
       model's access error, which a project row holds within 15% at every corner.
     - The project row model_pattern_access at every corner in CI. By hand the model agreed
       within 0.6 to 2.6% (design notes, section 3.6). The transistor pattern at 0.7 V (make
       pattern-0v7) is recorded in section 3.5 for comparison.
   * - M5
     - With one nominal figure a block and corner, every column fails together or none does,
       while at 0.7 V bits fail through races and blocks that stop working.
     - medium
     - The model takes its margins from block runs at 0.7 V (sequencer phase edges, level shifter
       and wordline driver, a cell write with those edges, a three-column slice reading 0 and 1,
       the replica column and its sense). A bit is wrong where any of its margins is negative,
       and every margin is printed.
     - model_pattern at every corner in CI, which prints every margin. By hand every margin was
       positive at all five corners and the model counted 0 bit errors, as the transistor runs of
       make pattern-0v7 did (design notes, sections 3.5 and 3.6).

6. Findings of the corner closure
=================================

The corners were closed with the benches of the reviews above, and the block benches were run at
the crossings of the specification's ranges. The table gives what these runs found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At power-up an unselected wordline rises above 100 mV in 5 of 8 cases. With VWWL missing
       the read level shifters leave every read pull-up on (3.2 mA at ff_hot in fast mode), and
       with VDD missing the wordline pull-downs have no gate drive while the write pull-ups leak.
     - high
     - The read level shifters run from VNW, and a detector in gl_rows drives a hold-down on every
       wordline and on each level shifter's inner node while VDDA is missing (design notes,
       section 9.1). The well switch's mode shifter now holds the low-power state until VDD is
       within about 0.39 V of VWWL, so with VWWL first in fast mode the forward well bias fell
       from 650 to 388 mV at ff_hot.
     - Project row powerup_wordline: 40.98 to 77.37 mV in all eight runs, against 100 mV. The well
       bias is printed by the powerup bench at ss_cold and ff_hot in CI, and was run by hand at
       fs_hot with VWWL at 1.32 V (454 mV).
   * - K2
     - Two block benches reported failures that the waveforms did not show: sequencer_tt compared
       a floating-point edge count for equality, and level_shift sampled the read shifter's
       released level before rsel had fallen at ss_cold and 0.76 V.
     - low
     - Both decks were mended (design notes, section 8.3).
     - sequencer_tt at ss_cold_high and level_shift at ss_cold, rerun after the change.
   * - K3
     - With VDD at 1.32 V and VWWL at 1.08 V in fast mode, the idle read pull-ups draw 19.5 uA from
       VDDA at ff_hot, against the few uA that the architecture accepts.
     - low
     - The read level shifters now run from VNW (K1), which follows VDD in fast mode, so the read
       pull-up gate reaches VDD and the pull-up is off.
     - level_shift at ff_hot by hand before the change (design notes, section 8.3). The current was
       not measured again after it.
   * - K4
     - At ss_cold VDDP is still at 0.88 V after 400 us of sleep, because every leakage is small
       there, so a short sleep does not reach the collapsed state and sense stages sit on a
       middle supply.
     - medium
     - None. The sleep current row is at ff_hot, where VDDP collapses to 0.03 V.
     - The SLEEP timing rows at ss_cold with a 20 us sleep, read without the collapse check
       (`make sleep-timing-cold`, design notes, section 9.2): 0 lost bits in all five variants.
   * - K5
     - The well switch's hold pair (xlph on VDD next to ls_a) couples the VDD ramp into ls_a, so
       with VDD first in fast mode at ss_cold VNW and the wordline hold-down lag. The highest
       unselected wordline rose from 77.37 to 79.19 mV, and over 10 mismatch samples mean plus
       3 sigma rose from 93.2 to 99.40 mV against 100 mV.
     - medium
     - The pair in the other order (xlpc next to ls_a) gave 77.13 mV and 94.28 mV in a copy, with
       the same well bias at ff_hot. It is not yet in the netlist.
     - powerup_wordline in CI (nominal), and the 10-sample run by hand (design notes, section 9.1).
   * - K6
     - At ss, 85 C and 1.08 V, isolation ends 0.47 ns before a first edge 5 ns after SLEEP
       falls; 5 of 10 mismatch samples lose that read.
     - high
     - tWAKE is 7 ns.
     - wake_first_read_ss_hot in CI.
   * - K7
     - Inputs valid only tSU before to tH after the edge lose every access at ss_cold; sleep
       current exceeds 1 uA at ff, 85 C, VWWL 1.08 V.
     - medium
     - Datasheet and README state both.
     - Documents only, not run.

7. Findings of the drawn core
=============================

Drawing the core and putting its extraction back into the macro found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The macro decks preload the cells by .ic on hierarchical names, which the flat extraction
       does not have, and ngspice ignores such an .ic with a warning. The wake bench would then
       start from an array that holds nothing it was told to hold.
     - high
     - The decks and post scripts use the extraction's flat names (xm.xcore.xarray_xc0_0_q), and the
       decks no longer include gl_array.sp, so nothing falls back to the schematic's names.
     - wake and sleep on the extracted core in CI (wake_retention, 0 lost bits).
   * - D2
     - At the array's edge the replica bitline had no neighbour on one side and no w or wb lines
       over it, 8.49 fF of wire against 9.65 fF on a data bitline, so it tripped relatively
       earlier and the nominal bitline-to-replica time at ss_cold fell from 205 to 130 ps.
     - medium
     - The replica column stands between data columns 7 and 8 with every row line over it.
     - read_path_margin (read_path bench, 40 samples, ss_cold and sf_cold, both modes), with the
       extracted bitline loads, in CI.
   * - D3
     - The drawn gl_sense carries 3 to 4 fF of wire on le, le_n, store and q, against none in the
       schematic, so le to q grew from 0.20 to 0.47 ns at ss_cold and the access from 3.55 to
       3.99 ns (array, column and sense extracted, first floorplan).
     - low
     - None. read_access holds with 1 ns to spare. A tighter sense layout or a wider latch input
       gate is the remedy if the access must shrink.
     - access on the extracted core at every corner in CI.
   * - D4
     - The read-path bench is a slice of one column's cells with lumped wire loads, and the flat
       extracted array costs five times as much a run (78 s against 15 s), over the run budget.
       On nominal runs at ss_cold and sf_cold the slice's margin exceeds the full array's by 0.013
       to 0.060 ns.
     - low
     - The slice's wire loads are the extracted ones less the coupling between bitlines that
       fall together. The remaining offset is stated beside the row's figures.
     - Four nominal runs of the bench built on the full extracted array (design notes, section
       11.5), against the slice at the same corners.
   * - D5
     - gl_column and gl_sense are drawn at the array's pitch but not abutted to the array or to
       each other, so the wire between them is not extracted.
     - low
     - gl_core places the 17 column peripheries under the array and wires them, and every macro
       bench simulates its extraction. A data bitline carries 15.2 to 15.8 fF of wire against
       12.7 fF for the three cells apart, and the access at tt and 1.08 V grew from 3.13 to
       3.27 ns.
     - DRC, LVS and extraction of gl_core in gislatch_core, and every macro bench in CI.
   * - D6
     - The model's block runs still take the array, column and sense cells extracted apart, while
       the macro now holds gl_core with its longer bitlines and latch enable, so the model's read
       access at 1.08 V is 7.7 to 9.0% short of the transistors', against 4.4 to 5.3% before.
     - low
     - None yet. The row holds 15%. Block runs on gl_core would remove the offset.
     - model_agreement at every corner in CI.


8. Findings of the review of the drawn core
===========================================

After the drawn core landed, the project was reviewed from a clean clone's CI, the drawn core's
sign-off, hand runs of the snm bench on the drawn bitcell, and whole-macro runs of a deck written
from the pins alone. The architecture did not change.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - core_read_snm had samples and no corners, so its 40 samples ran at tt alone. At fs_hot the
       drawn bitcell gives 80.66 mV against the 80 mV limit, inside the sampling error of a
       40-sample mean minus 3 sigma.
     - high
     - The locked row lists the five corners, with no limit changed. The cell is not resized yet.
       A wider INV2 pull-down and feedback NMOS is the first remedy.
     - core_read_snm at every corner in CI (gislatch_core). By hand: 97.86 to 122.29 mV at the
       other corners, and 83.78 mV with 200 samples at fs_hot (design notes, section 11.2).
   * - P2
     - The same CI took 4,542 s and 574 CPU-minutes on a slower machine, against 3,126 s and 395,
       so the 120-minute limit holds only if every new bench stays in its row at the slow rate.
     - high
     - The run budget carries the slow CI's column, and every new bench is held to its row at that
       rate. The model bench's transistor read is one write and one read of one word.
     - tools/run_times.py in CI (each run's CPU time and the wall time), and the budget table in
       design notes section 3.4.
   * - P3
     - The pending row runtime-30min measured CI against a 90-minute bound, not the
       specification's 30-minute aim.
     - low
     - The row states CI's wall time and the longest run against the 30-minute aim.
     - signoff/pending, printed by CI.
   * - P4
     - In fast mode with VWWL first, the PMOS sourced from VWWL sit up to 0.65 V above their
       n-well for 24 ns at ff_hot, and the junction current was not known.
     - medium
     - The powerup bench prints the peak and the charge of that current from the kit's junction
       model and estimated junction areas.
     - powerup at ss_cold and ff_hot in CI (row powerup_wordline runs), figures in design notes
       section 9.1 and the pending row well-switch-powerup.
   * - P5
     - With VDD at 1.08 V at ff_hot the clamp holds VDDA at its lowest level with the highest
       leakage, and no whole-macro sleep and wake had run there.
     - medium
     - One recorded run of the sleep and wake benches at that crossing, with a checkerboard stored.
     - Design notes section 6.1: VDDA 0.705 V, 0.760 uA, 0 cells flipped, 0 bits lost.
   * - P6
     - signoff labels every macro figure "schematic", because the rows, power, input and sequencer
       blocks stay schematic, while the README called them "extracted core".
     - low
     - The README says which cells are extracted and that signoff prints such figures as met on the
       schematic.
     - README, section Results.

9. Findings of the sequencer's logic views
==========================================

The testbench, the reset test and the flow of the sequencer found the faults below in the plan's
sequencer and its constraints. The architecture did not change.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The flow's tree builder put two roots above its leaves, 0.38 ns at the slow Liberty, which
       took the 0.22 ns window after gclk that gl_input leaves the inputs, and hold failed by
       0.08 ns on 23 inputs. Setup of row and dq failed by 0.17 ns on the tree and port buffers.
     - high
     - One level of buf_8 leaves under the clk port, no port buffers on row and dq, and a buffer
       between en and en_q where hold repair can add delay.
     - sequencer_flow in CI: hold 0.179 ns, row and dq 0.135 ns at the slow corner (design notes
       section 13.4).
   * - L2
     - The timer infers no gating check at access_gate. Checked by hand, en_held settled 0.10 ns
       after gclk rose at the gate at the slow corner with EN at the registers' 0.48 ns setup,
       which would cut ck_access short.
     - high
     - A gating check in the constraints, and a fast-mode setup of 0.60 ns for EN at the pin in
       the datasheet.
     - sequencer_flow in CI, with the gating check met by 0.02 ns at the slow corner. The
       low-power enable latch path is not timed (datasheet section 4).
   * - L3
     - The routed sequencer has leaves, port buffers and an en buffer that the synthesised
       netlist of the macro benches has not, so the transistor benches do not simulate the
       routed block.
     - medium
     - None in this release. The routed block checks the logic's timing and is not part of the
       drawn core, and the clock gate's latency in the pin_timing bench was taken with gclk
       driving all 24 registers, a heavier load than the leaves.
     - Datasheet section 9.
   * - L4
     - The testbench runs typical delays only, and it does not catch the removal of the three
       low-power tail delay cells, because no level-shifter delay is characterised at 0.8 V.
     - medium
     - Corner margins of the phases stay with the transistor benches (sequencer_tt, pin_timing,
       hold_lp, pattern_lp).
     - Design notes section 13.1.
