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

3. Run times
============

The CPU time of every ngspice run is printed at the end of CI by tools/run_times.py. The macro
benches have not yet run to completion, so no run time is recorded here yet.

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
