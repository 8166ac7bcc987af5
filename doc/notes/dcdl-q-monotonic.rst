dcdl_q monotonic at every corner
================================

Each fine bit of dcdl_q switches two loads through 0.22 um transmission
gates, one on the turn node of cell 0 (``bend0``, in the path at coarse 0)
and one on the return node of cell 1 (``ret1``, coarse 1 to 3). The
capacitor of a load is the drain junction of its hold device, the NMOS that
ties the capacitor node to vss while the switch is off, 0.74 um wide on
``bend0`` and 0.87 um on ``ret1``. The PMOS that pull the two loaded nodes
back up are 1.6 um (cell 0's turn gate) and 1.4 um (cell 1's return gate),
cell 0's return NMOS is 1 um and cell 2's return PMOS 0.7 um. The segment
has 192 transistors, 30 fewer than with a separate capacitor in each load.
All figures below are from the schematic with estimated wire loads.

1. Cause
--------

In the previous cell (``cells/dcdl_q_v3.sp`` up to commit 1fb7369) each load was a
0.3 um long PMOS capacitor with its n-well at vss. In ``benches/dcdl_q.sp``
the fine range was 97 to 100% of the coarse step at ss and 106 to 108% at
ff, so every coarse boundary at ff stepped back by 4.2 to 5.6 ps. Two more
problems showed once the segment was run as the lane runs it, in a strobe
train.

1.1 The capacitor against the corners
.....................................

Both loaded nodes fall on the rising edge that sets timing. No node that
rises on that edge is in the path at every code except the segment output,
whose loads slowed the tap edge and the clkbuf behind it
(dcdl-q-fine-range.rst), so the split between a rising and a falling node
that stage 1 uses was not open here. The trials below changed one thing at
a time in the previous cell and ran a copy of ``benches/dcdl_q.sp`` at codes
0, 15, 16, 31, 32, 47, 48 and 63 (runs ``build/dev/NAME-ff`` and ``-ss``).
The table gives the fine range of coarse positions 0 to 2 against their
coarse step.

.. list-table::
   :header-rows: 1

   * - Load
     - ff (%)
     - ss (%)
     - ff against ss
   * - PMOS capacitor, n-well at vss (previous cell, v0)
     - 105.7 to 107.8
     - 97.2 to 99.8
     - 1.08 to 1.10
   * - NMOS gate capacitor (v2)
     - 113.5 to 115.3
     - 99.3 to 101.2
     - 1.13 to 1.14
   * - PMOS capacitor, n-well at vdd (v3)
     - 109.8 to 112.9
     - 97.9 to 101.4
     - 1.11 to 1.12
   * - switch NMOS 0.3 um, PMOS 0.15 um (v4)
     - 106.8 to 109.3
     - 98.4 to 101.2
     - 1.08 to 1.10
   * - switch NMOS 0.15 um, PMOS 0.4 um (v6)
     - 116.7 to 120.0
     - 107.6 to 111.2
     - 1.08 to 1.10
   * - switch 0.4 um (v1)
     - 136.3 to 143.9
     - 126.9 to 134.2
     - 1.07 to 1.09
   * - NMOS drain junction, 1.5 and 1.9 um (v8)
     - 150.9 to 154.8
     - 148.9 to 149.9
     - 1.01 to 1.03
   * - PMOS drain junction, n-well at vdd (v9)
     - 140.3 to 144.3
     - 138.6 to 140.4
     - 1.01 to 1.03

Every MOS capacitor grew against the coarse step from ss to ff, the gate
capacitor most. The balance of the switch made no difference, and a wider
switch helped a little but raised the lowest delay at ss to 288.1 ps
against the 290 ps allowed. A reverse-biased junction shrinks with the
larger swing at ff, which offsets the rest.

1.2 The loaded nodes in a strobe train
......................................

``benches/dcdl_q.sp`` times one edge from the operating point, where every
node has settled. In a train at the lane's 1.25 ns period a loaded node has
half a period to rise again after it fell, and at ss it had not settled.
Each fall then started below vdd and took less time, by more at the higher
fine codes. With three pulses at static codes (the segment between its
neighbours as in the dcdl bench, run ``build/dev/v0s-ss``) the previous
cell's fine range at ss was 79.1, 82.8 and 91.6% of the coarse steps, and
the boundary steps 28.7, 26.4 and 12.0 ps. At code 0,15 the first edge
took 365.8 ps and the next ones 339.5 ps, while code 0,0 moved by 0.1 ps.

The first edge from rest also lengthens the odd coarse codes by 2 to 6 ps
against a train, so ``benches/dcdl_q.sp`` reads the step from coarse 1 to 2
short. In a train that step was about 7% longer than the others at tt,
because ``ret2`` rises into cell 1's wide return gate.

2. Fix
------

The separate capacitor is dropped and the hold device is widened, so that
its drain junction is the capacitor and the load keeps its hold. The switch
stays at 0.22 um, because its junctions on the loaded node are there at
every code and set the lowest delay. The PMOS that restore ``bend0`` and
``ret1`` were widened from 0.8 and 1 um to 1.6 and 1.4 um, and cell 2's
return PMOS from 0.6 to 0.7 um, which evens the coarse steps.

The wide turn PMOS also sped the falling edge. At code 0 it then ran 46 ps
ahead of the rising one at tt, 64 ps at ss and 31 ps at ff (runs
``build/dev/duty-final-tt``, ``-ss``, ``-ff``), which would shorten the
high time by four times as much over the four segments. Cell 0's return
NMOS was cut from 1.5 to 1 um to slow the falling output. At 0.8 um the
falling edge ran 28 to 52 ps behind, and the later fall of each segment
output shortened the next segment's settling time, so the boundary steps
at ss rose to 14.7 to 20.3 ps (``build/dev/w6-ss``). At 1 um the turn-node
junctions were widened from 0.69 to 0.74 um to make up coarse position 0.

The table gives the fine range against the coarse step in a train at
static codes (three pulses, the third timed) for the previous cell (run
``build/dev/v0s-ss``), the junction loads alone (``build/dev/w1-tt``,
``-ss``, with cell 2's PMOS at 0.8 um), the cell with the wide pull-ups and
the 1.5 um return NMOS (``build/dev/w5b-tt``, ``-ss``, ``-ff``) and the
final cell (``build/dev/w7-ss``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Previous cell (%)
     - Junctions only (%)
     - Wide pull-ups (%)
     - Final cell (%)
   * - tt
     - (not run)
     - 90.9 to 92.2
     - 90.2 to 94.4
     - (see section 4)
   * - ss
     - 79.1 to 91.6
     - 74.6 to 85.0
     - 91.8 to 93.8
     - 90.9 to 92.4
   * - ff
     - (not run)
     - (not run)
     - 93.6 to 97.7
     - (see section 4)

With the wide pull-ups the first edge from rest and the edges of a train
differ by 0.6 ps or less at even coarse codes and fine 15. At odd coarse
codes the first edge is still 1.7 ps (ff) to 6.3 ps (ss) slower, so
``benches/dcdl_q.sp`` reads the boundary after coarse 1 low. In the
previous cell at ss the first edge at fine 15 was 9.9 to 29.5 ps slower at
every coarse code.

At code 0 of the final cell the rising and falling edges take 182.0 and
184.1 ps at tt, 257.2 and 261.8 ps at ss and 130.9 and 135.0 ps at ff (runs
``build/dev/duty-w7-tt``, ``-ss``, ``-ff``, the segment bench's circuit
with a 1 ns input pulse), against 178.9 and 187.1 ps at tt for the previous
cell.

3. Segment rows of the dcdl bench
---------------------------------

The dcdl bench now runs one segment between the two that drive and load it
in the strobe path, each tap with its clkbuf, over all 64 codes
(``rx/dcdl_segment.py``). One deck holds one coarse code and steps the fine
code of all three segments up by one load a strobe period, as the lane
keeps its segments within a code of each other. Each segment switches its
loads a quarter period after the fall of its own loaded node, from the
arrivals measured at the coarse code below (a static run at code 0 for the
first deck). The first pulse of a deck is a spare, and the last code is
measured twice and takes the second edge, so that every coarse boundary
step compares two settled codes. The two edges must agree within 1 ps. At
ss the first edge after a change read 0.42 to 0.51 ps short of the next
one (run ``build/signoff/dcdl-ss`` before this rule), so the steps inside a
deck carry that much error at most. The bench prints
``segment_max_step_ps`` and ``segment_least_step_ps`` for the
segment_fine_step and segment_monotonic rows, and fails when a code was
not run, the delay does not rise from the first code to the last, or a
fine range is under a quarter of its coarse step.

The fine codes come from B sources, because a PWL source's points are
breakpoints, which cost about a tenth of the time steps. Each source ends on
a flat segment, because the pwl of a B source goes on along its last one
(57 V at 2 ns in a test deck). A 20 ps step ceiling moved the repeated code
by 1.09 ps at ff, so the decks keep 10 ps.

4. Results
----------

The table gives the dcdl bench of the final cell at each corner
(``signoff sim signoff/rx.toml dcdl --corner CORNER --out
build/signoff/dcdl-CORNER``, commit ac6a790). The stage 1 rows are those of
the same runs, and the CPU time is that of the whole bench, with the
segment sweep's share beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - segment_max_step_ps
     - segment_least_step_ps
     - Fine range against coarse step (%)
     - fine_step, monotonic, range (ps)
     - CPU (s)
   * - tt
     - 11.27
     - 5.80
     - 89.2 to 94.1
     - 8.62, 0.99, 3556.9
     - 283.1 (segment 110.2)
   * - ss
     - 13.31
     - 8.06
     - 90.9 to 92.4
     - 14.25, 5.53, 5076.5
     - 290.7 (segment 100.8)
   * - ff
     - 5.68
     - 1.76
     - 92.4 to 97.5
     - 5.80, 2.14, 2552.8
     - 311.2 (segment 120.9)

The segment sweep adds 101 to 121 CPU s a corner to the dcdl bench, more
than the 90 s aimed at, because its three segments run 72 pulses at a
10 ps step ceiling. The fault's run replaces a model bench at ff, and the
two runs of the faults check took 204 CPU s in place of 482 s.

``benches/dcdl_q.sp`` still times the first edge from rest at every code.
Its figures for the RV-2 row are below (``signoff sim crossed/crossed.toml
dcdl_q --corner CORNER --samples 0 --out build/signoff/q-CORNER``). Its
least step comes from the boundary after coarse 1, which the first edge
reads 2 to 6 ps low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest code (ps)
     - Highest code (ps)
     - Largest step (ps)
     - Least step (ps)
   * - tt
     - 182.0
     - 579.9
     - 11.48
     - 0.07
   * - ss
     - 257.2
     - 827.8
     - 14.14
     - -0.47
   * - ff
     - 130.9
     - 418.2
     - 5.37
     - -2.13

The plan asks for 205 ps or less at the lowest code at tt, 290 ps or less
at ss and 340 ps or more at the highest code at ff.

5. Fault
--------

The fault ``dcdl_q_short_fine_caps`` now draws the hold devices at the
minimum width (0.15 um), and runs the segment sweep alone at tt
(``python -m rx.dcdl_segment``) in place of the model bench at ff.

The fault's command was run once on a clean copy of commit ac6a790 and once
on a patched copy (``build/fault-clean`` and ``build/fault-patched``). The
clean run gave 11.27 ps and exited 0 after 102 CPU s. The patched run gave
46.35 ps and printed "ps of segment_fine_step" after 102 CPU s.
