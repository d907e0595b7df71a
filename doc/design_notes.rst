=======================
Gislatch design notes
=======================

1. Bitcell sizing
=================

T1 and INV1 were sized from the bitcell_vt bench, which sweeps the level that an NMOS access device
passes from a 1.08 V wordline into a 100 nA load, and the trip of INV1 for several pull-down widths.
The table gives the schematic figures of that bench at ss_cold and sf_cold, 1.08 V.

.. list-table::
   :header-rows: 1

   * - T1 w/l (um)
     - Passed level, ss_cold
     - Passed level, sf_cold
     - Read current at Q = 0.1 V, ss_cold
   * - 0.15/0.13
     - 0.523 V
     - 0.561 V
     - not run
   * - 0.15/0.25
     - 0.595 V
     - 0.635 V
     - 24.0 uA
   * - 0.15/0.35
     - 0.618 V
     - 0.657 V
     - 20.3 uA
   * - 0.30/0.35
     - 0.643 V
     - 0.674 V
     - 38.9 uA

A longer T1 passes a higher level, because its threshold falls with length in this kit. INV1 with an
0.8 um pull-down against a minimum PMOS trips at 0.485 V at ss_cold and 0.524 V at sf_cold, so
T1 = 0.15/0.35 um leaves about 130 mV at both corners. ss_cold, not sf_cold, passes the lowest level.
The write_fast bench then showed all 40 mismatch samples written at ss_cold and sf_cold, with the
passed level spread by a sigma of 20 mV at ss_cold.

2. Design failures
==================

The first read SNM run showed the lobe that holds 0 to be the smaller one, at 118 mV nominal at
fs_hot. The cause is the low INV1 trip that the fast-mode write of 1 needs. INV2 and the feedback
gate were widened to 0.5 um so that the read bump on Q stays small, which gave 93.6 mV mean minus
3 sigma at fs_hot (snm, 40 samples).

The cross-coupled well switch left VNW below both rails whenever VDD and VWWL were within a PMOS
threshold of each other, because neither device then had gate drive. In the macro at tt with VDD
1.08 V and VWWL 1.2 V, VNW was still at 0.89 V 12 ns after power-up, and in low-power mode at
ss_cold it sat 0.25 V below VWWL. The switch was replaced by gl_well (section 5).

The whole-macro runs stalled with 'timestep too small' at the supply ramp, at the wake and shortly
after clock edges. The cause is a NaN in a Newton iterate of the PSP devices, from which ngspice
does not recover (section 3.1). The benches now start from the operating point and keep the step
small.

The clock gate in gl_power drove gclk, the clock of the 22 sequencer registers, the enable latch and
the access gate (66 fF of pins by the kit's typical Liberty), through a series pair of 2 um PMOS and
a 0.5 um pull-down. In low-power mode this edge was slow: at 0.7 V and ss_cold gclk fell from 0.69 V
to 0.15 V in 4.4 ns and was still at 0.10 V 6.5 ns after CLK fell, and at 0.76 V and sf_cold it took
more than 1.5 ns to rise. The clock inverters of all 22 registers then switched slowly together, and
the low-power runs stalled in or after these edges (section 3.1). The pair is now 6 um, the
pull-down 2 um and the clock inverter 3/1.5 um. At ss_cold gclk rises in 1.1 ns and falls in 0.7 ns
(10 to 90%) at 0.76 V, and 1.6 and 1.0 ns at 0.7 V, with CLK to gclk 0.7 to 0.8 ns at 0.76 V
(pattern_lp deck with gclk saved, runs to 230 ns by hand). pattern_lp prints the slowest gclk edge
of each run as gclk_edge_ns.

An early gl_well gated its VWWL-side pull-up from a VDD-side node that floated while VDD was
missing, so VNW stuck at 0.41 V with VWWL first at ss_cold. Gating that device from the VDD rail
itself and adding the lp_n gate fixed it.

The registers of the sequencer took their inputs straight from the pins but their clock through
the clock gate, 0.11 to 0.81 ns after CLK, so the hold at the pin was negative. With every input
changing 0.3 ns after CLK at tt, 136 of 256 bits read back wrong. gl_input now delays every input
through stages of the clock path's kind, and the hold at the pin is at most 0.06 ns at every
corner in both modes (section 10).

In sleep both nodes of each output latch collapse with VDDP, and on wake the latch resolved by a
race. A PMOS in gl_sense now holds the latch's store node high while iso_n is low, so q and DOUT
stay low until the first read. The project row dout_after_wake holds it at every corner.

The first hold_lp runs stopped with 'timestep too small' at ss_cold, 6.5 and 9.2 ns into the run,
before any clock edge. Isolation is released slowly from the preloaded state, and with DIN at all
ones the master latches of the 16 DIN registers flipped together as their reset ended, inside a
5 ns step. Idle cycles now leave DIN as it was, so DIN is low until the first write. With gl_input
in place, pattern_lp at ss_cold then stopped in the same way at 13.75 ns, because the first DIN
change, at 10 ns, now reaches the registers 1.8 ns later, while their reset ends. The inputs of
every later cycle change at a falling clock edge, inside the step grid after it, but those of the
first cycle had no edge before them. The grid now also follows the falling edge before the first
cycle, and the same deck ran past 60 ns at ss_cold in 1,702 iterations.

LVS of the first drawn array failed because gl_array.sp still held the schematic's estimated wire
loads (cparasitic on every bitline and row line), which no layout can match. gl_array.sp now holds
devices only, and the read-path bench takes its replica column from gl_replica_column.sp, which
keeps the estimated wire load at the extracted value (section 7).

The first access run on the extracted array preloaded no cell. The macro decks set the cells by
.ic on the schematic's hierarchical names (xm.xarray.xc0_0.q), the extraction is flat and names
the node xm.xarray.xc0_0_q, and ngspice only warns ('IC on non-existent node ... ignored') and
goes on. The decks and the post scripts now use the flat names (xm.xcore.xarray_xc0_0_q since the
macro holds gl_core, section 11.1), and a missing node would leave the
latches to the operating point, which the wake and sleep benches read as lost bits.

In the first floorplan the replica column sat at the right edge of the array, with no row lines
over it and no neighbour on its right. Its bitline then carried 8.49 fF of wire against 9.65 fF on
a data bitline, so the replica tripped relatively earlier, and at ss_cold the nominal time from
the data bitline's trip to the replica's fell from 205 to 130 ps (access, ss_cold, array
extracted). The replica column now sits between data columns 7 and 8, with w and wb passing over
it (section 11.1). In the same floorplan wl ran 0.26 um from w on Metal3 and coupled 0.9 fF a cell
to it (15 fF a row). wl now runs 0.75 um below w.

Magic's getcell places a cell by the corner of its bounding box, which the PMOS generator's n-well
extends 0.095 um past the tile, so every tile of the first array sat 0.095 um to the right and its
rails left notches at the straps. Tiles are now placed by their origin.

On the drawn core, hold_fast stopped with 'timestep too small' at ff_hot, 80.9 ns into the run,
0.8 ns after a read's clock edge, as precharge turned off, in the CI of commit 859af7c. The same
deck had passed on the first floorplan. The run repeated the stall by hand, and it ran to its end
with trap at reltol 5e-4, with gear at reltol 1e-3 or with TMAX 0.05 ns, all three with 0 bit
errors and a read access between 1.855 and 1.896 ns. With TMAX 0.1 ns, 382 to 397 points were
rejected in the runs that finished, against 64 with TMAX 0.05 ns, so the 0.1 ns step crossed the
edge too coarsely for the ff_hot edge rates, which section 3.1 gives as the way into the PSP
models' failed iterates. hold_fast now steps at most 0.05 ns, which cost 379 s against 347 s.

The model bench's clock run (gl_power, gl_input, gl_sequencer and gl_rows with 16 columns and
senses on bitlines without cells) found no operating point at 0.7 V at ss_cold and fs_hot. gmin
stepping, true gmin stepping and source stepping all failed, and the run stopped with 'timestep
too small' at node vdd after 126 s, so model_pattern had no access parameters there. The 0.7 V
slice, with the same power block and sequencer, converged at both corners. A copy at reltol 1e-3
failed the same way. By hand at fs_hot, a 1 pS shunt on every node (gshunt, as the wake deck uses),
a 1 TOhm shunt (rshunt) and both together each found the operating point in about 4,100
iterations, with the same gclk, wlr, latch_en and DOUT edges to the picosecond. At ss_cold the
gshunt alone still failed, as did gshunt 100 pS, gmin 1e-10 and 50 gmin steps, and both shunts
together converged through source stepping. The clock run now carries both.

After the mode shifter of the well switch gained its hold pair (section 9.1), the same clock run
found no operating point at 1.08 V at ss_cold in the clean-clone CI of commit 180ce15. Dynamic
gmin, true gmin and source stepping failed, with a singular matrix at node q0, and the run stopped
with 'timestep too small' at node vdd, so model_agreement had no figure there and the model fault
could not be judged. The hold pair gives the shifter a second latching loop, so the operating
point has two stable states in each mode. The clock run now preloads ls_a and ls_b of the shifter
by .ic in the state of its mode, as the macro benches start from the idle macro. With it the run
converged at ss_cold after dynamic gmin stepping in 2,356 iterations.

A net named le made ngspice's save and wrdata stop with 'PPerror: syntax error', because le parses
as an operator, and ngspice still exited 0 with no waveform file. The model decks name the latch
enable latch_en, as read_path.sp does, and the model bench treats 'syntax error' in a log as a
failed run.

Icarus 13 gave wrong counts for x += $countones(a ^ b) in the model's testbenches (9 for a zero
difference). The testbenches count wrong bits in a loop.

The datasheet let the first access start at the first rising CLK edge 5 ns after SLEEP falls,
which the wake bench had shown at the five locked corners only. The isolation hold-off of gl_power
(xmpd1, 0.15/1 um, charging the gate capacitor xmcd1) is slowest with slow PMOS when hot: at ss,
85 C and 1.08 V iso_n rises 4.55 ns after SLEEP falls, 0.47 ns before that edge. An edge that
comes too soon after the release falls in the reset recovery of the sequencer's registers and
starts no access: with the edge at 4.75 ns the first read returned 0x0000 (8 bit errors) and the
second read was right (wake_first bench, ss_cold at 85 C). In these runs an edge 0.36 ns or less
after the release started no access, and one 0.47 ns or more after it read right. Over 10
fixed-seed mismatch samples at that corner (by hand, in an uncommitted copy of the wake deck with
all ones stored in word 6 and words 6 to 9 read, schematic with gl_core extracted), iso_n rose 4.17
to 5.00 ns after SLEEP fell (mean 4.59 ns, sigma 0.26 ns), and 5 of the 10 samples lost the first
read with the edge at 5 ns. The circuit is unchanged. tWAKE is now 7 ns, 1.2 ns past the mean
plus 3 sigma of the release (5.36 ns) and the 0.47 ns that the nominal run needed after it; at
7 ns all 10 samples of the same copy read right, iso_n rising at least 2.03 ns before the edge.
The wake decks take their first edge at tWAKE, and the project row wake_first_read_ss_hot holds
the first read at ss and 85 C (section 6).

3. Simulation cost
==================

3.1 Conditioning
----------------

Every figure in this section comes from the schematic macro (4,447 PSP devices, 15,530 circuit
equations), from the access, pattern_fast and pattern_lp decks as `signoff sim` writes them, run by
hand with changed options and counted with ngspice's `rusage`. A Newton iteration costs 22 to 27 ms
with six to eight runs on the machine, 93% of it in device evaluation.

The kit's PSP103 build gives every transistor three internal nodes (the gate node and two noise
nodes), so 13,341 of the 15,530 equations belong to devices. The noise node's conductance is the
model's 1/mig, which is clipped at 1e40 S and otherwise tiny in some regions, and ngspice warns of
a singular matrix at these nodes in most runs. PSP103 applies no junction limiting, so a Newton
step taken across a hidden transition is not damped.

A run that stalls names node vdd, but the name is not the cause. With `set ngdebug` ngspice
reports 'non-convergence, node vdd is nan', so a Newton iterate has put NaN into every node, and
vdd is only the first node in the matrix order (with the bench's supply made an ideal source, the
same run stalled at node clk_r, the next one). Every later attempt starts from that iterate, so the
step is cut to 1e-21 s without recovery. The SPARSE solver stalled at the same instant as KLU
(55.6145 ns in the access deck at reltol 1e-3, trtol 12, TMAX 0.3 ns). rshunt 1e12 left the power
deck's stall at 25.9956 ns unchanged, and cshunt 1e-17 left the low-power deck's stall at 103.54 ns
unchanged. No option changed the cost of a cycle either: itl4 of 5 or 25, gmin
1e-9, rshunt, vntol 1e-4 with abstol 1e-9, a 1 nF bypass on both supplies and ideal supplies all
left 1,540 iterations and 80 rejected points in the first fast cycle.

The stalls come at two kinds of instant. The first is the supply ramp and the wake, where VDDP
rises from 0.3 V with the sequencer in reset. The second is 0.4 to 1 ns after a clock edge, when the
registers and delay cells switch inside a step that has grown past 0.1 ns. Runs that allowed larger
steps (TMAX 0.2 to 5 ns, trtol 12 to 50, chgtol 1e-13 or 1e-12, reltol 2e-3 to 5e-3) stalled at one
of these instants in some run, and the instant moves with any change to the deck or its settings.
A breakpoint grid every 0.5 ns after each edge kept the low-power deck at TMAX 2 ns running for the
three cycles tried, but cost 2,020 iterations a cycle against 1,250 at TMAX 0.5 ns.

The well switch was a circuit fault at the same instants. With VDD 1.08 V and VWWL 1.2 V at tt,
VNW was still at 0.89 V 12 ns after power-up, below both rails, because the cross-coupled pair had
0.12 V of gate drive. Forcing VNW to the higher rail did not remove the stall at 45.7 ns, so the
switch was not its cause, but it was mended (section 5).

The benches were changed as follows.

- pattern_fast, pattern_lp, access and power start from the DC operating point of the idle, awake
  macro, with every cell held at 0 and the sequencer held in reset by .ic during the operating
  point. This removes the ramp and the wake, which these rows do not test. The operating point
  costs about 1,000 iterations (85 s) of gmin stepping with the .ic held.
- reltol is 1e-3 (5e-4 for the access time). TMAX is 0.1 ns in fast mode. In low-power mode TMAX
  is 5 ns, with a breakpoint grid after each clock edge (below).
- access, power and pattern_lp integrate with gear. pattern_fast and wake integrate with trap,
  because gear stalled in each of them at a fixed instant (pattern_fast at tt at 245.722 ns in the
  falling clock edge of the eighth read, wake at tt at 120.722 ns), while trap ran them to the end.
  In low-power mode trap was worse: pattern_lp with trap stalled at 162 ns (tt), 211 ns (ff_hot),
  463 ns (sf_cold), 112 ns (fs_hot) and 3.469 us (ss_cold), and with the grid below at 322 ns
  (sf_cold), so that deck keeps gear. A stall is repeatable: the same deck stalls at the same
  instant, with or without stops, so a deck that finishes once finishes in CI. Trap moves the
  access time by +2.9% at fs_hot (3.158 against 3.070 ns), which the 2% that the access figure
  needs does not allow, so the access and power decks keep gear. Bit counts and the wake time
  (limit 20 ns, 8.2 ns at most) do not need it.
- sleep and wake start from the settled sleep state with the array preloaded by .ic (section 6).

The low-power stall
~~~~~~~~~~~~~~~~~~~

With gear and TMAX 0.5 ns every pattern_lp run of the earlier CI stalled (tt at 0.262 us, ff_hot
1.561 us, sf_cold and fs_hot 0.162 us, ss_cold 3.371 us; at 0.7 V tt 0.163 us, ff_hot 0.212 us,
sf_cold 0.463 us, fs_hot 0.863 us, ss_cold 3.273 us), and TMAX 0.25 ns, which ran the first 0.7 us
at tt, sf_cold and fs_hot, cost about 51 s a cycle, 55 minutes a run. The following runs were made
by hand on the deck that `signoff sim` wrote for sf_cold, with its corner lines and settings
changed.

- The sf_cold deck was run again with every node saved from 150 ns. It stalled at the same instant,
  162.126 ns, 2 ns after the second rising edge. In the last accepted step, 0.5 ns long, the
  internal clock nodes of all 22 sequencer registers rose from 0 to 0.67 V. The next step did not
  converge: the 1,414 iterations of the last point are 14 attempts of 101 iterations, the most that
  ngspice allows, with the step cut by 8 each time. The first ended in NaN and the others started
  from it.
- A breakpoint grid every 1 ns for 15 ns after each rising edge and 4 ns after each falling edge,
  with TMAX 5 ns in the quiet rest of the cycle, ran 700 ns at ss_cold, sf_cold and fs_hot without a
  stall (tt too, with a 0.5 ns grid), at about 1,150 iterations every 100 ns. Over the whole
  pattern, though, six of the ten runs still stalled: at 0.7 V ss_cold and sf_cold in the second
  cycle, 6.5 and 7.9 ns after the falling edge, and later at ss_cold (1.627 us), sf_cold (2.120 us)
  and 0.7 V tt (2.323 us), 10 to 17 ns after a falling edge, and once inside the grid (0.7 V ff_hot,
  1.612 us, 1.5 ns after a falling edge). A grid of 18 and 10 ns moved the 0.7 V ss_cold stall to
  0.836 us, 26 ns after a falling edge. rshunt 1 Gohm and cshunt 0.1 fF brought it forward to 116
  and 118 ns, and trtol 1 ran it past 300 ns (5,804 iterations).
- At the 0.7 V ss_cold stall (216.6 ns) the saved nodes showed the cause in the circuit: gclk fell
  from 0.69 V to 0.15 V over 4.4 ns, and the clock nodes of all 22 registers crossed during a 1.1 ns
  step at the end of it. The clock gate was too weak for its 66 fF (section 2). With the gate
  resized, the same settings ran the 0.7 V ss_cold deck past 300 ns with 3,404 iterations, where the
  old gate needed 4,656 to reach the stall at 216.6 ns, and the sf_cold deck with TMAX 0.5 ns and no
  grid past its old stall at 162 ns to 300 ns. Without the grid the 0.7 V ss_cold deck still
  stalled, at 170.9 ns, 10.8 ns after a rising edge, so the deck keeps the grid.

With the resized gate and the 15 and 4 ns grid the ten whole-pattern runs by hand (ten to twelve
runs on the machine) gave the following. tt, ff_hot and fs_hot, each at their low-power supply and
at 0.7 V, and sf_cold at 0.7 V ran all 64 cycles with no bit error: 71,517 to 77,166 iterations,
about 1,150 a cycle, and 2,771 to 2,931 s of transient each. Their low-power access times were 6.58
ns (tt), 3.84 ns (ff_hot), 7.02 ns (fs_hot), and at 0.7 V 11.23, 6.29, 9.19 and 12.93 ns (sf_cold).
ss_cold stalled at 1.318 us, 7.9 ns after a falling edge, 0.7 V ss_cold at 1.730 us, 19.6 ns after
one, and sf_cold at 5.012 us, 1.7 ns after one, after 50 cycles and 17 reads with no bit error.
These runs cost more iterations a cycle than the others, 2,500 to 2,700 against 1,150, at the same
220 accepted points a cycle, so many Newton attempts failed and were retried with a shorter step. At
0.76 V and ss_cold the falling edge of a write is followed by the write wordline and its level
shifter 6 to 9 ns later, the end of the wordline tail at 12.9 ns and the precharge of the bitlines
at 16 to 17 ns (pattern_lp deck with these nodes saved, run by hand to 300 ns), so the committed
deck extends the grid to 18 ns after each rising edge and 22 ns after each falling edge. At ss_cold
its first 700 ns cost 9,420 iterations against 8,467 with the shorter grid. CI runs it at every
corner (section 3.3).

In the clean-clone CI of this design (schematic, eight runs on 8 cores) the committed deck ran all
64 cycles with no bit error at tt, ss_cold, ff_hot and fs_hot, with low-power access times of 6.58,
13.70, 3.84 and 7.02 ns and a slowest gclk edge of 0.65, 1.12, 0.41 and 0.81 ns. These runs took
82,884 to 90,107 iterations and 2,921 to 3,242 s each. ss_cold, which stalled at 1.318 us with the
shorter grid, finished. sf_cold stalled again at 5.012 us, at the same instant as with the shorter
grid, 1.7 ns after the falling edge of cycle 49, inside the grid, after 141,510 iterations. At
0.7 V all five corners ran the pattern with no bit error
(stretch_pattern_0v7), with access times of 11.25 ns (tt), 22.41 ns (ss_cold), 6.29 ns (ff_hot),
12.93 ns (sf_cold) and 9.19 ns (fs_hot), in 80,913 to 91,012 iterations and 3,259 to 3,698 s each.
The low-power figures come from the CI's waveforms read by gislatch.readout, because signoff reports
a row as not measured while one of its runs gives no value.

The sf_cold stall, found. The CI's sf_cold deck was run again by hand with every node saved from
5.008 us and stopped at the same instant, 5011.772 ns. CLK falls at 5010.1 ns and gclk reaches 0 V
by 5011.6 ns. The master latches of the 22 registers then open while ADDR and DIN, which the bench
changes at the falling edge, have already moved, so the masters of all 16 DQ registers and the row
registers regenerate together: in the last two accepted steps (0.145 and 0.163 ns) their internal
nodes moved by 0.2 to 0.4 V each, half of them up and half down, and the clock_delay cell's
internal node fell from 0.76 to 0.33 V. The next step, 0.33 ns to the grid point at 5012.1 ns,
crossed the rest of the regeneration, where the latches' loop gain exceeds C/h, and Newton went to
NaN. The 1 ns grid allows steps of 0.3 to 0.4 ns before each grid point, longer than the
regeneration of these latches at 0.76 V and slow NMOS.

The committed deck therefore has a 0.5 ns grid for the first 4 ns after each edge, which keeps the
step below about 0.2 ns there, and the 1 ns grid after it. Over the first 1.06 us by hand it cost
14,279 iterations against 14,241 at tt and 14,752 against 14,179 at ss_cold at 0.7 V, because the
latches and the clock nodes hold the step short there anyway.

In the clean-clone CI of this deck (commit 8a05874, schematic) all five low-power runs ran the 64
cycles with no bit error, so function_lowpower is met at every corner, sf_cold included, with
low-power access times of 6.58 ns (tt), 13.70 ns (ss_cold), 3.79 ns (ff_hot), 8.85 ns (sf_cold) and
6.94 ns (fs_hot). At 0.7 V tt, ss_cold, ff_hot and fs_hot ran with no bit error (11.20, 22.35, 6.24
and 9.22 ns), but sf_cold stalled at 4.270 us, 9.4 ns after the rising edge of a write, in the 1 ns
part of the grid, after 127,544 iterations. That run had finished with no bit error in the CI of
commit e133cb1, with the 1 ns grid alone, so a stall is still a matter of where a step falls.
Section 3.5 gives its cause.

3.2 Tolerance against a tight run
---------------------------------

The access time at tt and 1.08 V was compared with a run at reltol 1e-4 and TMAX 0.05 ns from the
ramp (2.9755 ns). The table gives the figure of each setting.

.. list-table::
   :header-rows: 1

   * - Start
     - Setting
     - t_access_ns
     - Error
     - Iterations
   * - ramp and wake
     - gear, reltol 1e-3, TMAX 0.05 ns
     - 3.0525
     - +2.6%
     - 7,346
   * - ramp and wake
     - gear, reltol 1e-3, TMAX 0.2 ns
     - 3.0161
     - +1.4%
     - 6,226
   * - ramp and wake
     - trap, reltol 1e-3, TMAX 0.2 ns
     - 3.2983
     - +10.8%
     - 4,664
   * - operating point
     - gear, reltol 1e-3, TMAX 0.2 ns
     - 3.0201
     - +1.5%
     - 5,837
   * - operating point
     - gear, reltol 5e-4, TMAX 0.1 ns
     - 3.0147
     - +1.3%
     - 7,325

The access deck uses the last row, within the 2% that the access figure needs. TMAX 0.2 ns was
as accurate but stalled at ss_cold, so the committed deck keeps the shorter step. trap with TMAX
0.2 ns was faster but wrong by 11% in that run, so the access deck does not use it.

The power figure was compared the same way. At tt the power bench gave 0.2416 mW and 0 bit errors
at the chosen setting (558 s) and 0.2390 mW and 0 bit errors at reltol 1e-4 and TMAX 0.05 ns
(1,262 s), within 1.1%. The bit counts of the access bench were equal at every setting above.

3.3 Cost of each run
--------------------

The table gives the cost of each whole-macro run made with the committed decks, from the `rusage`
lines of the `signoff sim` logs (schematic, four to eight single-thread runs on 8 cores, so the
elapsed time of a run is its CPU time). Iterations are those of the transient, and the seconds
include the operating point (about 85 s).

.. list-table::
   :header-rows: 1

   * - Run
     - Cycles
     - Iterations
     - Iterations a cycle
     - CPU seconds
     - Seconds a cycle
   * - access, tt, 1.08 V
     - 6
     - 7,325
     - 1,220
     - 276
     - 32
   * - access, ss_cold
     - 6
     - 7,265
     - 1,210
     - 301
     - 36
   * - power, tt
     - 16
     - 17,446
     - 1,090
     - 558
     - 30
   * - wake, tt
     - 16
     - 14,011
     - 820
     - 410
     - 23
   * - pattern_fast, tt, trap
     - 64
     - 50,929
     - 800
     - 1,537
     - 24
   * - pattern_lp, ss_cold, trap, stalled at 3.469 us
     - 34
     - 81,208
     - 2,390
     - 1,281
     - 38
   * - sleep, ff_hot (5 us asleep)
     - 0
     - 255
     - none
     - 22
     - none
   * - pattern_lp, tt, gear, step grid, resized clock gate (CI)
     - 64
     - 87,771
     - 1,370
     - 3,105
     - 49
   * - pattern_lp, ss_cold, the same (CI)
     - 64
     - 90,107
     - 1,410
     - 3,242
     - 51
   * - pattern_lp, tt, 0.5 ns grid for 4 ns after each edge (CI, commit 8a05874)
     - 64
     - 90,677
     - 1,420
     - 2,520
     - 39
   * - pattern_lp, ss_cold, the same (CI, commit 8a05874)
     - 64
     - 95,493
     - 1,490
     - 2,657
     - 42

A fast cycle with gear costs about 1,100 iterations, 6 to 12 an accepted point, and 30 to 36 s, and
with trap about 800 iterations and 24 s. pattern_fast with trap took 26 minutes, within the
30-minute target, and read back every bit. The same deck with gear and TMAX 0.05 ns also finished
with no bit error, but took 34 minutes (71,466 iterations), and with gear and TMAX 0.1 ns it stalled
at 245.722 ns. A low-power cycle at TMAX 0.5 ns cost about 1,250 iterations with gear and 2,390 with
trap (38 s), so the 64-cycle pattern_lp with gear would have needed about 35 to 45 minutes, over the
target, had it not stalled.

The clean-clone CI of the design before the clock gate was resized ran 505 simulations in 2,256 s of
wall time on 8 cores, 196 minutes of run time in all, with every pattern_lp run stalled. The CI of
the present design (commit e133cb1) ran 505 simulations in 6,262 s of wall time, 648 minutes of run
time, over the 90-minute target: nine of the ten pattern_lp runs finished, each in 49 to 62 minutes,
and signoff started the five 0.7 V runs only after about 35 minutes. The table gives the run time of
each bench in both, as tools/run_times.py printed it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, before
     - Longest run, s, before
     - Minutes, now
     - Longest run, s, now
   * - pattern_fast
     - 1
     - 27.7
     - 1,660
     - 31.2
     - 1,873
   * - pattern_lp
     - 10
     - 90.3 (every run stalled)
     - 1,515
     - 531.8 (sf_cold stalled)
     - 3,698
   * - wake
     - 5
     - 36.7
     - 478
     - 37.2
     - 484
   * - access
     - 5
     - 27.9
     - 363
     - 31.7
     - 390
   * - power
     - 1
     - 10.9
     - 653
     - 12.1
     - 724
   * - sleep
     - 1
     - 0.4
     - 25
     - 0.6
     - 38
   * - snm, write_margin, write_fast, well_switch
     - 482
     - 2.4
     - 11
     - 3.1
     - 14

Three ways to reach 30 minutes were tried and recorded:

- Looser tolerance (reltol 2e-3 to 5e-3, trtol 12 to 50, chgtol 1e-13). Cycles were up to a third
  cheaper, but every such run stalled within three cycles.
- Longer steps in quiet time (TMAX 1 to 5 ns in low-power mode, and a breakpoint grid every 0.5 ns
  after each edge to keep the active part short). The plain runs stalled at the first edge, and the
  grid cost 2,020 iterations a cycle against 1,250.
- Fewer devices. The row decoder was rewritten as one gl_row instanced 16 times with the same 996
  devices, which leaves the cost unchanged. The remaining devices are the 1,904 of the array, the
  704 of the sequencer's 22 registers and the block's own periphery, which the design needs.

A fourth attempt, the resized clock gate with the step grid of section 3.1 and TMAX 5 ns, brought a
low-power cycle to about 1,150 iterations, and seven of the ten runs finished the pattern by hand.
Each took 2,771 to 2,931 s of transient with ten to twelve runs on 8 cores, about 35 to 40 minutes
of CPU, still over the 30-minute target, so the bench minutes of pattern_lp are 75.

In the CI of commit 8a05874, with the 0.5 ns grid at the start of each window, the ten pattern_lp
runs that finished took 2,324 to 2,657 s each (85,140 to 95,493 iterations, about 27 ms an
iteration, against about 35 ms in the CI of e133cb1), the stalled 0.7 V sf_cold run 1,763 s
(127,544 iterations), 404 minutes in all, and CI took 4,839 s, within its 90 minutes. The CI of
commit 13e610c, which changes only documents and signoff/pending, gave the same figures run for run
and took 4,641 s. signoff takes the runs in the order of the specification's rows, so the five
0.76 V runs start at once and the five 0.7 V runs follow the other benches and the first 0.76 V
runs to finish, 25 to 38 minutes in (CI of commit 13e610c). With ten pattern_lp runs on eight
cores two of them
always follow each other on one core, so CI cannot take less than about twice the shortest
pattern_lp run. Measured by hand, over the first 1.06 us at tt: windows shortened to 10 and 12 ns
cost 12,765 iterations against 14,241, but at ss_cold the windows must reach the precharge 16 to 17
ns after a falling edge; reltol 2e-3 stalled the 0.7 V ss_cold deck at 136 ns; rshunt 1e12 cut the
operating point from 1,094 to 450 iterations (100 to 41 s) and did not move the first 70 ns of the
transient, a saving not taken yet because it changes every later step of every run.

What stands between these runs and 30 minutes is the number of points after the
edges: about 220 accepted points a cycle at about 5 iterations each, of which the grid forces about
four in every nanosecond of its windows, and the Newton attempts that fail and are retried at
ss_cold and sf_cold.

3.4 Run budget
--------------

CI is budgeted in CPU-minutes at the upper end of each measured run. The serial steps (build, tests,
and later the flow, DRC, LVS and extraction, about 20 minutes) are added to the parallel sum divided
by 8, and the longest run is checked against the whole. With every part of the specification built
the budget is about 680 CPU-minutes, so CI would take about 20 + 680 / 8 = 105 minutes. A bench
over its row is made cheaper, and its row is never weakened.

The table sets each bench's CPU minutes beside its row of the budget in three clean-clone CIs
(empty HOME, eight workers on 8 cores and nothing else on the machine). The CI of commit f758a51
ran on the schematic at about 27 ms a Newton iteration. The CI of commit c4c1658 ran the drawn core
at about 42 ms an iteration, the slow rate that every bench is held to, and only its total and
pattern_lp were kept. The CI of commit 76b2e26 ran the drawn core and the model benches at 38 ms
an iteration (pattern_lp, 87,648 to 95,348 iterations a run).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Budget, CPU-minutes
     - CI of f758a51
     - CI of c4c1658
     - CI of 76b2e26
     - Longest run, 76b2e26
   * - pattern_fast
     - 1
     - 38
     - 25.4
     - not kept
     - 28.8
     - 1,731 s
   * - pattern_lp, 0.76 to 0.84 V
     - 5
     - 220
     - 217.1
     - 312
     - 290.8
     - 3,680 s
   * - access
     - 5
     - 35
     - 48.5 (10 runs)
     - not kept
     - 29.6
     - 364 s
   * - wake
     - 5
     - 50
     - 34.2
     - not kept
     - 40.6
     - 517 s
   * - power and sleep (sleep_ones runs outside CI)
     - 2
     - 14
     - 9.6
     - not kept
     - 12.8
     - 723 s
   * - snm, write_margin, write_fast, well_switch
     - 482
     - 20
     - 2.3
     - not kept
     - 2.7
     - 15 s
   * - Read path under mismatch (read_path)
     - 160
     - 50
     - 21.3
     - not kept
     - 37.0
     - 19 s
   * - Hold at the CLK pin (hold_fast, hold_lp)
     - 4
     - 25
     - 25.0
     - not kept
     - 40.8
     - 748 s
   * - Wake-timing variants, one corner (sleep_timing)
     - 5
     - 35
     - 26.1
     - not kept
     - 39.7
     - 496 s
   * - Power-up, either rail order (powerup)
     - 8
     - not in the budget
     - 11.2
     - not kept
     - 19.7
     - 157 s
   * - model, block runs and one transistor read
     - 5 (20 ngspice runs)
     - 40
     - not built
     - not built
     - 30.6
     - 254 s
   * - model_pattern, block runs at 0.7 V and one transistor read
     - 5 (30 ngspice runs)
     - 35
     - not built
     - not built
     - 38.6
     - 313 s
   * - Extracted core, added load on every macro run
     -
     - 70
     - schematic
     - in the rows above
     - in the rows above
     -
   * - Planted faults (model_dout_load, model rerun at five corners)
     - 5 (20 ngspice runs)
     - 50
     - not built
     - not built
     - 27.6
     - 235 s
   * - Total
     -
     - about 680
     - 420.7
     - 574
     - 639.4 in 747 runs
     -

In the CI of commit 76b2e26 the model bench took 30.6 CPU-minutes, 6.1 a corner, and the fault's
reruns 27.6, both within their rows at the slow rate. model_pattern took 38.6, 7.7 a corner, over
its 35 by 10% at this rate and by about 20% at the slow rate, so it stands in signoff/pending as
model-pattern-cost (section 3.6). The CI took 5,188 s of wall time, within the 120-minute limit,
and would take about 95 minutes at the slow rate. Its longest run, pattern_lp at ss_cold, took
3,680 s. Against the CI of commit f758a51 most benches grew by about the ratio of the iteration
rates (38 against 27 ms, 1.4), and read_path and powerup by somewhat more (1.7 and 1.8), which was
not separated. Hold at the CLK pin took 40.8 CPU-minutes against its row of 25, and pattern_lp
290.8 against 220, so both are over their rows at this rate. pattern_lp stands in signoff/pending as
runtime-30min and the hold benches as hold-cost. That CI ended with SIGNOFF OPEN, every failure on the
pending list, but its last step failed. tools/run_times.py took the fault's own sign-off log,
build/signoff/gislatch/faults/model_dout_load/run.log, for an ngspice log without its run time. It
now reads only run folders under spec/, the fault's reruns included, and on the same folder it gave
the times of all 747 runs.

pattern_lp is within its row, 217.1 CPU-minutes against 220, against 240.6 in the CI of commit
a2b72e8. Its iteration counts are about 1% higher (96,465 against 95,493 at ss_cold), from gl_input
and the step grid before the first cycle, so the drop comes from a cheaper iteration, which shows
how much the cost of the same work moves from one CI to the next on this machine. Its longest run,
45 minutes at ss_cold, is still over the 44 of a run and the specification's 30-minute aim, so it
stays in signoff/pending as runtime-30min. access ran twice at each corner, once at 1.08 V for
read_access and once at the corner's own supply for the DOUT edge row, 48.5 CPU-minutes against
35. The edge row now takes its figure at 1.08 V from the same runs, which halves the bench's cost
without weakening either row, since the read at 1.08 V is the slower one. The powerup bench has no
row in the budget of the architecture. Its 8 runs cost 11.2 CPU-minutes.

The clean-clone CI of commit 9ea2855, with the edge row on the 1.08 V runs, gave every figure of
the CI of commit f758a51 unchanged. access took 23.9 CPU-minutes in 5 runs, the whole 394.9
CPU-minutes in 677 runs, and the CI 3,123 s, with pattern_lp at 210.1 CPU-minutes and 2,655 s for
its longest run.

The CI took 3,301 s of wall time, of which the sign-off took 3,292 s, within the 90 minutes that
the project aims at. The five pattern_lp runs started first and the longest of them set the wall
time, while the other 677 runs shared the remaining three cores. The CI of commit a2b72e8 took
3,052 s with 500 runs and 344.0 CPU-minutes. The CI of commit bb16569 ended SIGNOFF FAIL, because
the stretch row stretch_pattern_0v7 stood in signoff/pending under its signoff key. signoff prints
a stretch row whose bench is missing as not measured and fails nothing under it, so the pending
row has a project key.

Since the core was drawn, every whole-macro run simulates its extraction. In the clean-clone CI of
commit 07f36e9 this took the whole to 395.0 CPU-minutes and 3,126 s, with pattern_lp at 216.0
CPU-minutes and its longest run at 2,719 s. The CI of commit 859af7c took 436.4 CPU-minutes and
3,449 s for the same work, with pattern_lp at 240.9 (section 11.7).

Three attempts were made to bring the hold benches within their row. Each ran at ss_cold and
ff_hot (`signoff sim signoff/gislatch.toml hold_fast` or `hold_lp --corner ss_cold,ff_hot`,
extracted core) and is compared with the same runs of the clean-clone CI of commit 164ec3f, which
took 9,812 and 9,931 iterations for hold_fast and 14,538 and 13,056 for hold_lp, 31.9
CPU-minutes in all at 38 ms an iteration. The table gives each attempt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Iterations, ss_cold
     - Iterations, ff_hot
     - Figures
   * - 1. hold_fast with gear and TMAX 0.1 ns, in place of trap and 0.05 ns
     - 8,993
     - 10,498
     - 0 bit errors, no saving in all
   * - 2. hold_lp with a 2 ns step grid after the first 4 ns of each edge, in place of 1 ns
     - 11,664
     - 13,212
     - 0 bit errors, access 15.764 against 15.711 ns at ss_cold, 10% fewer iterations
   * - 3. hold_fast with gear, TMAX 0.1 ns and reltol 2e-3
     - 7,829
     - 8,710
     - 0 bit errors, 16% fewer iterations, access 4.150 against 4.000 ns at ss_cold

The benches count wrong bits, which every attempt gave alike, so attempts 2 and 3 are now the
benches. The access time that hold_fast prints moves by 4% at reltol 2e-3 and is judged by no row.
Together they take the four runs from 47,337 to 41,415 iterations, about 26 CPU-minutes at 38 ms
and 29 at the slow rate of 42 ms, against the row's 25. The cost lies in the eleven cycles that
the row asks for (one-cycle EN pulses for a write and a read, back-to-back writes and reads and
the idle cycles between them), about 800 iterations a fast cycle and 1,100 a low-power one, so
hold-cost stays in signoff/pending with this best figure.

The clean-clone CI of commit 1451d1c, the first with the sequencer's testbench, reset test and
flow, the three faults and the cheaper hold benches, ran 749 runs in 550.6 CPU-minutes at about
35 ms an iteration (pattern_lp, 87,648 to 95,348 iterations a run), and .ci/run took 5,091 s.
gislatch_core and gislatch both ended SIGNOFF PASS, gislatch with 28 of 28 spec items met in
4,092 s and its three faults caught in 905 s. Its last step failed, because tools/run_times.py
read the logs of the OpenROAD flow under the sequencer_flow run folder as ngspice logs. It now
reads a command bench's log only where its deck stands beside it, and on the same folder it gave
the 749 runs. The table gives each bench of that CI.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Budget, CPU-minutes
     - CI of 1451d1c
     - Longest run
   * - pattern_fast
     - 1
     - 38
     - 30.6
     - 1,833 s
   * - pattern_lp
     - 5
     - 220
     - 264.5
     - 3,308 s
   * - access
     - 5
     - 35
     - 30.2
     - 377 s
   * - wake
     - 5
     - 50
     - 42.1
     - 531 s
   * - power and sleep
     - 2
     - 14
     - 10.8
     - 607 s
   * - snm, write_margin, write_fast, well_switch
     - 482
     - 20
     - 2.2
     - 9 s
   * - read_path
     - 160
     - 50
     - 24.4
     - 10 s
   * - hold_fast and hold_lp
     - 4
     - 25
     - 26.1
     - 505 s
   * - sleep_timing
     - 5
     - 35
     - 30.0
     - 366 s
   * - model
     - 5
     - 40
     - 21.1
     - 188 s
   * - model_pattern
     - 5
     - 35
     - 30.1
     - 234 s
   * - Faults (well_switch, model reruns)
     -
     - 50
     - 25.1
     - 210 s
   * - powerup, no row in the budget
     - 8
     -
     - 13.4
     - 104 s

The logic benches and the flow run no ngspice deck. By hand the sequencer's testbench takes about
28 CPU-seconds and the reset test 2, and in the same CI the flow printed 42 CPU-seconds (38 s of
wall time). At 35 ms an
iteration pattern_lp is over its row by 20% and the hold benches by 4%, and at the slow rate of
42 ms model_pattern would be 36 against 35.

The clean-clone CI of commit f1b8708 ran beside the whole-macro crossing runs of section 8.5, ten
simulations on 8 cores, at about 47 ms an iteration, past the slow rate of 42 ms. pattern_lp at
ss_cold (95,348 iterations in the CI before) did not finish within the bench's 75 minutes, so
function_lowpower failed and gislatch ended SIGNOFF FAIL, with the other 27 spec items met and the
three faults caught, in 6,673 s. At 42 ms the same run takes about 67 minutes. That CI is not a
clean measurement, and the next CI must run on an otherwise idle machine.

The clean-clone CI of commit 180ce15, the first with gl_core in the macro, ran on an idle machine
in 5,423 s and failed only model_agreement at ss_cold (section 2), so the model fault could not be
judged. The clean-clone CI of commit 426db37 passed both configurations, with 28 of 28 spec items
met and the three faults of gislatch caught, in 5,162 s (86 minutes) with 749 runs and 572.9
CPU-minutes. pattern_lp took 276.8 CPU-minutes, its longest run 3,481 s at ss_cold (96,113
iterations, 36 ms an iteration). One hand run of the powerup bench with 10 samples ran beside the
first 20 minutes of it.

3.5 The 0.7 V pattern
---------------------

On transistors the 0.7 V pattern costs five runs of 34 to 48 CPU-minutes, about 215 in all. With
the parts of the specification that are not built yet counted in, CI would need about 133 minutes
with these runs in it, past its limit of 120 (section 3.4). The specification sends records too long
for CI to the model and makes longer sweeps make targets whose results are recorded. The stretch row
stretch_pattern_0v7 therefore reads model_pattern.errors, the real-number model at 0.7 V fed by block
runs at the same corner, and the transistor run is `make pattern-0v7`. No limit changed.

A model that counts 0 bit errors at 0.7 V must be checked there, because at 0.7 V the read rests on
the keeper, the low-power replica load and a sense trip near Vtn plus Vtp. Two things check it
(section 3.6):

- model_pattern reads one word on transistors at 0.7 V at the row's corner and prints the model's
  access error, which the project row model_pattern_access holds within 15% at every corner.
- The model takes a margin for every race and block that can fail at 0.7 V from a block run at that
  corner (the sequencer's phase edges, the level shifter and wordline driver, a cell write with those
  edges, a bitline reading 1 between two falling neighbours, the replica against the slowest data
  bitline), and counts a bit as wrong where any of its margins is negative. Its count is
  compared with the record below, corner by corner.

The table gives `make pattern-0v7` run on commit e08fc17, whose netlists and pattern_lp deck are
those of commit 5bc9238 (schematic, five runs side by side on 8 cores with one more beside them).
The access time is the slowest DOUT edge of any read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bit errors
     - Access
     - Iterations
     - CPU seconds
   * - tt
     - 0
     - 11.20 ns
     - 90,320
     - 2,738
   * - ss_cold
     - 0
     - 22.35 ns
     - 94,787
     - 2,885
   * - ff_hot
     - 0
     - 6.24 ns
     - 85,140
     - 2,580
   * - sf_cold
     - stalled at 4,269.5 ns in cycle 42 of 64, 0 in the 16 reads before it
     - 12.94 ns over those reads
     - 127,544
     - 2,037
   * - fs_hot
     - 0
     - 9.22 ns
     - 86,814
     - 2,654

Every figure equals that of the CI of commit 8a05874 for the same run, the sf_cold stall included.
The sf_cold count before the stall was read from that run's waveform file with the functions of
gislatch.readout, because the bench's own readout needs the whole pattern.

The sf_cold stall was found as the 0.76 V one in section 3.1. The deck was run again by hand with
every node saved from 4,255 ns, and it stopped at the same instant after the same 127,544
iterations. Cycle 42 writes 0xAAAA to word 10, and at 0.7 V and sf_cold its phases are slow. CLK
rises at 4,260.1 ns, gclk at 4,261.0 ns and the write-driver enable at 4,265.3 ns. W10 falls, which
opens the feedback of row 10, by 4,266.9 ns, and the write wordline of row 10 rises through its level
shifter from 4,268.2 to 4,269.1 ns. Q of the eight cells written to 1 then rises through T1 to
0.55 V, and their INV1 outputs fall together, from 0.59 to 0.40 V and then to 0.17 V in the last two
accepted steps (0.19 and 0.18 ns), while the inner node of the wordline-tail delay cell falls from
0.82 to 0.25 V. The next step failed, and Newton went to NaN as in section 3.1. The write flips
every cell correctly, but 9.4 ns after the rising edge, past the first 4 ns of the grid, where the
1 ns grid lets a step grow to about 0.2 ns.

The same deck with the 0.5 ns grid extended to 12 ns after each rising edge, which covers the write
wordline at 0.7 V, was run once by hand at sf_cold beside the CI of commit bb16569, at the lowest
priority. It ran all 64 cycles with no bit error and a low-power access of 12.92 ns, in 97,666
iterations and about 45 CPU-minutes, so the stall is the step and not the circuit. The committed
deck keeps the 4 ns fine grid, because the longer one adds eight points to every rising edge of
every pattern_lp run in CI, which is already at its row of the budget (section 3.4), and the record
above stands as made.

3.6 The 0.7 V pattern on the model
----------------------------------

The model_pattern bench gives the model a margin for every race and block that can fail at 0.7 V,
taken from block runs at the row's corner with vlp at 0.7 V and VWWL at the corner's vwwl. The
model then runs the checkerboard and its inverse in low-power mode, and a bit is wrong where any
margin of its group, or of the group any, is negative. The access parameters of low-power mode come
from the model bench's own block runs at 0.7 V, and one word is also read on the whole macro at
0.7 V to check the model's access there.

Two decks of the bench give the margins. model_pattern_trip sweeps a bitline at vlp through a
gl_bitcell with its write wordline at VWWL and its feedback open, and through a gl_column and
gl_sense with the keeper on, and gives the trip of INV1 (qb equal to q) and of the sense inverter
(sn at half of vddp). model_pattern_slice runs one write of 0xAAAA over 0x5555 into word 10 at
20 ns and one read of it at 120 ns, at 10 MHz. It holds gl_power, the sequencer's gate netlist,
gl_predecode with rows 2, 6, 10 and 14 of gl_rows (the rows that load read_a2, write_a2 and fb_a2),
the 16 cells of word 10 each with its gl_column and gl_sense, the replica column with its column
and sense, and the DOUT loads of the macro benches. gl_column and gl_sense are their drawn
extraction. The cells are the gl_bitcell schematic with the wire loads of the drawn array, because
the flat extracted array costs about five times as much (section 7). Bits 0 to 2 form the slice.
Each carries 15 idle cells, each reduced to its T1, and 0.3 fF of coupling to its neighbour, so
that bit 1 reads 1 between two falling bitlines with idle cells that leak it down, and bits 0 and 2
read 0 against idle cells that hold 1. The run starts from the operating point with isolation
held, as the macro benches do, and its step grid follows each clock edge.

The table gives each margin and how it is measured. A wordline rises or has fallen at 10% of
vdda. Sequencer outputs are taken at half of vddp, W and WB at half of vdda, and the wordline's
"still high" and "half" levels at 90% and 50% of its high level in that cycle. A margin is minus
the length of its cycle where its first event never comes, and also where wd_en never falls,
precharge never returns or latch_en never rises.

.. list-table::
   :header-rows: 1

   * - Margin
     - Measured as
   * - margin_any_pre_off_ns
     - Wordline rise less precharge off (pre_n rising), the smaller of the write and the read
   * - margin_any_fb_open_ns
     - Write wordline rise less the later of W falling and WB rising
   * - margin_any_fb_close_ns
     - Write wordline leaving 90% of its level less the later of W rising and WB falling
   * - margin_any_wd_release_ns
     - wd_en falling less the write wordline's fall
   * - margin_any_pre_on_ns
     - Precharge on (pre_n falling) less the wordline's fall, the smaller of the two cycles
   * - margin_write0_pulse_ns, margin_write1_pulse_ns
     - Write wordline at half its level, falling, less the flip of qf of the slowest cell written
       to that value
   * - margin_write1_level_mv
     - Highest q of the cell written to 1 before W starts to rise, less the INV1 trip
   * - margin_write0_level_mv
     - INV1 trip less the lowest q of the cells written to 0 in the same window
   * - margin_read1_bitline_mv
     - Lowest level of bit 1's bitline from the wordline's rise to precharge on, less the sense
       trip
   * - margin_read0_sense_ns
     - latch_en rising less the later sn rise of bits 0 and 2
   * - margin_read0_latch_ns
     - Precharge on less latch_en falling

The model adds its own margin_read0_le_ns from the access parameters. The table below gives the
margins, the model's bit errors and the access at 0.7 V, from one `signoff sim` run of the bench at
each corner with `--at vlp=0.7`. signoff labels these figures schematic, because the slice's cells,
rows, sequencer and power block are simulated from their schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - margin_any_pre_off_ns
     - 3.09
     - 5.27
     - 2.07
     - 3.41
     - 2.59
   * - margin_any_fb_open_ns
     - 1.85
     - 2.65
     - 1.30
     - 1.67
     - 1.78
   * - margin_any_fb_close_ns
     - 1.67
     - 2.62
     - 1.15
     - 1.94
     - 1.43
   * - margin_any_wd_release_ns
     - 5.50
     - 9.14
     - 3.76
     - 5.51
     - 5.47
   * - margin_any_pre_on_ns
     - 5.84
     - 9.83
     - 3.87
     - 5.78
     - 5.75
   * - margin_write0_pulse_ns
     - 49.17
     - 48.50
     - 49.43
     - 48.97
     - 49.37
   * - margin_write1_pulse_ns
     - 49.06
     - 47.83
     - 49.35
     - 48.53
     - 49.28
   * - margin_write0_level_mv
     - 319
     - 308
     - 326
     - 363
     - 276
   * - margin_write1_level_mv
     - 382
     - 391
     - 374
     - 339
     - 424
   * - margin_read1_bitline_mv
     - 298
     - 291
     - 273
     - 260
     - 320
   * - margin_read0_sense_ns
     - 2.03
     - 3.78
     - 1.13
     - 2.51
     - 1.66
   * - margin_read0_latch_ns
     - 1.87
     - 3.61
     - 1.07
     - 1.88
     - 1.82
   * - INV1 trip, V
     - 0.318
     - 0.307
     - 0.325
     - 0.363
     - 0.276
   * - Sense trip, V
     - 0.394
     - 0.397
     - 0.407
     - 0.433
     - 0.363
   * - margin_read0_le_ns (model)
     - 1.71
     - 3.18
     - 0.96
     - 2.00
     - 1.39
   * - Bit errors (model)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Access, model
     - 12.13 ns
     - 23.35 ns
     - 6.96 ns
     - 14.14 ns
     - 9.94 ns
   * - Access, one transistor read
     - 12.34 ns
     - 23.97 ns
     - 6.92 ns
     - 14.28 ns
     - 10.12 ns
   * - access_error_pct
     - 1.7%
     - 2.6%
     - 0.6%
     - 1.0%
     - 1.8%

Every block margin is positive at all five corners. The phase edges keep 1.07 ns or more, a
bitline reading 1 stays 260 mV or more above the sense trip, and a written level clears the INV1
trip by 276 mV or more. The timing margins are smallest at ff_hot, where the delay cells that set
them are fastest, the written 1 is lowest at sf_cold and the written 0 at fs_hot, where INV1 trips
lowest. The model counts 0 bit errors at every corner, as did the transistor runs of the 0.7 V
pattern in section 3.5, where tt, ss_cold, ff_hot and fs_hot ran all 64 cycles with no bit error
and sf_cold, which stalled in cycle 42 in the form that CI runs, had no error before the stall and
none over all 64 cycles with the finer grid. The two agree corner by corner, and no disagreement is
left to explain. The model's access agrees with the one transistor read within 0.6 to 2.6%. Note
that the transistor read uses the drawn core and the recorded pattern runs used the schematic, so
their access times differ (14.28 against 12.94 ns at sf_cold, 23.97 against 22.35 ns at ss_cold).
The ss_cold and fs_hot columns come from runs made after the clock run gained its shunt options
(section 2), gshunt alone at fs_hot and both shunts at ss_cold, the others from runs before. By
hand at fs_hot the shunts moved no edge of the clock run.

A run of the bench costs 302 to 349 CPU seconds at tt, ff_hot and sf_cold with four to six runs
on the machine, and 449 s at fs_hot and 499 s at ss_cold with six to eight. The slice takes 63 to
86 s of it (about 1,700 iterations of operating point and 3,400 to 3,700 of transient), the trip
sweep under 1 s, the model bench's block runs 85 to 150 s and the transistor read 153 to 260 s.
At ss_cold this is over the 7 CPU-minutes of the bench's row in the run budget (section 3.4). The
transistor read spends about 1,100 iterations in its operating point and most of the rest in the
step grid after its two clock edges, which is where it can be made cheaper.

Three attempts were made to cut the operating point of the transistor read, each a run of the
bench at tt (`signoff sim signoff/gislatch.toml model_pattern --corner tt`, extracted core)
against the 2,923 iterations of the same run in the clean-clone CI of commit 164ec3f. The direct
Newton solve of the operating point fails on floating cell nodes (singular matrix at the qf and qb
nodes of cells in the loop-gate state), and dynamic gmin stepping then takes about 1,100
iterations. The table gives each attempt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Iterations
     - Result
   * - 1. `.option rshunt=1e12` on every node
     - 2,880
     - gmin stepping still ran, model_pattern_access 1.68% as before
   * - 2. `uic` from the preloaded state, no operating point
     - none
     - timestep too small at 3.5 ns on node vdd, as the supplies step at time 0
   * - 3. `.option itl1=400` for the direct Newton solve
     - 3,223
     - the direct solve still failed, then gmin stepping, 1.68%

None made the bench cheaper, so the deck is unchanged and model-pattern-cost stays in
signoff/pending with the bench at 38.6 CPU-minutes for its five corners (CI of commit 76b2e26, 38
ms an iteration) against 35. A supply ramp would avoid the operating point, as in the tool notes,
but the preloaded word would not survive the rails at 0 V.

At each corner the wordline of the accessed row rises 40 to 60 mV above its rail for about 1 ns as
its pull-up turns off (1.12 V against VWWL 1.08 V after the write and 0.75 V against vdda 0.70 V
after the read at ss_cold), so the levels above are taken from the median of its high stretch.

4. Periphery first cuts
=======================

These notes come from block benches (column, sense, header) on the schematic at the five locked
corners. They have not been repeated in the macro.

Header P cannot meet both a 5% drop at 2 mA and 60 nA of off current, because the on resistance times
the off current of sg13_lv_pmos is about 25 kOhm nA at every length from 0.35 to 0.8 um. It was kept
at the 5% drop (300/0.4 um), so it leaks 88 nA at ff_hot.

The header's worst drop is at fs_hot, not ss_cold. At 270 um it dropped 5.6%, so it was widened to
300 um, which drops 5.0%.

The first clamp (2/0.13 um) held VDDA only 0.2 V below VDD at ff_hot, and a 0.15/1.0 um clamp let VDDA
fall to 0.64 V at fs_hot. The 0.3/0.5 um clamp gives 0.99 V at ff_hot and 0.72 V at fs_hot. Retention
at 0.72 V is still to be shown on the real array.

The kit's standard cells leak 6 to 21 nA each at ff_hot. The sleep latch, clock gate, isolation
delay and DOUT drivers are therefore transistor circuits with stacks or long PMOS.

In this kit, longer NMOS leak more (1.9 nA/um at 0.13 um, 13 nA/um at 0.5 um at ff_hot). Only the
PMOS devices are lengthened for leakage, and the NMOS devices are stacked instead.

5. Well switch
==============

gl_well in gl_power ties the n-well of every PMOS that sees both VDD and VWWL (VNW) to VWWL in
low-power mode and to VDD in fast mode, each through a 4/0.2 um PMOS with full gate drive. The
gate of the VDD-side switch comes from a small level shifter on VWWL, and the VWWL side is two
devices in series, so that in fast mode the device facing the higher rail sits at a gate-source
voltage of zero. The low-power pull-down of the VWWL side waits for VWWL, so VDD coming up first
cannot feed a missing VWWL through the well. The table gives the well_switch bench at ss_cold and
ff_hot (schematic, gl_power alone with a lumped 0.26 pF n-well load, rails ramped from 0 in 10 ns,
gap 100 ns after the ramp). The old cross-coupled pair is shown for comparison.

.. list-table::
   :header-rows: 1

   * - Case (VDD / VWWL)
     - Gap, ss_cold
     - Gap, ff_hot
     - Old pair, ss_cold
     - Old pair, ff_hot
   * - fast, 1.08 / 1.08 V
     - 0.00 mV
     - 0.00 mV
     - 673 mV
     - 442 mV
   * - fast, 1.08 / 1.32 V (gap to VDD)
     - 0.00 mV
     - 0.01 mV
     - 413 mV
     - -129 mV
   * - low-power, 0.76 / 1.08 V
     - 0.00 mV
     - 0.01 mV
     - 511 mV
     - 0.12 mV
   * - low-power, 0.84 / 1.08 V
     - 0.00 mV
     - 0.01 mV
     - 650 mV
     - 111 mV

In fast mode VNW follows VDD, so with VWWL above VDD (by 0.24 V at most in the fast range) the
VWWL-sourced PMOS see that much forward source-well bias, well below junction turn-on. VNW within
50 mV of the higher rail is therefore met in low-power mode only, which the project row
well_switch_lp holds. The new switch adds 2.8 nA at ff_hot in sleep (1.32 V on both rails) and 23 nA
in fast mode with VWWL 0.24 V above VDD, where the VDD-gated pull-up of the level shifter conducts.
The header bench at ff_hot and fs_hot gave the same figures as before apart from that leakage.

Three switches were tried for fast mode against the aim of VNW within 50 mV of the higher rail.
Each ran in the well_switch bench at ss_cold and ff_hot (schematic), and the table gives the
largest gap to the higher rail over the four fast-mode rail extremes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Largest gap to the higher rail
     - Case
   * - 1. Cross-coupled PMOS pair between VDD and VWWL
     - 673 mV (ss_cold)
     - 1.08 / 1.08 V, the pair has no gate drive and VNW floats
   * - 2. VNW to VDD (the switch as built)
     - 240 mV
     - VDD 1.08 V, VWWL 1.32 V
   * - 3. VNW to VWWL, the low-power switch in both modes (gl_well's mode tied low in a copy)
     - 240 mV (239.99 mV ss_cold, 237.13 mV ff_hot)
     - VDD 1.32 V, VWWL 1.08 V

The rails differ by at most 0.24 V in fast mode, less than a PMOS threshold, so a selector gated
by the two rails themselves never turns fully on inside the range, and a switch tied to either
rail leaves 0.24 V on one side. Only a comparator with its own bias could follow the higher rail,
and it would add a static current to the sleep budget. That was not tried. The switch as built
keeps the 0.24 V on the PMOS devices sourced from VWWL, whose junctions then pass about 2e-5 of
their current at 0.65 V (a decade for every 85 mV, section 9.1), so well-switch-fast stays in
signoff/pending with 240 mV as its best figure.

5.1 Planted fault
-----------------

The planted circuit fault takes the gate of the VDD-side switch xswd from ls_b, the low-power
output of the mode level shifter, in place of ls_a (tests/faults/well_switch_gate.patch). Both
nets swing between 0 and VWWL, so the netlist stays valid and every other block works. In
low-power mode the switch then conducts and fights the VWWL side, and VNW settles between the
rails. In a copy of the tree the well_switch bench gave a gap of 143 to 293 mV at ss_cold and 147
to 310 mV at ff_hot across the four low-power rail extremes, so well_switch_lp failed at 293.08
and 309.81 mV against 50 mV (`signoff sim signoff/gislatch.toml well_switch --corner
ss_cold,ff_hot`, schematic, 19 CPU-seconds for both runs). The fault is aimed at this bench
because it costs seconds at each corner.

6. Sleep and wake
=================

The sleep and wake decks preload the array by .ic on the node of each cell that sits at 0 V (q for a
0, qb for a 1) and start from the DC operating point with SLEEP high, which is the settled sleep
state. The sleep deck then runs 5 us with TMAX 100 ns and averages the currents over the last half.
The table gives the sleep currents at ff_hot (1.32 V, 85 C) against the sleep budget of the
architecture, from `signoff sim` of the sleep and sleep_ones benches (schematic).

.. list-table::
   :header-rows: 1

   * - Part
     - Budget
     - Checkerboard
     - All ones
   * - Into VDDA (array, W/WB drivers, wordline pull-downs), clamp plus header A
     - 500 nA
     - 504 nA (clamp 480, header A 24)
     - 341 nA (clamp 318)
   * - Header P off current
     - 90 nA
     - 89 nA
     - 89 nA
   * - VWWL
     - 100 nA
     - 38 nA
     - 38 nA
   * - Rest of VDD (always-on cells, cell n-wells, well switch)
     - 120 nA
     - 54 nA
     - not separated
   * - Total, i_sleep_ua
     - 810 nA
     - 685 nA
     - 522 nA

VDDA settles at 0.934 V (0.967 V with all ones), not the 0.99 V of the budget, and its slope at the
end of the run is below 1e-7 mV/us. VDDP collapses to 0.03 V, so every bitline sits near 0.03 V
and no sense stage is powered at a middle level. Header A's off current (24 nA) stays well below
the array's, so the clamp sets VDDA. The checkerboard remains the worst stored data, 31% under
the limit. The sleep run costs 22 s of CPU (255 iterations).

The wake deck stores a checkerboard, so every DOUT bit toggles on every read. SLEEP falls 13 ns
into the run with CLK low, the first rising edge comes tWAKE = 7 ns later (the deck's parameter
twake) and the 16 words are read at 100 MHz. VDDA starts settled from the operating point, so the
13 ns of sleep before the fall are enough to print its slope, taken from 2 ns to 1 ns before the
fall. The wake_first deck is the same deck with the first two reads only. The table gives each step
from SLEEP fall at the pins (`signoff sim signoff/gislatch.toml wake`, and wake_first for ss and
85 C, ss_cold with its temperature at 85 C; gl_core extracted).

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss_cold
     - ss, 85 C
     - ff_hot
     - sf_cold
     - fs_hot
   * - VDDA at SLEEP fall
     - 0.914 V
     - 0.769 V
     - 0.809 V
     - 0.934 V
     - 0.840 V
     - 0.682 V
   * - VDDP at 90%
     - 1.47 ns
     - 2.05 ns
     - 2.19 ns
     - 1.18 ns
     - 1.79 ns
     - 1.86 ns
   * - Isolation released (iso_n)
     - 2.76 ns
     - 4.00 ns
     - 4.55 ns
     - 2.34 ns
     - 3.01 ns
     - 3.91 ns
   * - First CLK edge, tWAKE
     - 7.02 ns
     - 7.02 ns
     - 7.03 ns
     - 7.02 ns
     - 7.02 ns
     - 7.02 ns
   * - First gclk edge
     - 7.16 ns
     - 7.25 ns
     - 7.25 ns
     - 7.13 ns
     - 7.19 ns
     - 7.22 ns
   * - First wordline
     - 8.26 ns
     - 8.83 ns
     - 8.90 ns
     - 7.95 ns
     - 8.52 ns
     - 8.60 ns
   * - First correct read, t_wake_ns
     - 9.68 ns
     - 11.14 ns
     - 11.24 ns
     - 8.98 ns
     - 10.34 ns
     - 10.37 ns
   * - Bits lost over sleep and wake
     - 0
     - 0
     - 0 (two reads)
     - 0
     - 0
     - 0
   * - DOUT pulses before the first read
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The wake deck uses trap, because gear stalled at tt three times at exactly 120.722 ns, in the falling
clock edge of the eighth read, with NaN in the Newton iterate (section 3.1). At ss_cold trap and gear
agree within 0.08 ns on every step (t_wake 8.97 against 8.89 ns). A 1 pS shunt on every node
(gshunt) lets the operating point converge at ss_cold, where the collapsed VDDP leaves nodes with
no conductance, and it lowers VDDA at the wake by 6 mV at tt.

The five wake runs and the wake_first run share the wake row of the run budget, 50 CPU-minutes.
The deck first ran 40 ns of sleep before the fall, which took 810 transient iterations at ss and
85 C, against 314 for 15 ns (deck stopped early, by hand), so the 13 ns stretch saves about 500
iterations a run and changed no figure (t_wake 9.2658 ns in both decks with the edge at 5 ns).
Before its first run wake_first was estimated at the operating point's 400 iterations, 300 for the
sleep stretch and about 900 for the wake and each of its two reads, 2,600 iterations or 1.8
CPU-minutes at the slow rate of 42 ms; it took 2,365 iterations (104 s). The five wake runs took
11,603 to 13,332 iterations (62,071 in all, 385 to 434 s), so the six runs come to 64,436
iterations, 45.1 CPU-minutes at 42 ms.

The output latches are preset during isolation. A 0.3 um PMOS in each gl_sense pulls the store
node to VDDP while iso_n is low, which beats the 0.15 um feedback stack, so q is low when isolation
ends and DOUT stays low until the first read. The wake bench counts DOUT rises between the release
of isolation and the first rising edge (dout_pulses_before_read), which the project row
dout_after_wake holds at 0, and it gave 0 at tt and ss_cold with the preset in place (wake bench,
schematic).

6.1 Retention at the lowest clamp level
---------------------------------------

With VDD at 1.08 V and the fast-process, 85 C devices, the clamp holds VDDA at its lowest level
while the array leaks most. The sleep and wake benches were run once there with a checkerboard
stored (`signoff sim signoff/gislatch.toml sleep --corner ff_hot --at vdd=1.08`, and the same for
wake, on the core as drawn in commit c4c1658, array, column and sense extracted, VWWL at the
corner's 1.32 V). The table gives the figures beside the locked sleep run at 1.32 V (CI of commit
07f36e9).

.. list-table::
   :header-rows: 1

   * - Figure
     - VDD 1.08 V
     - VDD 1.32 V
   * - VDDA in sleep, settled
     - 0.705 V
     - 0.934 V (schematic, section 6)
   * - VDDA slope at the end of the sleep run
     - 1.0e-6 mV/us
     - below 1e-7 mV/us
   * - Sleep current, VDD plus VWWL
     - 0.760 uA
     - 0.701 uA
   * - From VWWL
     - 0.182 uA
     - 0.038 uA (schematic, section 6)
   * - Into VDDA, clamp plus header A
     - 442 nA
     - 504 nA (schematic, section 6)
   * - Cells flipped in sleep
     - 0
     - 0
   * - Wake to first correct read
     - 7.61 ns
     - 6.92 ns
   * - Bits lost over sleep and wake
     - 0
     - 0
   * - DOUT rises before the first read
     - 0
     - 0

No bit was lost. VDDA settles at 0.705 V, 0.06 V below the 0.765 V that one PMOS threshold under
VDD gives by hand, and every cell still held its word through 5 us of sleep and the wake. The hold
margin of the cell at that level was not measured. The sleep current is higher than at 1.32 V although VDD is lower. In fast mode the n-well
follows VDD, so with VWWL 0.24 V above it the PMOS sourced from VWWL see that forward source-well
bias and leak 0.18 uA from VWWL (well-switch-fast in signoff/pending). The run is still 24% under
the 1 uA limit, which the specification sets at 1.32 V alone. The sleep run took 43 s and the wake
run 480 s of CPU (12,531 iterations).

7. Read path under mismatch
===========================

The output latches open when the replica column's sense inverter trips (rep), through le_int and
the le driver of the sequencer, and this must come after the slowest data column of the word has
tripped its own sense inverter. The read_path bench reads an all-zero word from row 0. Each of its
16 data columns has its gl_column with the write driver idle, its gl_sense with an inverter as the
DOUT load, 10.3 fF of bitline wire, the accessed gl_bitcell holding 0 and the 15 idle cells of
the column. An idle cell touches the bitline only through T1, so each is modelled by its own T1 with
the gate at 0 and the source on VDDA. This keeps the junction, overlap and leakage load of a stored
1, the idle data that slows a falling bitline most, and saves 90 devices a column.

The replica column is gl_replica_column, written by tools/array_spice.py beside gl_array.sp with
gl_array's replica cells and gate capacitor and 10.7 fF of wire. Its gl_column and gl_sense are wired as in gl_macro. The latch enable is made from
rep by the cells of the sequencer's gate netlist (sg13g2_and3_1 and sg13g2_buf_4, with the latch
delay cell as load) and drives the 16 le pins. pre_n comes through sg13g2_buf_8 and the wordline
through sg13g2_buf_2 on VDDA with 16 fF of wire. The parameter lp selects the mode: 0 is fast mode
at vdd, and 1 is low-power mode at vlp with MODE low and the keepers on. Every cell and sense
device is its own instance and draws its own mismatch.

The post script (gislatch/read_path.py) takes every time from the wordline crossing half of VDDA.
margin_ns is the time at which le crosses half the supply less the latest sense output (sn)
crossing of half the supply, and is positive when the latch opens later. The project row
read_path_margin holds it at 0 ns or more in every sample.

The table gives the figures of the read_path bench (schematic, 40 samples at each corner and mode).

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - Slowest data trip, mean
     - le, mean
     - Margin, worst
     - Margin, mean
     - Margin, sigma
   * - ss_cold, fast, 1.08 V
     - 0.754 ns
     - 1.367 ns
     - 0.511 ns
     - 0.613 ns
     - 0.038 ns
   * - sf_cold, fast, 1.08 V
     - 0.555 ns
     - 1.028 ns
     - 0.394 ns
     - 0.473 ns
     - 0.027 ns
   * - ss_cold, low-power, 0.76 V
     - 3.032 ns
     - 5.267 ns
     - 1.646 ns
     - 2.235 ns
     - 0.286 ns
   * - sf_cold, low-power, 0.76 V
     - 1.897 ns
     - 3.396 ns
     - 1.156 ns
     - 1.498 ns
     - 0.166 ns

No sample failed at either corner in either mode, and the mean less 3 sigma is 0.39 ns or more in
fast mode and 1.00 ns or more in low-power mode. The mismatch spread is about half of the estimate
behind the replica rule of the architecture (section 5). From the 16 columns of each sample, one
column's sense trip spreads by 3.4 to 3.5% a sigma at 1.08 V and 6.1 to 6.8% at 0.76 V, against
the estimated 7 and 13%, and the single replica cell's trip spreads alike. The replica was
therefore left as it was, one gl_replica a row on 8 fF of wire and 7 fF of added load, with no
further replica cells and no load switched by MODE. Note that in low-power mode le follows rep by
1.5 ns at ss_cold and 1.1 ns at sf_cold (sg13g2_and3_1 and sg13g2_buf_4 at 0.76 V), which is a
large part of the low-power margin.

The bench holds about 950 MOS devices and 3,221 equations, and a Newton iteration takes about 5 ms.
A fast-mode run takes 1,333 to 1,460 iterations (6 ns, TMAX 20 ps) and a low-power run 1,204 to
1,420 (15 ns, TMAX 50 ps). The 160 runs of the row took 26.6 CPU-minutes in all, 14.4 s at most
for one run, within the 50 CPU-minutes and 0.3 CPU-minutes a run of the run budget.

The table above comes from the schematic, with 8 fF of bitline wire and 10 fF of wordline wire.
Since the core was drawn, gl_column and gl_sense are simulated from their extraction, and the wire
loads come from extraction of the drawn array, lumped to ground: 10.0 fF on a data bitline and
10.1 fF on the replica bitline (their extracted wire less the coupling to neighbouring bitlines,
which fall with them in an all-zero word) and 16 fF on the read wordline (section 11.3). The bench
is still a slice, with each idle cell reduced to its T1, because one run on the flat extracted
array (1,905 devices and 10,334 capacitors) takes five times as long. Section 11.5 gives its
figures on the drawn core and the offset between the slice and the full array.

8. Crossings
============

The locked ss_cold and ff_hot corners pair slow transistors with 0 C, the low end of every supply
and wcs passives, and fast transistors with 85 C, the high end of every supply and bcs passives.
Each block bench was run once outside CI at the crossings of the specification's ranges that these
corners leave out, with nominal devices, except snm and write_margin, which take 10 fixed-seed
samples and the row's mean minus 3 sigma. `make crossings` runs the set into build/crossings. The
corners that the lock lacks are kept in tools/crossings.toml, outside signoff/, so that CI does not
run them. snm, write_margin and one write_fast run are made from signoff/gislatch.toml with the
supplies moved by `--at`, so that their own rows judge them. Every figure in this section comes from
the schematic.

8.1 Crossing corners
--------------------

The table gives the corners of tools/crossings.toml. VDD is the fast-mode supply and vlp the
low-power supply of the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - VDD
     - vlp
     - VWWL
     - res, cap
   * - ss_cold_high
     - ss
     - 0 C
     - 1.32 V
     - 0.84 V
     - 1.32 V
     - wcs
   * - ff_hot_low
     - ff
     - 85 C
     - 1.08 V
     - 0.76 V
     - 1.08 V
     - bcs
   * - ss_cold_vdd_high
     - ss
     - 0 C
     - 1.32 V
     - 0.84 V
     - 1.08 V
     - wcs
   * - ss_cold_vwwl_high
     - ss
     - 0 C
     - 1.08 V
     - 0.76 V
     - 1.32 V
     - wcs
   * - ff_hot_vdd_high
     - ff
     - 85 C
     - 1.32 V
     - 0.84 V
     - 1.08 V
     - bcs
   * - ff_hot_vwwl_high
     - ff
     - 85 C
     - 1.08 V
     - 0.76 V
     - 1.32 V
     - bcs
   * - ss_cold_bcs
     - ss
     - 0 C
     - 1.08 V
     - 0.76 V
     - 1.08 V
     - bcs
   * - ff_hot_wcs
     - ff
     - 85 C
     - 1.32 V
     - 0.84 V
     - 1.32 V
     - wcs

A bench is run only at the crossings that move something in its deck. The table gives the set
and the reason for each crossing left out.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run at
     - Left out, and why
   * - bitcell_vt
     - ss_cold_high, ff_hot_low
     - Passives and VWWL, because the deck has neither
   * - snm
     - ss_cold and ff_hot at VDD 0.84, 1.08 and 1.32 V (`--at`)
     - Passives and VWWL, as above. ff_hot at 0.76 V is the locked row itself
   * - write_margin
     - ss_cold, ff_hot, sf_cold and fs_hot at VDD 0.76 and 0.84 V, each with VWWL 1.08 and 1.32 V
       (`--at`)
     - Passives, because the deck has none
   * - write_fast
     - ss_cold_high, ff_hot_low, ss_cold_bcs, ff_hot_wcs, and sf_cold at 1.32 V (`--at`)
     - VWWL, because the fast-mode wordline is at VDD
   * - column, sense, sequencer_tt
     - ss_cold_high, ff_hot_low, ss_cold_bcs, ff_hot_wcs
     - VWWL, because the decks do not use it
   * - header, rows_sleep
     - All eight corners
     - None
   * - level_shift, well_switch
     - ss_cold_bcs, ff_hot_wcs, one corner a call
     - Supply crossings, because each deck steps through its own VDD and VWWL extremes

The sf and fs corners were not crossed with bcs or wcs passives, and ss at 85 C and ff at 0 C were
not run. The kit's cap corner moves every cparasitic by 10% and its res corner moves rppd by 10%,
and the two passive crossings put the lightest wire loads against the slowest transistors and the
heaviest against the fastest.

8.2 Results
-----------

The table gives the main figures of the benches that run at four corners (schematic, `make
crossings`, tools/crossings.toml). The last column gives what the block must do, where the design
notes or the architecture set it.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_cold_high
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
     - Requirement
   * - bitcell_vt, level passed by T1 (0.15/0.35 um)
     - 0.836 V
     - 0.832 V
     - not run
     - not run
     - above the INV1 trip
   * - bitcell_vt, INV1 trip (0.8 um pull-down)
     - 0.575 V
     - 0.458 V
     - not run
     - not run
     -
   * - write_fast, q_pass_v
     - 0.860 V
     - 0.855 V
     - 0.624 V
     - 1.074 V
     -
   * - write_fast, written
     - 1
     - 1
     - 1
     - 1
     - 1
   * - column, t_precharge_ns
     - 0.296
     - 0.264
     - 0.409
     - 0.216
     - 0.45 ns at ss_cold
   * - column, i_precharge_peak_ua
     - 100
     - 83
     - 51
     - 142
     -
   * - column, t_read0_sn_ns
     - 0.463
     - 0.389
     - 0.664
     - 0.316
     -
   * - column, four fast-mode and two low-power values read and written
     - correct
     - correct
     - correct
     - correct
     - correct
   * - column, lp_hold_droop_mv
     - 0.001
     - 14.6
     - 0.001
     - 13.2
     - keeper holds a 1
   * - column, t_lp_read0_sn_ns
     - 1.64
     - 0.73
     - 2.36
     - 0.64
     - keeper loses to a 0
   * - sense, trip_fraction
     - 0.558
     - 0.588
     - 0.547
     - 0.602
     - above 0.5
   * - sense, trip_fraction_lp
     - 0.553
     - 0.580
     - 0.560
     - 0.580
     - above 0.5
   * - sense, t_bl_q_ns and t_lp_bl_q_ns
     - 0.18, 0.74
     - 0.17, 0.38
     - 0.27, 1.13
     - 0.13, 0.31
     -
   * - sequencer_tt, write_wlr_rise_ns
     - 1.23
     - 1.38
     - 1.91
     - 1.03
     -
   * - sequencer_tt, read_le_rise_ns
     - 2.00
     - 1.90
     - 2.92
     - 1.53
     -
   * - sequencer_tt, write_precharge_ns
     - 2.96
     - 2.79
     - 1.83
     - 3.36
     - at least 1 ns
   * - sequencer_tt, violations
     - 15 (section 8.3)
     - 0
     - 0
     - 0
     - 0

sf_cold at 1.32 V (`--at vdd=1.32`) passes 0.900 V in write_fast and writes. The peak precharge
current at ff_hot_wcs is 142 uA a column, 2.4 mA for the 17 columns, above the 2 mA at which
header P was sized. The header bench gives header P 19.4 ohm at ff_hot_wcs, so 2.4 mA drops 3.5%,
within the 5% of the architecture (section 4).

The table gives the header and rows_sleep figures at the eight corners (schematic, `make
crossings`, tools/crossings.toml). The header bench uses lumped array and periphery loads, so its
currents are those of gl_power alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Header P off, nA
     - VWWL, nA
     - Always-on, nA
     - VDDA in sleep
     - Isolation released
     - Header P drop at 2 mA
     - Wordline peak in sleep
     - rows_sleep VWWL, nA
   * - ss_cold_high
     - 0.05
     - 0.01
     - 0.34
     - 1.102 V
     - 2.43 ns
     - 2.8%
     - 2.0 mV
     - 0.33
   * - ff_hot_low
     - 85.3
     - 1.1
     - 48.9
     - 0.765 V
     - 2.78 ns
     - 4.4%
     - 2.5 mV
     - 31.4
   * - ss_cold_vdd_high
     - 0.05
     - 0.00
     - 0.34
     - 1.102 V
     - 2.43 ns
     - 2.8%
     - 2.3 mV
     - 0.15
   * - ss_cold_vwwl_high
     - 0.04
     - 0.02
     - 0.13
     - 0.874 V
     - 3.90 ns
     - 4.4%
     - 2.9 mV
     - 0.33
   * - ff_hot_vdd_high
     - 88.0
     - -1.5
     - 59.1
     - 0.993 V
     - 2.10 ns
     - 3.0%
     - 2.1 mV
     - 19.5
   * - ff_hot_vwwl_high
     - 85.3
     - 22.7
     - 38.1
     - 0.765 V
     - 2.78 ns
     - 4.4%
     - 2.3 mV
     - 35.1
   * - ss_cold_bcs
     - 0.04
     - 0.00
     - 0.13
     - 0.874 V
     - 3.76 ns
     - 4.4%
     - 3.4 mV
     - 0.16
   * - ff_hot_wcs
     - 88.0
     - 1.2
     - 56.6
     - 0.993 V
     - 2.16 ns
     - 2.9%
     - 1.9 mV
     - 35.1

Every current is within its part of the sleep budget of the architecture (section 6), which
allows 90 nA for header P, 100 nA for the VWWL side (58 nA at most here, header and rows_sleep
together) and 120 nA for the always-on cells, and header P drops at most 4.4% at 2 mA. Isolation
is released 0.88 to 1.87 ns after VDDP reaches 95% and less than 5 ns after SLEEP falls. The 22.7 nA on VWWL at ff_hot_vwwl_high is the well-switch current of section 5, and the
-1.5 nA at ff_hot_vdd_high flows into VWWL, which is then the lower rail. At ff_hot_low the clamp
holds VDDA at 0.765 V in sleep, 0.23 V below its level at 1.32 V, with the array at its leakiest.
The wake bench, which shows retention, was not run there. At every ss corner, ss_cold_bcs
included, VDDP does not collapse in sleep but settles at 0.51 to 0.59 V, where header P's off
current equals the leakage of the lumped periphery load, below 0.1 nA. The sleep bench of the
macro runs at ff_hot only, so this level has not been shown with the real periphery.

The table gives level_shift and well_switch at the passive crossings (schematic, `make
crossings`, tools/crossings.toml).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_bcs
     - ff_hot_wcs
     - Requirement
   * - level_shift, read shifter flags set (four VDD and VWWL pairs)
     - 2 of 4 (section 8.3)
     - 4 of 4
     - 4 of 4
   * - level_shift, write shifter flags set
     - 4 of 4
     - 4 of 4
     - 4 of 4
   * - level_shift, slowest select and release
     - 321 ps, 222 ps
     - 151 ps, 131 ps
     -
   * - well_switch, well_gap_lp_mv
     - 0.0001
     - 0.006
     - at most 50
   * - well_switch, well_gap_fast_mv and well_bump_mv
     - 0.0008, 10.3
     - 0.009, 8.3
     -

The table gives the rows that judge snm and write_margin, mean minus 3 sigma of 10 samples
(schematic, signoff/gislatch.toml with `--at`). write_margin gave the same figures within
0.01 mV at VWWL 1.08 and 1.32 V, so one column is given for each supply.

.. list-table::
   :header-rows: 1

   * - Row, corner
     - 0.76 V
     - 0.84 V
     - 1.08 V
     - 1.32 V
     - Limit
   * - read_snm, ss_cold
     - locked row
     - 130.5 mV
     - 231.6 mV
     - 313.3 mV
     - at least 80 mV
   * - read_snm, ff_hot
     - locked row
     - 126.6 mV
     - 184.8 mV
     - 228.1 mV
     - at least 80 mV
   * - write_margin_0, ss_cold, ff_hot, sf_cold, fs_hot
     - 295.8, 312.0, 353.6, 260.8 mV
     - 335.3, 342.5, 391.2, 296.7 mV
     - not run
     - not run
     - at least 200 mV
   * - write_margin_1, ss_cold, ff_hot, sf_cold, fs_hot
     - 385.7, 373.2, 328.9, 421.7 mV
     - 426.4, 423.6, 372.6, 467.6 mV
     - not run
     - not run
     - at least 200 mV

The write_margin deck sweeps the bitline with the feedback gate open, so Q follows the bitline
through T1 and the trip is set by INV1 alone. VWWL therefore does not enter this figure, and the
low-power write at VDD 0.84 V with VWWL 1.08 V is shown here only in DC. The low-power pattern at
these pairings was not run.

8.3 Failures
------------

No block stopped working at a crossing, and no row was missed. Two bench checks reported a failure
that the waveforms did not show, and both decks have been mended as given below.

sequencer_tt at ss_cold_high printed violations = 15. The deck counted the rising edges of each
phase signal as mean(steps gt 0) times length(steps) and compared the product with the expected
count for equality. This run has 7,307 points, and 4/7,306 times 7,306 gives 3.9999999999999996 in
double precision, so each of the 15 counts of a signal that has pulses is taken as wrong. The deck
run by hand with each check printed found 4 rises of wlr, 2 of fbo, 2 of wd_en, 4 of pre_n, 2 of
the latch enable and none of wlw at each of the three levels, and every ordering, quiet-phase and
address check passed, so the sequencer works at this corner. The deck now compares the count with
a tolerance, abs(rises - count) gt 0.5, and prints violations = 0 at ss_cold_high (`signoff sim
tools/crossings.toml sequencer_tt --corner ss_cold_high`).

level_shift at ss_cold_bcs flagged the read shifter as not flipping in both pairs with VDD at
0.76 V, and the locked ss_cold run (`signoff sim signoff/gislatch.toml level_shift --corner
ss_cold`) flagged the same two pairs, so the crossing was not the cause. The deck took the released
level of rg as its maximum from 7.5 to 8 ns, 1.5 to 2 ns after the read input falls at 6 ns. At
ss, 0 C and 0.76 V the predecode and row gate hold rsel high until 7.98 ns, 1.56 ns after wlr
has fallen through half the supply, so rg is still at 3 mV (0.10 V with VWWL 1.32 V) in that
window. rg crosses half of VWWL 0.19 ns after rsel falls and is at 1.07 V by 9 ns (deck run by
hand with rg, rg_b and rsel saved). The shifter flips. The write shifter passes because its
window starts 3.5 ns after its input falls. The deck now takes the released level of rg from 9.5
to 10 ns, 3.5 ns after the read input falls as in the write phase, and the locked ss_cold run
flips every shifter in all four supply pairs. The 1.56 ns from wlr to rsel at 0.76 V and ss_cold is well inside the 50 ns low phase
of low-power mode.

With VDD above VWWL in fast mode the read pull-ups see their gate at VWWL and conduct, as the
architecture (section 4) accepts. The level_shift deck at ff_hot, run by hand with the idle
supply currents measured after the selects, draws 19.5 uA from VDDA for the 16 rows (1.2 uA a
row) at VDD 1.32 V and VWWL 1.08 V, against 0.33 uA with VWWL at 1.32 V, and holds the idle
wordlines at 0.54 mV. No row covers active current at ff_hot, and in sleep the clamped VDDA stays
below VWWL, so these pull-ups add nothing there.

8.4 Cost
--------

`make crossings` makes 259 runs, 23 CPU-minutes with one run at a time. A sequencer_tt run takes
about 2 minutes, a level_shift run 1.7 minutes, a column run 1 minute, and every other run under
40 s.

8.5 Whole macro at the crossings
--------------------------------

`make crossings-macro` runs the whole macro, with the drawn core extracted, at the crossings of
tools/crossings_macro.toml: the low-power pattern at VDD 0.84 V with VWWL 1.08 V (ff_hot
transistors, 85 C, bcs) and at ss_hot, and the read access at 1.08 V at ss_hot (ss, 85 C, wcs),
ff_cold (ff, 0 C, bcs) and sf_cold and fs_hot against wcs and bcs passives. The runs below were made
by hand on commit f1b8708 with the commands of the target, beside a clean-clone CI on the same
machine, so their times are those of a loaded machine. The low-power pattern at ss_hot ran later
on commit 715289d (`signoff sim tools/crossings_macro.toml pattern_lp --corner ss_hot`), with
gl_array, gl_column and gl_sense extracted apart, before the core was assembled in gl_core.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Bit errors
     - Access
     - DOUT edge faults
     - CPU time
   * - pattern_lp, ff_hot_vwwl_low (VDD 0.84 V, VWWL 1.08 V)
     - 0
     - 4.30 ns
     -
     - 3,538 s, 87,319 iterations
   * - pattern_lp, ss_hot (VDD 0.76 V, VWWL 1.08 V)
     - 0
     - 12.40 ns
     -
     - 3,539 s, 91,793 iterations
   * - access, ss_hot
     - 0
     - 4.09 ns
     - 0
     - 436 s
   * - access, ff_cold
     - 0
     - 2.44 ns
     - 0
     - 377 s
   * - access, sf_cold_wcs
     - 0
     - 3.16 ns
     - 0
     - 462 s
   * - access, sf_cold_bcs
     - 0
     - 3.15 ns
     - 0
     - 476 s
   * - access, fs_hot_wcs
     - 0
     - 3.18 ns
     - 0
     - 405 s
   * - access, fs_hot_bcs
     - 0
     - 3.17 ns
     - 0
     - 393 s

No run failed. The slowest read at 1.08 V is at ss_hot, 4.09 ns against 4.03 ns at the locked
ss_cold, so the 5 ns of read_access holds at the hot end too. The low-power pattern at ss_hot
wrote and read all 16 words twice with no bit error, with a low-power access of 12.40 ns against
15.60 ns at ss_cold. The passives move the access at sf
and fs by less than 0.02 ns.

9. Power-up and SLEEP timing
============================

9.1 Power-up in either rail order
---------------------------------

The powerup bench holds gl_power, gl_rows and gl_sequencer, which drives the rows and whose outputs
are undefined while VDDP ramps. Each wordline carries the gates of 16 cells and the replica as one
NMOS 2.55 um wide and 0.35 um long, each W line 16 feedback NMOS gates (8 um) and each WB line 16
feedback PMOS gates (2.4 um), with the 10 fF of wire of gl_array on every line. The array, columns
and sense stages are left out, and VDDA and VDDP each carry a lumped 1 pF. The host is held in
reset, so CLK, SLEEP and every access input are low, and MODE sits at its board level. SLEEP low is
the weaker case, because isolation then rests only on the fixed hold-off after VDD comes up. Both
MODE levels are run, fast mode with VDD at the corner's supply and low-power mode with VDD at vlp.
One rail ramps from 0 in 100 ns, the other follows 300 ns after the first is up, and the run ends
300 ns after the second ramp. The parameter vdd_first selects the order and fast the mode.

The table gives, for the rows before the change below, the highest level of any wordline over the
whole run (the project row powerup_wordline, at most 100 mV), with the current drawn from the rail
that is up while the other is missing (powerup bench, schematic).

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Wordline, VDD first
     - Wordline, VWWL first
     - VDD current, VWWL missing
     - VWWL current, VDD missing
   * - ss_cold, fast
     - 86.3 mV
     - 176.6 mV
     - 331 uA
     - 0.02 uA
   * - ss_cold, low-power
     - 81.7 mV
     - 192.1 mV
     - 5.3 uA
     - 0.02 uA
   * - ff_hot, fast
     - 137.9 mV
     - 171.7 mV
     - 3,160 uA
     - 0.16 uA
   * - ff_hot, low-power
     - 77.6 mV
     - 173.5 mV
     - 822 uA
     - 0.16 uA

The row failed in five of the eight runs, every VWWL-first run and ff_hot in fast mode with VDD
first. Once both rails were up, no wordline stayed above 0.04 mV, W lay within 2.4 mV of VDDA and
WB within 1 mV of ground. During the ramps WB reached 52 mV at most. The peak supply current was
0.3 to 0.9 mA from VDD (3.2 mA at ff_hot in fast mode with VDD first) and 0.01 to 0.15 mA from
VWWL, and the settled current was 4 to 15 nA at ss_cold and 1.0 to 1.8 uA at ff_hot.

Two causes were read from the waveforms.

- VDD first. The read pull-up of each wordline has its source on VDDA and its gate driven by the
  read level shifter on VWWL. With VWWL at 0 the shifter output (rg) sits at 0.16 to 0.30 V, so
  every read pull-up is on while isolation holds every pull-down on. The 16 wordlines settle where
  the two devices balance, 137 mV at ff_hot in fast mode, and draw 200 uA each. This is the case
  that the design review found (R4). Isolation holds the pull-downs on, but it cannot hold a
  pull-up off whose gate rail is missing.
- VWWL first. The gate of each wordline pull-down (pd) is driven from VDDA, so with VDD at 0 no
  device holds the wordline low. The write pull-ups, off at a gate-source voltage of zero, leak
  from VWWL into the floating wordlines, which sit at 145 mV at ss_cold in fast mode and reach 172
  to 192 mV as VDDA comes up with VDD, before isolation takes hold.

Both causes lie in gl_rows. Two changes were first tried by hand in a copy of gl_rows.

- VDD first. The three PMOS of the read level shifter (xlsr_ps, xlsr_pi, xlsr_pt) took their
  source from VNW in place of VWWL. VNW is the higher rail whenever one is missing and never below
  VDDA, so the read pull-up can always be turned off. In fast mode its gate then reaches VDD, which
  also ends the leakage of the read pull-ups with VDD above VWWL (section 5). On the four VDD-first
  decks at ff_hot the wordline peak fell from 137.9 to 74.7 mV in fast mode and from 77.6 to
  69.4 mV in low-power mode, and the current with VWWL missing from 3,160 to 1.8 uA and from 822 to
  1.1 uA. At ss_cold, though, the peak rose from 86.3 to 104.9 mV in fast mode and from 81.7 to
  99.3 mV in low-power mode, late in the VDD ramp (80 and 104 ns).
- VWWL first. Moving the source of the isolation PMOS of the pull-down gate (xppd_i) from VDDA to
  VNW was rejected. It held the wordlines at 60 mV at ff_hot in low-power mode with VWWL first, but
  a gate at VDD cannot turn off a PMOS whose source sits at VWWL, so 62 uA flowed from VWWL into
  VDDA once both rails were up.

The powerup deck was then run by hand with the internal nodes of row 0 saved (rg, pd, wg, wg_b,
rsel, wsel), which showed three further causes. Unless marked as before the change, the levels
below come from attempt 2 in the table further down, which has the read level shifter on VNW.

- VDD first at ss_cold. Below about 0.6 V of VDD no device on VDD conducts. At 65 to 67 ns the well
  switch turns on and VNW steps from 0.15 to 0.52 V, while VDDA stays below 0.14 V until VDD reaches
  0.70 V at 75 ns, because header A turns on late. pd, which follows VDDA through xppd_i, reaches
  0.46 V only at 79.8 ns. The wordlines float in that window. The step of VNW couples them up
  through the drain junctions of their pull-ups (14 to 43 mV), and rg couples them up further as it
  rises with its rail. With the read level shifter on VNW, rg rises from 0.22 to 0.71 V between 70
  and 75 ns, so the change above raised the peak at ss_cold.
- VWWL first, while VWWL ramps. With VDD missing, iso is at 0 and nothing sets either level
  shifter, whose two PMOS race up with VWWL. Before the change, at ss_cold in fast mode, the write
  shifter settled with wg at VWWL and the read shifter the wrong way (rg at 0.41 V), and the
  wordlines floated up to 145 mV on the leakage of the write pull-ups. With the read shifter on VNW,
  VNW lagged VWWL further (0.36 against 0.47 V at VWWL 0.75 V), the write shifter settled the wrong
  way, and wg stayed at 0.72 V against 1.08 V. The write pull-ups were then partly on and lifted the
  wordlines to 362 mV.
- VWWL first, while VDD ramps. pd follows VDDA, which stays near 0 until header A turns on at VDD
  0.71 V. Before the change, at ss_cold in fast mode, the wordlines floated until pd reached 0.46 V
  at 479.8 ns, and they peaked at 176.6 mV just then, as VDDA stepped up and VNW changed over from
  VWWL to VDD.

The rows now hold their wordlines low by themselves while VDDA is missing. The read level shifter
runs from VNW, as above. A detector in gl_rows drives a node, hold, that is high until VDDA passes
an NMOS threshold. The node hold turns on a small NMOS on each wordline (xnwl_h, 0.3 um) and one on
the inner node of each level shifter (xlsr_nh, xlsw_nh), which stand in for pd and iso while these
have no supply. The detector has two pull-up paths. With VDD first, a PMOS pair from VNW gated by
VDDA and VWWL (xphold_d, xphold_n) lets hold follow VNW. With VWWL first, a two-stage chain on VWWL
sets it, because VNW lags. Its input stage has a long PMOS (0.15/2 um), as the well switch has
(xlpi), so it draws little with VWWL above VDDA in low-power mode. In sleep VDDA stays at the clamp
level, so hold stays low. No port of gl_rows changed, so gl_macro and the macro decks are as before.

The table gives each attempt with the highest wordline of the eight runs (powerup bench,
schematic). Attempts 2 and 3 ran as the powerup deck by hand with the internal nodes saved, and
attempts 4 to 6 through the bench. Each cell gives fast mode, then low-power mode.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold, VDD first
     - ss_cold, VWWL first
     - ff_hot, VDD first
     - ff_hot, VWWL first
   * - 1, none (netlist before the change)
     - 86.3, 81.7 mV
     - 176.6, 192.1 mV
     - 137.9, 77.6 mV
     - 171.7, 173.5 mV
   * - 2, read level shifter on VNW, hold from one inverter on VNW that senses VDDP (0.15/2 um PMOS)
     - 103.0, 97.7 mV
     - 361.8, 361.8 mV
     - 73.1, 67.8 mV
     - 88.0, 88.0 mV
   * - 3, as 2 with a second inverter, an output stage from VNW and VWWL, xlsr_nh and xlsw_nh
     - 81.5, 78.3 mV
     - 94.0, 94.0 mV
     - 61.8, 56.6 mV
     - 39.2, 39.2 mV
   * - 4, detector that senses VDDA, chain on VWWL, pair from VNW, 0.15/1 um input PMOS
     - 77.3, 75.2 mV
     - 51.9, 51.9 mV
     - 55.5, 51.7 mV
     - 35.6, 35.6 mV
   * - 5, as 4 with a 0.15/2 um input PMOS
     - 77.4, 75.2 mV
     - 57.6, 57.6 mV
     - 55.6, 51.8 mV
     - 38.8, 38.8 mV
   * - 6, as 5 with xpsense_i in series, off in sleep (the netlist)
     - 77.4, 75.2 mV
     - 62.4, 62.4 mV
     - 55.6, 51.8 mV
     - 41.0, 41.0 mV

In attempt 2 the detector's output, with its single long PMOS, reached only 0.13 V at 75 ns with
VDD first at ss_cold, and with VWWL first it rose only once VNW had caught up, after the write
level shifter had latched the wrong way. In attempt 3 the second inverter followed VNW up with VWWL
first, so hold reached only 0.47 V. Attempt 4 drew 0.49 uA from VWWL in low-power mode at ff_hot
once both rails were up, against 0.09 uA before the change, through its input PMOS. Attempt 5 drew
0.31 uA there, and 88.4 nA from VWWL in the rows_sleep bench at ff_hot against 35.1 nA before,
because its input PMOS sees the clamped VDDA in sleep. In attempt 6 a PMOS gated by iso
(xpsense_i) cuts that path in sleep, and the settled VWWL current in low-power mode at ff_hot is
0.29 uA.

The row now holds at both corners, in both orders and both modes, with 22.6 mV of margin in the
worst run (ss_cold, fast mode, VDD first). That margin is set by the floating window before VNW
passes a PMOS threshold, where no device can hold the wordlines, so a slower VDD ramp on a board
should not lower it (not run). The current drawn with VWWL missing is now 0.01 uA at ss_cold and
1.8 uA (fast mode) and 1.1 uA (low-power mode) at ff_hot, against 331 and 5.3 uA and 3,160 and
822 uA before.

Two points stay open. In fast mode with VWWL first, the well switch moves VNW from VWWL to VDD
while VDD is still ramping, so the sources of the PMOS on VWWL are forward-biased against their well
by up to 0.65 V for 24 ns at ff_hot (0.34 V at ss_cold), and longer with a slower ramp on a board.
No wordline rose, but the junction current was not measured, and this is the latch-up case of the
design review (R4). The margin at ss_cold with VDD first rests on coupling into floating wordlines
and was checked neither under mismatch nor on an extracted netlist.

The change touches every read and write, so the benches of the rows and the macro were run again
at ss_cold and ff_hot (schematic). The table compares them with the same runs before the change.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Before
     - After
   * - rows_sleep, VWWL current in sleep, ss_cold and ff_hot
     - 0.16, 35.1 nA
     - 0.08, 27.3 nA
   * - rows_sleep, VDDA current in sleep, ss_cold and ff_hot
     - 0.14, 27.9 nA
     - 0.14, 28.1 nA
   * - rows_sleep, highest wordline in sleep, ss_cold and ff_hot
     - 3.2, 2.0 mV
     - 3.2, 2.0 mV
   * - level_shift, slowest read release, ss_cold and ff_hot
     - 222, 132 ps
     - 191, 83 ps
   * - level_shift, slowest write release, ss_cold and ff_hot
     - 209, 129 ps
     - 212, 129 ps
   * - access, read access at 1.08 V, ss_cold and ff_hot
     - 3.54, 2.21 ns
     - 3.55, 2.20 ns
   * - sleep, sleep current at ff_hot
     - 0.692 uA
     - 0.702 uA

Every level_shift flag was set before and after. The read release with VDD at 1.32 V and VWWL at
1.08 V became faster (222 to 91 ps at ss_cold), because the read shifter now runs from VNW at
1.32 V, and the releases with VDD at 0.76 V and VWWL at 1.32 V became 5 to 16 ps slower from the
drains of xlsr_nh and xlsw_nh. The access bench counted no DOUT edge fault at either corner, and
hold_lp at ff_hot read every bit right. In the sleep bench the current of the always-on side rose
from 60.2 to 78.4 nA, because the read level shifter and the detector now leak from VNW, and the
VWWL current fell from 37.5 to 29.1 nA. The sleep figure before the change comes from the sleep deck
run by hand with the former gl_rows, and the access figures before it from the CI run of commit
a2b72e8 (access was not run again on the former rows).

The supply current has no limit in the specification. Its peak comes during the ramps, 0.3 to
0.6 mA from VDD and 0.003 to 0.13 mA from VWWL, as the rails, header gates and row lines charge, and
a board's slower ramp should lower it (not run).

A run costs 90 to 141 s of CPU (7,500 to 7,800 iterations) with TMAX 0.25 ns. At TMAX 1 ns the run
cost about 30 s, but the ff_hot low-power run with VWWL first stopped at 464.9 ns with 'timestep too
small' at node vdd, while the 16 read level shifters and the reset registers switched together at
VDD 0.46 V (section 3.1). A breakpoint grid over the two ramps with TMAX 5 ns elsewhere cost twice
as much as TMAX 0.25 ns. After the change a run cost 88 to 100 s (7,600 to 7,860 iterations),
two runs at a time.

The powerup bench also sums the junction currents that the PSP model gives for the PMOS on VNW,
with the kit's estimated junction areas. well_inject covers the VWWL junction of the 68 PMOS whose
source sits on VWWL, and well_all both junctions of all 201 PMOS on VNW. The table gives the
forward bias of VWWL over VNW and the forward junction current with the well switch as it was
before the change described below (powerup bench, schematic,
`signoff sim signoff/gislatch.toml powerup --corner ff_hot,ss_cold --at vdd_first=1,0 --at
fast=1,0`).

.. list-table::
   :header-rows: 1

   * - Corner, mode, order
     - Forward bias
     - well_inject, peak and charge
     - well_all, peak and charge
   * - ff_hot, fast, VWWL first
     - 650 mV at 458.7 ns
     - 6.57 uA, 0.0325 pC
     - 13.5 uA, 0.0669 pC
   * - ff_hot, low-power, VWWL first
     - 270 mV at 46.9 ns
     - 1.4 nA, 2.1e-5 pC
     - 3.0 nA, 4.0e-5 pC
   * - ss_cold, fast, VWWL first
     - 401 mV at 85.6 ns, 344 mV at the VDD changeover
     - 8.0 pA, 2.2e-7 pC
     - 18 pA, 4.6e-7 pC
   * - ss_cold, low-power, VWWL first
     - 401 mV at 85.6 ns
     - 8.0 pA, 2.0e-7 pC
     - 18 pA, 4.3e-7 pC

With VDD first the forward bias stays below 6.1 mV in every run. At ff_hot in fast mode with VWWL
first the bias exceeds 0.4 V for 23.8 ns and the injected current exceeds 1 uA for 8.3 ns. At ss_cold
the largest bias comes while VWWL ramps alone and VNW lags it, not at the changeover. The kit's
JUNCAP2 parameters give an sg13_lv_pmos at 0.65 V and 85 C 0.44 uA for each um2 of bottom junction
and 20 nA for each um of gate edge, 170 nA for the source of a 1 um device. The current falls by
about a decade for every 85 mV less bias, and the process corners change only the junction
capacitance. The model holds no parasitic bipolar, so the simulation returns all of this current to
VNW. In silicon part of it reaches the substrate through the vertical PNP, at most the 13.5 uA of
well_all. To forward-bias the parasitic NPN by 0.5 V, that current would need about 37 kOhm between
the injecting devices and a substrate tie (0.5 V over 13.5 uA, not an extraction). The rows are not
drawn, so that resistance is not known. The sum reads each device by name and checks the count of
its terms, so a renamed or removed device fails the bench.

The forward bias comes from the mode level shifter of gl_well. With VWWL up and VDD ramping in
fast mode, xlna flips the shifter as soon as VDD gives it more drive than the weak xlpi, and xswd
then ties VNW to a VDD that is still 0.65 V below VWWL. Six changes were tried, each in a copy of
the tree with the powerup bench at ff_hot in fast mode with VWWL first (schematic). The table gives
each with its forward bias and well_inject, and the check that ruled it out where one did.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Forward bias
     - well_inject, peak and charge
     - Outcome
   * - 1. xlpi 1.0/0.13 um in place of 0.15/2.0 um
     - 488 mV
     - 0.081 uA, 4.7e-4 pC
     - the bias stays above 0.4 V
   * - 2. xlpi 2.0/0.13 um
     - 438 mV
     - 0.028 uA, 2.0e-4 pC
     - 1.34 uA from VWWL in fast mode with VDD 1.08 V and VWWL 1.32 V at ff_hot, against 0.15 uA
   * - 3. xlpi 1.0/0.13 um and xlna 0.15 um
     - 480 mV
     - 0.068 uA, 4.1e-4 pC
     - the bias stays above 0.4 V
   * - 4. xlpi 2.0/0.13 um in series with a PMOS gated by ls_b
     - 448 mV
     - 0.034 uA, 2.6e-4 pC
     - no leakage in fast mode (0.144 uA from VWWL), bias above 0.4 V
   * - 5. The series pair of attempt 4 at 4.0/0.13 um, two fingers each
     - 389 mV
     - 0.011 uA, 1.2e-4 pC
     - at fs_hot with VWWL at 1.32 V the shifter flipped while VWWL ramped alone, leaving VNW at
       0.63 V, 689 mV of bias and 7.4 pC
   * - 6. The pair of attempt 5 beside the original xlpi (as built, xlph and xlpc)
     - 388 mV
     - 0.011 uA, 1.1e-4 pC
     - kept

In attempt 5 the internal nodes showed ls_b rising ahead of ls_a as VWWL ramped, by the coupling
of VWWL through the 8 um gate of xswa, so the ls_b-gated device cut off the pull-up of ls_a. The
original xlpi, gated by the missing VDD alone, sets the state while VWWL ramps, and the pair then
holds it until VDD is within about 0.39 V of VWWL. Once the shifter has flipped, ls_b turns xlpc
off, so the pair draws nothing in fast mode. With the switch as built the powerup bench gave the
figures below (schematic).

.. list-table::
   :header-rows: 1

   * - Corner, mode, order
     - Forward bias
     - well_inject, peak and charge
   * - ff_hot, fast, VWWL first
     - 388 mV at 480.2 ns
     - 0.011 uA, 1.1e-4 pC
   * - ff_hot, low-power, VWWL first
     - 268 mV at 46.4 ns
     - 1.3 nA, 2.1e-5 pC
   * - ss_cold, fast and low-power, VWWL first
     - 409 mV at 86.1 ns, while VWWL ramps alone
     - 9.4 pA, 2.4e-7 pC
   * - fs_hot with VWWL at 1.32 V, fast, VWWL first (a crossing)
     - 454 mV at 490.0 ns
     - 0.036 uA, 5.9e-4 pC, against 637 mV and 4.33 uA before the change

The well_switch bench at ss_cold and ff_hot gave the same gaps as before, within 0.01 mV. In fast
mode at ff_hot with VDD at 1.08 V and VWWL at 1.32 V the settled current from VWWL is 0.158 uA,
against 0.151 uA before, and the sleep bench at ff_hot gave 0.705 uA against 0.701 uA, 4 nA more
from VWWL. With 36 nA at most, forward-biasing the parasitic NPN by 0.5 V would take
about 14 MOhm between the injecting devices and a substrate tie, far above what a tapped layout
gives, so the power-up well bias is no longer a latch-up hazard at any corner that was run.

The tightest case of powerup_wordline, ss_cold in fast mode with VDD first, was run with 10
fixed-seed mismatch samples (`signoff sim signoff/gislatch.toml powerup --corner ss_cold --at
vdd_first=1 --samples 10`, schematic, about 109 CPU-seconds a run). The highest unselected
wordline was 73.95 to 90.81 mV, mean 80.03 mV and sigma 4.40 mV, so mean plus 3 sigma is 93.2 mV
against the 100 mV of the row. The low-power case was not sampled. That run was made before the
well switch gained its hold pair. With the pair the nominal figure of this case is 79.19 mV (CI of
commit 180ce15), and the same 10 samples gave 78.14 to 97.91 mV, mean 81.72 mV and sigma 5.89 mV,
so mean plus 3 sigma is 99.40 mV, 0.6 mV inside the row (`signoff sim signoff/gislatch.toml powerup
--corner ss_cold --at vdd_first=1 --at fast=1 --samples 10`, schematic). The highest sample is row
0 at 79.2 ns, 5 ns later than the others. The 4 um gate of xlph on VDD couples the VDD ramp into
ls_a, which slows xswd and therefore VNW and the hold-down detector that follows it.

In a copy of the tree the pair was put in the other order, xlph next to VWWL and xlpc next to
ls_a, so that the VDD ramp couples into the inner node of the stack and not into ls_a. That gave
77.13 mV nominal and 76.83 to 92.70 mV over the same 10 samples, mean 79.84 mV and sigma 4.81 mV,
so mean plus 3 sigma is 94.28 mV. With VWWL first in fast mode at ff_hot the forward well bias was
390 mV and well_inject 0.011 uA, as with the pair as built. This order is not yet in
cells/gl_power.sp, because no clean-clone CI of it has run.

The bench's stop time follows its ramp (.csparam tstop), so `make powerup-ramps` runs the rows'
eight cases with 1 us ramps, ten times the bench's, at ss_cold and ff_hot (schematic, with the
well switch as built). Each run took 21,500 to 23,200 iterations and 348 to 381 s, three at a time
beside other runs. The table sets the highest unselected wordline and the well bias beside the
100 ns runs.

.. list-table::
   :header-rows: 1

   * - Corner, mode, order
     - Wordline, 1 us ramps
     - Forward well bias, 1 us ramps
   * - ss_cold, fast, VDD first
     - 63.57 mV
     - 1.2 uV
   * - ss_cold, fast, VWWL first
     - 51.02 mV
     - 398 mV, 7.4 pA
   * - ss_cold, low-power, VDD first
     - 62.50 mV
     - 1.7 mV
   * - ss_cold, low-power, VWWL first
     - 51.02 mV
     - 336 mV, 1.9 pA
   * - ff_hot, fast, VDD first
     - 37.16 mV
     - 0.03 mV
   * - ff_hot, fast, VWWL first
     - 28.26 mV
     - 452 mV, 0.037 uA and 1.7e-3 pC
   * - ff_hot, low-power, VDD first
     - 33.02 mV
     - 0.49 mV
   * - ff_hot, low-power, VWWL first
     - 28.26 mV
     - 152 mV, 0.18 nA

The highest wordline fell from 79.19 mV (100 ns ramps, CI of commit 180ce15) to 63.57 mV in the tightest case, because it is coupled in
while the rails move and a slower ramp moves them more slowly. The well bias with VWWL first in
fast mode at ff_hot rose from 388 to 452 mV, and its injected charge from 1.1e-4 to 1.7e-3 pC,
still four decades below the charge before the change to the switch, because the slower ramp
leaves more time near the level at which the shifter flips.

9.2 SLEEP against a write
-------------------------

The sleep_timing bench runs the whole macro in fast mode. Its deck is written by
tools/sleep_spice.py from the sequence in gislatch.wake_timing, and the same module reads its
waveforms. The run starts awake from the operating point with a checkerboard preloaded by .ic, and
writes 0x5555 to word 5, which flips every bit, at the rising edge at 10 ns. SLEEP rises
sleep_delay after that edge, CLK stops low, and SLEEP falls 20 us later, when VDDP has collapsed
to 0.02 V at fs_hot. Word 5 and its neighbour, word 4, are then read at the bench's first two edges,
each with the complement of its expected word on DIN. With wake_high = 1 the host raises CLK 2.5 ns
before SLEEP falls and lowers it 2.5 ns after, so SLEEP falls while CLK is high. The wake then
starts at that falling edge. The bench's first edge comes 5 ns after the wake starts, 2 ns before
tWAKE (datasheet section 4), so its reads come earlier than a host may start them.

The readout counts lost bits in the two reads, where a read whose wordline never rose counts all
16, and the wordlines that cross VDD/2 between SLEEP fall and the bench's first edge. It fails when
VDDP is above a tenth of VDD at SLEEP fall, because the sleep would then not test the collapsed
state.

The table gives the figures at fs_hot (sleep_timing bench, schematic). The rows sleep_after_write,
sleep_fall_clock_high and sleep_fall_clock_high_wordlines hold them at 0.

.. list-table::
   :header-rows: 1

   * - Variant
     - Lost bits
     - Wordlines before the first edge
     - Isolation released after SLEEP fall
     - First edge after SLEEP fall
   * - SLEEP 0.5 ns after the write edge
     - 0
     - 0
     - 3.88 ns
     - 5.02 ns
   * - SLEEP 1 ns after the write edge
     - 0
     - 0
     - 3.88 ns
     - 5.02 ns
   * - SLEEP 2 ns after the write edge
     - 0
     - 0
     - 3.88 ns
     - 5.02 ns
   * - SLEEP 4 ns after the write edge
     - 0
     - 0
     - 3.88 ns
     - 5.02 ns
   * - SLEEP falling while CLK is high
     - 0
     - 0
     - 6.37 ns
     - 7.52 ns

The same bench was also run with each of the four delays combined with SLEEP falling while CLK is
high, with the same figures as the last line. In every run VDDP was at 0.023 V and VDDA at 0.682 V
when SLEEP fell, and no wordline rose during the sleep.

In every variant the sleep latch, closed while CLK is high, passed SLEEP on only at the falling
edge, so the four delays gave the same sleep entry. In the run with sleep_delay 0.5 ns the write
wordline rose 2.1 ns after the edge and every cell of word 5 had flipped 2.4 ns after it, while
isolation came 0.8 ns after the falling edge, 5.8 ns after the rising one. At 100 MHz the write
therefore finishes 3.4 ns before isolation. With SLEEP falling while CLK was high, isolation was
released 6.37 ns after SLEEP fell and the first edge came at 7.52 ns, so the clock gate held
the clock and no wordline rose early (the highest wordline before that edge was 4 mV).

Two things were seen on the way. At sleep entry VDDP rose above VDD, to 1.123 V at fs_hot and
1.133 V at ss_cold with VDD at 1.08 V. The cause was not separated, and the charge of header P's
gate turning off is the likely source. The p+ drain of header P is then forward-biased by about
50 mV, well below junction turn-on. At ss_cold VDDP decays slowly, to 1.03 V after 100 us and
0.88 V after 400 us, with VDDA falling at about the same rate, so a sleep short enough to simulate
cannot collapse it there, and the rows run at fs_hot only. At ss_cold the bench ran outside the
rows with the legal sleep entry, once with a 1 us and once with a 400 us sleep, and both reads
were correct when read by the same functions with the collapse check left out. Isolation was
released 3.99 ns after SLEEP fell there, 1.0 ns before the bench's first edge.

The rows' five timings were then run at ss_cold with the 20 us sleep and read with
`wake_timing --partial`, which leaves out the collapse check and reports VDDP at SLEEP fall
(`make sleep-timing-cold`, the sleep_timing_partial bench of tools/records.toml, schematic with
gl_core extracted). At ss_cold the write is slowest, and a sleep this short tests whether SLEEP
cuts a write short, though not the collapsed state. The table gives the figures. No wordline rose
during the sleep, and the highest before the first edge was 1.02 mV.

.. list-table::
   :header-rows: 1

   * - Variant at ss_cold
     - Lost bits
     - Cells wrong in sleep
     - VDDP and VDDA at SLEEP fall
     - Isolation released
     - First edge
   * - SLEEP 0.5, 1, 2 and 4 ns after the write edge
     - 0
     - 0
     - 1.026 V and 0.978 V
     - 4.05 to 4.07 ns
     - 5.02 ns
   * - SLEEP falling while CLK is high
     - 0
     - 0
     - 1.041 V and 1.071 V
     - 6.58 ns
     - 7.53 ns

Each run took about 10,000 iterations and 491 to 504 s, four at a time beside other runs.

A run costs 9,580 to 9,820 iterations. Two runs at once beside other work on the machine took 335
to 366 s of CPU each (about 36 ms an iteration), so the five runs of the rows cost about 30
CPU-minutes against the 35 of their row of the budget. Five runs at once took 481 to 487 s each.
The operating point of the awake macro takes about 950 iterations and the two 0.1 ns step grids
over the write and the wake most of the rest, while the 20 us sleep at TMAX 500 ns costs few
points.

10. Input hold at the CLK pin
=============================

The registers of gl_sequencer take their clock from the clock gate in gl_power, so they sample
their inputs later than the CLK pin. A host that drives ADDR, WE, EN and DIN from flip-flops on
the same clock moves them 0.15 ns or more after its edge, so the hold at the pin must be at most
0.15 ns. Without a delay on the inputs, a write of 16 words followed by 16 reads with every input
changing 0.3 ns after CLK read 136 of 256 bits wrong at tt.

gl_input delays each input through two stages of the clock path's kind, an inverter and a gate
with a series PMOS pair, scaled to a tenth of the clock inverter and clock gate and loaded about
twice as heavily for their size. Both paths are CMOS stages on the same supply, so the input delay
follows the clock insertion with process, supply and temperature, in both modes. The stages sit
on VDDP, so they collapse in sleep and add no sleep current.

The pin_timing bench holds gl_power, gl_input and gl_sequencer with the sequencer's output loads.
Its inputs toggle once every period plus 60 ps, so each clock edge sees the change 60 ps later than
the one before, from 1.5 ns before the edge to 0.3 ns after it. A register is wrong where it does
not hold its pin's level at the clock pin's edge. Setup and hold are the edges of the offsets that
every register passes, to within the 60 ps step, so a hold of 0.06 ns can be an actual hold of
0 ns or less. The table gives the bench at every corner in both modes (schematic, `signoff sim
signoff/gislatch.toml pin_timing --at lp=0` and `--at lp=1`, run at each corner).

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - CLK to gclk
     - Input pin to register
     - Setup at the pin
     - Hold at the pin
   * - tt, fast
     - 0.148 ns
     - 0.261 ns
     - 0.242 ns
     - 0.057 ns
   * - ss_cold, fast
     - 0.227 ns
     - 0.447 ns
     - 0.482 ns
     - 0.056 ns
   * - ff_hot, fast
     - 0.107 ns
     - 0.177 ns
     - 0.121 ns
     - 0.059 ns
   * - sf_cold, fast
     - 0.169 ns
     - 0.301 ns
     - 0.359 ns
     - 0.044 ns
   * - fs_hot, fast
     - 0.198 ns
     - 0.356 ns
     - 0.367 ns
     - 0.052 ns
   * - tt, low-power
     - 0.410 ns
     - 0.748 ns
     - 0.957 ns
     - 0.033 ns
   * - ss_cold, low-power
     - 0.805 ns
     - 1.768 ns
     - 1.484 ns
     - 0.017 ns
   * - ff_hot, low-power
     - 0.241 ns
     - 0.389 ns
     - 0.482 ns
     - 0.057 ns
   * - sf_cold, low-power
     - 0.477 ns
     - 0.875 ns
     - 1.288 ns
     - 0.029 ns
   * - fs_hot, low-power
     - 0.488 ns
     - 0.910 ns
     - 1.096 ns
     - 0.044 ns

ff_hot in fast mode has the least margin. There the registers sample 0.06 to 0.12 ns before the
clock pin's edge, which leaves about 0.2 ns to the host's 0.15 ns.
The first cut loaded each stage with 12 fF and gave 3.09 ns from pin to register at ss_cold in
low-power mode, against 0.80 ns of clock insertion, because its series pair carried four times
the clock gate's load a micron. With 4 fF the setup at the pin is at most 1.48 ns, in low-power
mode where the cycle is 100 ns, and 0.48 ns in fast mode.

The hold_fast and hold_lp benches run the whole macro with every input changing 0.15 ns after the
clock's rising edge at the sources (0.08 to 0.14 ns between the pins, printed as
input_change_ns, because the CLK pin's buffer drives a heavier load). After an idle cycle come a
write with a one-cycle EN pulse, an idle cycle, two back-to-back writes of complementary data,
three back-to-back reads, an idle cycle and a read with a one-cycle EN pulse, and every read must
return its word. A hold failure shows as a lost access or as the next cycle's address or data, so
the project rows hold_fast and hold_lp allow no bit error at ss_cold and ff_hot. The back-to-back
writes also give the case of DIN changing right after the rising edge while the previous write's
wordline may still be high, which the design review found at fs_hot in low-power mode, so hold_lp
was also run once at fs_hot outside CI. The table gives the runs (`signoff sim`, schematic).

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Bit errors
     - Inputs after CLK, at the pins
     - Slowest access
     - Iterations, CPU
   * - hold_fast, ss_cold
     - 0
     - 0.133 ns
     - 3.70 ns
     - 7,778, 5.3 min
   * - hold_fast, ff_hot
     - 0
     - 0.135 ns
     - 1.73 ns
     - 7,963, 4.5 min
   * - hold_lp, ss_cold
     - 0
     - 0.082 ns
     - 13.73 ns
     - 14,252, 8.0 min
   * - hold_lp, ff_hot
     - 0
     - 0.121 ns
     - 3.81 ns
     - 12,849, 6.7 min
   * - hold_lp, fs_hot (outside CI)
     - 0
     - 0.117 ns
     - 6.95 ns
     - 14,264, 10.1 min

The four runs of the rows take 24.5 CPU-minutes, within the 25 of the run budget. A cell that
flipped after the write's CLK fall would show as a bit error in the reads.

11. Drawn core
==============

11.1 Floorplan
--------------

The core is drawn by layout/draw_core.tcl in Magic, from the kit's MOS generator (gate contacts
at the top, no generator vias) with every wire drawn by hand. `make layout` writes
build/layout/{cell}.gds for the five cells below, and signoff/gislatch_core.toml runs the kit's
KLayout DRC deck, LVS (Magic and netgen) and capacitance extraction on each. The table gives the
cells as drawn.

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
   * - gl_array
     - 5,814 um2 with the rail straps and the replica load
     - 1,905
   * - gl_column
     - 5.00 x 6.60 um
     - 11
   * - gl_sense
     - 5.00 x 7.60 um
     - 13

In the bitcell, INV1, INV2, the feedback gate and T1 stand left to right, with the NMOS devices
in the lower row and the PMOS devices in an n-well strip above them. The bitline runs on Metal2 at
the right edge, and wl, w and wb run on Metal3. vss runs on Metal1 along the bottom edge over a
substrate tap, and VDDA and the n-well supply (VDD) run along the top, the latter over an n-well
tap. q crosses INV2 and the feedback gate on Metal2 to reach INV1's gate. Rows are not mirrored,
so every cell has the same neighbours, and wl runs 0.75 um from w to keep their coupling small.

The replica tile is the bitcell's drawing with the gates of INV2 and of the feedback gate tied to
VDDA through the PMOS gate contacts and the top rail. Its feedback PMOS gate therefore moved from
vss to VDDA in cells/gl_replica.sp. With q and qf at 0 V that PMOS is off either way, and the
change keeps every wire inside the tile. The replica column stands between data columns 7 and 8,
in the same orientation, under the same row lines and with data columns on both sides, so its
bitline and T1 devices see what a data column's see. Its extra load is an sg13_lv_nmos gate
capacitor (1.0/0.5 um, about 7 fF with the bitline above 0.5 V) under row 0, in place of the
schematic's 7 fF of wire load. Three Metal2 straps on the left join the rails of every row.

gl_column and gl_sense are drawn at the array's 5.00 um pitch with the bitline on Metal2 at the
bitcell's x, so the replica column's periphery is drawn exactly as a data column's. gl_core
places gl_array at its origin and, under each of the 17 columns, a gl_column whose top stands at
y = -2.60 um and a gl_sense below a 2.90 um routing channel. The column tier stays 0.83 um below
the replica load, which keeps its n-well (on VDDP) clear of the load's diffusion and of row 0's
n-well (on VDD). The replica slot holds gl_column_replica, the same drawing with its wd_en rail
stopped short of both edges and tied to vss with din, and the data columns' wd_en crosses that
slot on Metal4. The replica sense cell's le is tied to vss inside its slot. Bitlines, sense nodes,
dq and q run down on Metal3, dq0 to dq15, q0 to q15 and rep leave at the bottom edge, and pre_n,
wd_en, le, iso_n, mode, vddp and vss leave at the left. Two Metal2 straps beyond the right edge
join the periphery's vss to the array's and the two tiers' vddp rails to each other. gl_core is
87.45 x 85.30 um with 2,313 devices.

The first channel used minimum spacing, and its extraction put 0.91 fF of le and 0.94 fF of dq onto
each bitline. The channel was widened until these fell to 0.29 and 0.48 fF.

Every macro bench now simulates the extraction of gl_core in place of the extracted gl_array,
gl_column and gl_sense joined by name, so the node names that the benches save and preload carry
the gl_core instance (xm.xcore.bl0, xm.xcore.xarray_xc5_0_q). The block benches still use the
three cells alone.

11.2 Sign-off of the drawn core
-------------------------------

`signoff run signoff/gislatch_core.toml` passes DRC with no error and LVS for all six cells, the
assembled array and gl_core included, and catches the layout fault (section 11.6). The locked row
core_read_snm is judged with 40 mismatch samples at each of the five corners. The table gives the
mean minus 3 sigma of the smaller lobe of the drawn and extracted bitcell at 0.76 V, from
`signoff run signoff/gislatch_core.toml` run by hand on the core as drawn in commit c4c1658
(extracted bitcell, fixed seeds).

.. list-table::
   :header-rows: 1

   * - Corner
     - Smaller lobe, mean minus 3 sigma
   * - tt
     - 102.40 mV
   * - ss_cold
     - 97.86 mV
   * - ff_hot
     - 100.29 mV
   * - sf_cold
     - 122.29 mV
   * - fs_hot
     - 80.66 mV

The row is met at every corner, but at fs_hot by 0.66 mV, which is inside the sampling error of a
40-sample mean minus 3 sigma (about a third of a sigma, 4 mV). With 200 samples the same corner gives
83.78 mV (sigma 11.3 mV, lowest sample 83.17 mV, `signoff sim signoff/gislatch_core.toml snm
--corner fs_hot --at vdd=0.76 --samples 200`). The schematic bitcell gives 93.57 mV there
(`signoff sim ... snm --corner fs_hot --at vdd=0.76` on both configurations, 40 samples each). The
means agree within 2 mV (116.4 and 118.4 mV), and the spread differs (11.9 against 8.3 mV a sigma).
The extraction renumbers the devices, so each sample draws its mismatch differently, and with 40
samples the two spreads are not shown to differ. The cause was not separated further. The cell is
not resized yet. The lobe that binds is the one that holds 0, limited by the low INV1 trip, so the
first remedy is a wider INV2 pull-down and feedback NMOS, which a write never fights.

11.3 Extracted loads
--------------------

The table sets the wire capacitance of each line, as extracted from the drawn array, beside the
estimate that the schematic carried. A figure is the sum of every extracted capacitor on the net,
to any other net. Gate and junction capacitance come from the device models in both netlists.

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic estimate
     - First floorplan
     - As drawn
   * - Data bitline, inner column
     - 8 fF
     - 9.65 fF
     - 10.26 fF
   * - Data bitline, edge column
     - 8 fF
     - 9.52 fF
     - 9.14 fF
   * - Replica bitline
     - 8 fF and 7 fF of load
     - 8.49 fF and the gate capacitor
     - 10.75 fF and the gate capacitor
   * - wl
     - 10 fF
     - 23.5 fF
     - 15.7 fF
   * - w
     - 10 fF
     - 27.3 fF
     - 18.8 fF
   * - wb
     - 10 fF
     - 14.2 fF
     - 14.9 fF

In gl_core (`signoff run signoff/gislatch_core.toml --only drc,lvs,pex`), a data bitline carries
15.2 to 15.8 fF of wiring from the top row to the sense inverter, against 12.7 fF for gl_array,
gl_column and gl_sense extracted apart and added up, and the replica bitline 15.9 fF. The latch
enable le carries 74.6 fF, 10 fF of it in the channel, and pre_n 27 fF. gl_core holds 2,068 fF of
wiring in all.

Of a bitline's wire, 0.3 fF couples to each neighbouring bitline. In gl_column the drain of the
2 um write-driver PMOS gives the bitline more junction than the schematic's estimate, so the
column loads the bitline with 8.67 fF against 7.11 fF at 1.2 V (a small-signal AC deck at tt,
outside signoff).

11.4 Read access, step by step
------------------------------

The table gives each step of the access bench at ss_cold, the corner that binds read_access, as
the core was drawn (`signoff sim signoff/gislatch.toml access --corner ss_cold`). Each time is
taken from the CLK edge to the crossing of half the supply, in the read of 0 from word 10.

.. list-table::
   :header-rows: 1

   * - Step
     - Schematic (CI of f758a51)
     - Array extracted, first floorplan
     - Array, column and sense extracted, first floorplan
     - As drawn
   * - gclk
     - 0.229 ns
     - 0.228 ns
     - 0.229 ns
     - 0.229 ns
   * - Read wordline enable
     - 1.298 ns
     - 1.302 ns
     - 1.300 ns
     - 1.300 ns
   * - Wordline
     - 1.754 ns
     - 1.783 ns
     - 1.780 ns
     - 1.768 ns
   * - Bitline of bit 0
     - 2.315 ns
     - 2.391 ns
     - 2.444 ns
     - 2.443 ns
   * - Replica bitline
     - 2.520 ns
     - 2.520 ns
     - 2.572 ns
     - 2.600 ns
   * - Replica sense (rep)
     - 2.739 ns
     - 2.727 ns
     - 2.819 ns
     - 2.856 ns
   * - Latch enable
     - 3.121 ns
     - 3.109 ns
     - 3.263 ns
     - 3.306 ns
   * - Latch output of bit 0
     - 3.317 ns
     - 3.305 ns
     - 3.738 ns
     - 3.787 ns
   * - DOUT0
     - 3.545 ns
     - 3.533 ns
     - 3.989 ns
     - 4.026 ns

The extracted array slows the bitline by 76 ps and, at the array's edge, left the replica
where it was, which is why the replica column was moved (section 2). The drawn sense adds most of
the rest: le, le_n, store and q each carry 3 to 4 fF of wire, so le to q grows from 0.20 to
0.48 ns. read_access keeps about 1 ns to its 5 ns limit. The access runs by hand took 8,340 to
8,473 iterations against 8,593 on the schematic at tt, so the drawn core adds no iterations.

11.5 The macro on the drawn core
--------------------------------

In signoff/gislatch.toml gl_array, gl_column and gl_sense carry their layout keys, so every
whole-macro bench simulates the flat extracted array, with its bitline coupling, and the extracted
column and sense cells. gl_rows, gl_power, gl_input and gl_sequencer stay schematic. The macro
decks no longer include gl_array.sp, so a run without the extraction fails ('layout of gl_array:
there is no file build/layout/gl_array.gds', row not measured) and never falls back to the
schematic. The table sets the figures of the clean-clone CI on the drawn core (commit 07f36e9)
beside those of the CI on the schematic (commit 9ea2855). Every row is met in both.

.. list-table::
   :header-rows: 1

   * - Row
     - Corners
     - Schematic
     - Drawn core
   * - read_access
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 2.74, 3.55, 2.20, 2.77, 2.79 ns
     - 3.13, 4.03, 2.53, 3.15, 3.18 ns
   * - wake_time
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 7.31, 8.66, 6.73, 7.89, 7.91 ns
     - 7.57, 9.00, 6.92, 8.20, 8.25 ns
   * - stretch_lp_access
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - 6.59, 13.74, 3.80, 8.88, 6.96 ns
     - 7.55, 15.60, 4.35, 10.06, 7.96 ns
   * - active_power
     - tt
     - 0.254 mW
     - 0.278 mW
   * - sleep_current
     - ff_hot
     - 0.702 uA
     - 0.701 uA
   * - read_path_margin, worst sample
     - ss_cold and sf_cold, fast mode
     - 0.394 ns
     - 0.421 ns
   * - function_typical, function_lowpower, wake_retention, hold_fast, hold_lp, sleep_timing rows
     - as the rows
     - 0 bit errors
     - 0 bit errors
   * - access_dout_edges, dout_after_wake
     - every corner
     - 0 edges
     - 0 edges

Every access grows by 0.3 to 0.5 ns in fast mode and by 13 to 15% in low-power mode, most of it in
the drawn sense's output latch (section 11.4). The wake grows by 0.2 to 0.4 ns, its first read being
an access. Active power grows by 9%, from the wire on the bitlines, row lines and sense nets. The
sleep current does not move, because the array's leakage is in its devices. The cell, write and
power-up rows do not use the array and did not move.

The read-path bench stays a slice of one column's cells (section 7), because one run on the full
extracted array took 78 s against 15 s for the slice (ss_cold, fast mode, nominal), which would
put the 160 runs of the row near 210 CPU-minutes against its 50. Its wire loads are the extracted
ones, less the coupling between bitlines that fall together. On nominal runs of both benches the
slice's margin is still larger than the full array's, as the table shows, so the row's figures
carry that offset.

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - Full extracted array
     - Slice
     - Offset
   * - ss_cold, fast, 1.08 V
     - 0.653 ns
     - 0.671 ns
     - 0.018 ns
   * - sf_cold, fast, 1.08 V
     - 0.524 ns
     - 0.537 ns
     - 0.013 ns
   * - ss_cold, low-power, 0.76 V
     - 2.338 ns
     - 2.398 ns
     - 0.060 ns
   * - sf_cold, low-power, 0.76 V
     - 1.648 ns
     - 1.686 ns
     - 0.038 ns

The worst samples of the row, 0.421 ns in fast mode and 1.087 ns in low-power mode (against 1.156 ns on the schematic), exceed these
offsets many times over.

11.6 Layout fault
-----------------

The planted layout fault draws the replica bitline short at the bottom of the replica column
(tests/faults/short_replica_bitline.patch), so the gate capacitor that sets the replica's trip
hangs off a stub of Metal2. The layout still passes DRC, and a macro built from it would read
with an early latch enable. LVS of gl_array catches it (gislatch_core, fails = lvs:gl_array), in
6 s. gl_core places gl_array as it is drawn, so the patched layout leaves the same stub inside
gl_core.

11.7 Cost
---------

`make layout` draws the seven cells in a few seconds, and gislatch_core's DRC, LVS, extraction,
core_read_snm and the fault take about 30 s in all. On the macro the drawn core costs little. In
the clean-clone CI of commit 07f36e9 the whole took 395.0 CPU-minutes in 677 runs and 3,126 s of
wall time, against 394.9 and 3,123 s on the schematic (commit 9ea2855). pattern_lp took 216.0
CPU-minutes against 210.1, with its longest run at 2,719 s against 2,655 s, and access 23.7
against 23.9. The CI of commit 859af7c, with the same netlists but for hold_fast's TMAX, took
436.4 CPU-minutes and 3,449 s, with pattern_lp at 240.9, so the machine moves the cost of the same
work by about 10% from one CI to the next, more than the drawn core adds.

12. Real-number model
=====================

The model, gl_macro_model in model/gl_macro_model.sv, is real-number SystemVerilog run in Icarus
(iverilog -g2012). It holds the 16 words as bits and times each read from parameters that
the model bench measures on the blocks at the corner of the run. Accesses take effect at the rising
edge of CLK with EN high. SLEEP high holds DOUT low and keeps the words, and DOUT stays low after
wake until the first read. Retention itself is not modelled.

12.1 Equations
--------------

A read is timed from the CLK pin in the steps below. Capacitance in fF times voltage in V over
current in uA gives time in ns.

.. list-table::
   :header-rows: 1

   * - Step
     - Equation
   * - Selected wordline at vdd/2
     - t_wl = t_clk_gclk + t_gclk_wlr + t_wlr_wl
   * - Data bitline at the sense trip
     - t_bl = c_bl (vdd - v_trip) / i_cell
   * - Replica bitline at the sense trip
     - t_rbl = c_rbl (vdd - v_trip) / i_rep
   * - Latch enable
     - t_le = t_wl + t_rbl + t_sense + t_rep_le
   * - DOUT of a toggling bit
     - t_access = t_le + t_le_q + t_q_dout

Each read current is the effective value over the fall from vdd to v_trip, (vdd - v_trip) divided
by the integral of dV / I(V), so that the bitline equations give the fall time of the measured I(V)
exactly. A stored 0 is read correctly only while margin_read0_le_ns = t_le - (t_wl + t_bl + t_sense)
is at least 0. Further margins can be passed to the model as margin_<group>_<what>_<unit>, with the
group read0, read1, write0, write1 or any. A write of v to a bit takes effect only if every
margin_write<v> and margin_any is at least 0, and a read of a stored s returns its complement unless
every margin_read<s> and margin_any is at least 0. The model prints every margin it holds.

12.2 Block runs
---------------

The model bench (python3 -m gislatch.model_bench) measures the parameters in four ngspice runs at
the corner and supply of the run, through the corner's header and netlist, so gl_array, gl_column
and gl_sense are their extractions. The table lists the runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Parameters
   * - model_sense, DC
     - Replica gl_column and gl_sense, rep into the sequencer's AND gate, bitline swept from vdd
     - v_trip_v
   * - model_core
     - gl_rows into the extracted gl_array, gl_column and gl_sense on all 17 bitlines, q into
       gl_dout, every bitline forced through 50 ohm down the same ramp with the wordline low and
       then high
     - t_wlr_wl_ns, c_bl_ff, c_rbl_ff, i_cell_ua, i_rep_ua
   * - model_sense, transient
     - As the DC run, bitline ramped at i_rep / c_rbl
     - t_sense_ns
   * - model_clock
     - gl_power, gl_input and gl_sequencer loaded by gl_rows, 16 gl_column and 16 gl_sense, a read
       of word 10, rep from a bench buffer, DOUT into an inverter and 10 fF
     - t_clk_gclk_ns, t_gclk_wlr_ns, t_rep_le_ns, t_le_q_ns, t_q_dout_ns

The capacitive current is the same on both ramps of model_core, so the difference of the source
currents at equal bitline level is the read current, and the charge of the first ramp gives the
load. Bitlines that fall together share no coupling this way, as in a read of 0. The data column
with the largest c_bl / i_cell sets the data bitline figures. The bitlines of model_clock carry no
cells, so every bit reads 1 and q rises, which is the edge that the transistor read times.

12.3 Agreement
--------------

The transistor read, benches/model_read.sp, writes 0x5555 into word 10 of gl_macro with the
extracted core, starting from the operating point, and reads it back. Its access runs from CLK to the
last DOUT crossing of vdd/2 among the bits that rise, measured by gislatch.readout. The table gives
the figures at 1.08 V (schematic of gl_rows, gl_power, gl_sequencer and gl_input, extracted core)
with the CPU time of each whole bench, from `signoff sim signoff/gislatch.toml model --corner C` at
each corner, before the clock run gained its shunt options (section 2).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Error
     - margin_read0_le_ns
     - CPU
   * - tt
     - 2.926 ns
     - 3.072 ns
     - 4.76%
     - 0.429 ns
     - 279 s
   * - ss_cold
     - 3.722 ns
     - 3.931 ns
     - 5.31%
     - 0.538 ns
     - 253 s
   * - ff_hot
     - 2.396 ns
     - 2.479 ns
     - 3.36%
     - 0.355 ns
     - 257 s
   * - sf_cold
     - 2.933 ns
     - 3.092 ns
     - 5.15%
     - 0.432 ns
     - 247 s
   * - fs_hot
     - 3.002 ns
     - 3.139 ns
     - 4.37%
     - 0.442 ns
     - 237 s

The clean-clone CI of commit 76b2e26 gave the same figures but at ss_cold, where the model's
access moved from 3.722 to 3.721 ns once the clock run carried its shunts, and the error from 5.31
to 5.34%. The model is 3 to 6% fast at every corner. It times the bitline fall from the wordline at vdd/2,
while the cell current still grows as the wordline rises, and the replica edge of the clock run
comes from a bench buffer.

Since the macro holds gl_core, the transistor read carries the longer drawn bitlines and latch
enable, while the block runs still take the array, column and sense cells extracted apart. In the
clean-clone CI of commit 180ce15 the error grew to 8.72% at tt, 7.65% at ff_hot, 8.68% at sf_cold
and 7.80% at fs_hot, and a run by hand at ss_cold with the clock run's .ic (section 2) gave 9.03%.
At 0.7 V the model_pattern error grew to 2.75 to 7.21%. Both rows still hold 15%. About two thirds of the CPU time is the transistor read, and about half
of that is its operating point, which ngspice reaches only by gmin stepping.

In low-power mode the same block runs at 0.76 V and ss_cold gave a model access of 14.63 ns against
14.98 ns for one read of a preloaded word on transistors (benches/model_read_lp.sp), which took
256 s of CPU, 179 s of it in the operating point. These two runs were made by hand and are not part
of the model row.

12.4 Planted fault
------------------

The planted fault that moves the model is a slip in one of its own block runs. tests/faults/
model_dout_load.patch enters the DOUT loads of model_clock as 1 pF in place of the 10 fF of the
macro benches, a unit slip that leaves every deck valid. The model then takes the output delay of a
pad load, while the transistor read keeps the real one, so only model_agreement can see it. In a
copy of the tree at ss_cold t_q_dout_ns became 7.81 ns, the model access 11.29 ns with 24 bits read
late, and model_agreement failed at 187%. In the clean-clone CI of commit 76b2e26 the fault failed
model_agreement at all five corners, by 165 to 211%, and its reruns took 27.6 CPU-minutes.

12.5 March C- record
--------------------

`make march` runs March C- over all 16 words through the model (up w0, up r0 w1, up r1 w0,
down r0 w1, down r1 w0, up r0, 80 reads) in fast mode at the corner's vdd and in low-power mode at
the corner's vlp, from block runs at each corner (tools/records.toml, kept out of CI). Fast mode
takes the access parameters of the model bench and judges the model's own latch-enable margin
alone, because the slice and write margins are measured in low-power mode only. Low-power mode adds
the margins of the model_pattern decks at vlp. The table gives the run on commit 13faf69 (model,
from schematic periphery and extracted core blocks). No failure was found.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast, errors
     - Fast, access
     - Fast, margin_read0_le_ns
     - Low-power, errors
     - Low-power, access
     - Low-power, margin_read0_le_ns
   * - tt
     - 0
     - 2.348 ns
     - 0.343
     - 0
     - 7.208 ns
     - 1.004
   * - ss_cold
     - 0
     - 3.721 ns
     - 0.538
     - 0
     - 14.626 ns
     - 2.003
   * - ff_hot
     - 0
     - 1.745 ns
     - 0.257
     - 0
     - 4.241 ns
     - 0.586
   * - sf_cold
     - 0
     - 2.933 ns
     - 0.432
     - 0
     - 9.701 ns
     - 1.374
   * - fs_hot
     - 0
     - 3.002 ns
     - 0.442
     - 0
     - 7.563 ns
     - 1.066

The fast-mode access at tt (2.348 ns) is at 1.2 V, the corner's own supply, where the model bench's
row runs at 1.08 V (2.926 ns). Every low-power block margin of the March run was positive at every
corner, as in section 3.6. The five corners ran side by side in about 10 minutes.


13. Sequencer logic
===================

13.1 Testbench around the model
-------------------------------

The sequencer_bench command synthesises rtl/gl_sequencer.sv with rtl/synth.tcl in its run folder
and runs the gate netlist in Verilator (`--binary --timing`). The netlist sits among behavioural
models of gl_power (sleep latch, clock gate, iso_n), gl_input and the core, and each sg13g2 cell
has the rise and fall delay of the kit's typical Liberty (model/sg13g2_cells.sv), with setup and
hold checks on the flip-flop and the latch. In low-power mode every cell delay is multiplied by
2.73, the ratio of the gclk to wlr delay of the two modes at tt. The kit's own Verilog cell
models compile in Verilator, but their specify delays are zero and Verilator drops specify blocks,
so they are not used.

The testbench powers up from sleep and runs fast mode at 100 MHz, low-power mode at 10 MHz and
fast mode again. It writes and reads all 16 words back to back, with one-cycle EN pulses, a write
and a read of the same word in adjacent cycles and idle cycles with ADDR and DIN moving. Each mode
change follows a cycle with EN low. Sleep is entered and left with CLK stopped low, and every word
is read back after the wake. The checks are:

- every phase rule of the architecture (precharge off before the wordline, feedback open before
  the write wordline and closed while it is high, write driver released and precharge started
  after the wordline has fallen), each ordering by at least 0.2 ns at typical delays;
- the count of pulses of each phase output in each cycle, none in an idle cycle, and every phase
  finished and precharge restored before the next edge;
- the row held while a wordline is high, DIN held while the write driver is on, and the driver
  given the written data;
- the output latch opened only in reads and only after the replica trips;
- DOUT against gl_macro_model on every read, changing only in reads and at most once in a read,
  and low in sleep and from the wake until the first read;
- setup and hold of every register.

In `signoff sim signoff/gislatch.toml sequencer_bench --corner tt` the bench made 8,017 checks
and 75 reads with no failure. The smallest orderings were 0.457 ns fast and 1.248 ns low-power
(precharge off before the wordline), 0.552 and 1.444 ns (feedback open), 0.585 and 1.414 ns
(feedback closed), 0.703 and 5.339 ns (write driver released) and 0.783 and 5.557 ns (precharge
started). The run takes about 28 CPU-seconds, 1.3 s of it simulation and the rest the Verilator
build.

The bench has limits. It runs typical delays only, so corner margins stay with the transistor
benches (sequencer_tt, pin_timing, the macro benches). The low-power wordline fall takes the read
wordline's figure, because no level-shifter delay is characterised at tt and 0.8 V, so removing
the three extra tail delay cells of low-power mode is not caught here. The model's mode pin is
tied to fast mode, so in low-power cycles the model serves as the data reference only. VDDP is not
collapsed in sleep, and the sequencer is held in reset by iso_n instead. By the Liberty delays
precharge starts only about 0.08 ns after the write driver is released (a21o and buf_4 against
or4 and buf_8). The bench checks only that the two never overlap.

RTL mutants tried by hand outside the committed tests were all caught: le without the read
gating (301 failures), le without the replica (150) and the feedback taken from the undelayed
clock (38).

13.2 Reset test
---------------

The sequencer_reset command runs the same gate netlist in Icarus with the kit's Verilog cell
models (zero delay). With rst_n low it drives every input to X, toggles them and runs and stops
the clock, and then releases reset twice with known inputs. In `signoff sim
signoff/gislatch.toml sequencer_reset --corner tt` no output bit was X or Z in 5,005 samples,
in 1.8 CPU-seconds. A mutant with unreset DIN registers gave 16 unknown bits. Icarus prints 68
notices that it does not support ifnone with an edge-sensitive path in the cell models, and
compiles them.

13.3 Planted logic fault
------------------------

tests/faults/wordline_early_feedback.patch takes the low-power write wordline from fbo_int, the
undelayed feedback signal, in place of fbo_delayed. The loop gate then opens and closes only one
gate delay ahead of the write wordline, without the delay cell that the phase rules rely on.
Fast-mode writes are unchanged. In a copy of the tree the bench gave 22 failures (11 low-power
writes, each with an early rise and an early fall), and the fault fails sequencer_bench.

13.4 Flow
---------

gislatch/sequencer_flow.py runs the stock OpenROAD-flow-scripts Makefile on rtl/gl_sequencer.sv
with flow/gl_sequencer/config.mk, in the run folder, and reads three figures from its reports.
The block is timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty together
(CORNERS = slow fast) with a derate of 0.95 early and 1.05 late, at 100 MHz in fast mode. The kit
has no Liberty at 0.8 V, so low-power timing rests on the transistor benches. The constraints are
in flow/gl_sequencer/constraint.sdc and are given below.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Source
   * - Clock
     - 10 ns on clk, source latency 0.107 to 0.227 ns
     - CLK to gclk of the clock gate in gl_power (pin_timing bench, section 10)
   * - EN, WE, ADDR, DIN
     - arrive 0.070 to 0.220 ns after gclk, host hold 0.15 ns, setup at the pin 0.48 ns
     - gl_input tracking the clock gate (section 10)
   * - EN through the enable latch
     - setup at the pin 0.60 ns
     - gating check at access_gate, below
   * - row, dq
     - valid 0.85 ns after CLK
     - access budget, architecture section 5
   * - Phase outputs
     - settled 0.5 ns before the next CLK
     - 1 ns of precharge before the next edge
   * - rep
     - 0.6 ns to le_driver, 1.5 ns to pre_n_driver, no hold check
     - self-timed return, 0.45 ns from rep to le at ss_cold (section 11.4)
   * - rst_n
     - 1.0 ns to every register, no removal check
     - iso_n rises 2.48 ns before the first edge at tWAKE at ss and 85 C (wake_first bench)
   * - MODE
     - case analysis 1
     - static pin, fast mode timed
   * - access_gate
     - en_held stable from the rising to the falling edge of clk at the gate
     - gating check, which the timer does not infer

The tree builder put a root and a second root above its leaves, 0.38 ns at the slow corner, and
the hold window of 0.22 ns after gclk was lost. post_cts.tcl removes the two roots, so the clk
port drives four buf_8 leaves of 5 or 6 registers and the clock gate's A pin, 0.155 ns at the
slow corner. gclk drove all 24 sinks in the pin_timing bench, so the clock gate's latency there
covers this lighter load. Port buffers on row and dq cost 0.14 ns of their 0.85 ns and are left
out (BUFFER_PORTS_ARGS = -inputs). Hold repair inserted nothing at first, because en drove the
dont_touch enable latch from the port and a delay can only go behind a cell's output. A buf_1 now
stands between en and en_q alone, and hold is met without any delay buffer.

The gating check at access_gate failed by 0.097 ns at the slow corner with EN at the registers'
0.48 ns setup, because the enable latch takes 0.36 ns from D to Q in the slow Liberty, so en_held
would change after gclk had risen at the gate and cut ck_access short. EN therefore has its own
setup of 0.60 ns at the pin in fast mode, given in the datasheet, and the gating check is met by
0.02 ns at the slow corner (the routed database reread in OpenROAD without parasitics, by hand).
The Liberty corner is at 125 C against the 85 C of the specification, so this is pessimistic.
The pin_timing bench judges the registers only, so in low-power mode the enable latch path is not
timed, and the datasheet says so.

In `signoff sim signoff/gislatch.toml sequencer_flow --corner tt` the block routed with 0
violations. The worst setup slack is 0.000 ns at both corners, at enable_latch/D, where EN
borrows time through the transparent latch. OpenSTA counts a latch that borrows within its limit
as slack 0, so the figure meets its row but shows no margin, and the margins after it are the
gating check (0.02 ns slow) and the borrow limit. row and dq had 0.135 ns at the slow corner, the
input registers 0.07 ns. The worst hold slack is 0.179 ns (fast corner, access_gate/B), and
0.193 ns at the slow corner (enable_latch/D). The die is 99.4 x 99.4 um at 35% utilisation, with
80 cells besides fill and taps: 22 flip-flops, the enable latch, 26 buf_1 (22 port buffers, the en
buffer and 3 from setup repair), 5 buf_8 (four clock leaves and pre_n_driver), 5 buf_4 and 7
delay cells. The 15 cells that the RTL instantiates keep their types and sizes (dont_touch). The
run takes about 40 s of wall time and 50 CPU-seconds on two cores.

The SPICE netlist of the macro, cells/gl_sequencer.sp, is the synthesised netlist of
rtl/synth.tcl, in which gclk drives every register directly, without the flow's leaves, port
buffers and en buffer. `make check-generated` rebuilds it from the RTL in CI and fails when it
differs from the committed file.
