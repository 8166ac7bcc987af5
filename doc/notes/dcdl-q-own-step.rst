Stage 2 segment step with one segment moving
============================================

1. Design
---------

Each stage 2 segment (dcdl_q) has four NAND coarse cells and 15 fine bits,
each bit switching a hold-device junction onto the turn node of cell 0
(``bend0``, coarse 0) and onto the return node of cell 1 (``ret1``, coarse 1
to 3). Cell 0's return gate now drives a two-inverter output buffer
(``ret0``, ``outb``, ``out``), so the loaded nodes never drive the tap. Cell
0 takes the segment input at the foot of its turn gate's stack. The segment
has 196 transistors. All figures below are from the schematic with
estimated wire loads.

2. Cause
--------

The loop of stage 2 moves one segment at a time, and segment a is driven by
the stage 1 line's output stage, not by a segment. In the previous cell the
loaded nodes were the inputs of cell 0's return gate, which drove the tap, so
the tap edge slowed as fine loads were added and sharpened again at each
coarse boundary. The next stage's delay then fell by about as much as the
segment's own boundary step exceeded the fine step. The dcdl bench moved
segments a, b and c together and read b, so the two cancelled in its figure.

The bench now moves one segment at a time in stage 2 as the lane places it
(section 4). On the previous cell at ss (commit f116db6, ``python -m
rx.dcdl_segment --corner ss --segments abc``, run ``build/fault-ss-old``) it
gave a largest own-delay step of 24.63 ps for segment a, 21.72 ps for b and
21.83 ps for c, all at coarse boundaries, with the profile check at 0.51 ps.
Segment b's own delay moved by up to 9.3 ps when a crossed a boundary.

3. Attempts
-----------

Each attempt was run on a copy of the lane's stage 2 at static codes in a
six-pulse strobe train, with one segment at the codes either side of a
boundary and the others at code 8.

1. Output buffer after cell 0's return gate, no other change: the next
   segment moved by less than 0.1 ps, but the fine range fell to 72% of the
   coarse step at ss (boundary steps 37 to 39 ps), and b's delay at code 0
   rose from 242 to 308 ps at ss.
2. Buffer with cell 0 resized (return gate 0.7/0.9 um, minimum-width select
   pull-ups), 0.15 um switches and junctions of 1.11 and 1.31 um: segment a
   stepped 4.2 to 12.7 ps over tt, ss and ff, and 15.5 ps at ss_cold against
   30.3 ps before. Segments b, c and d, whose input comes from a segment's
   buffer, stepped 16.8 ps at tt and 21.6 ps at ss from code 15 to 16,
   because the coarse 0 path through the turn gate gained more from their
   sharper input edge than the coarse 1 path did.
3. Cell 0's turn gate takes the input at the foot of its stack, cell 0's
   forward pull-up is 1.4 um so that fwd1 rises early on the falling edge,
   and cells 1 and 3 take small turn pull-up changes: a and b differ by 1.2 ps
   at most at code 15 to 16, and the falling own delay at code 16 fell from
   about 45 ps above the rising one to 1 to 15 ps.

The third attempt is the cell. Moving the input to the foot of the stack in
all four cells shortened the first boundary alike, but lengthened the later
coarse steps at ss (31 to 32 at 18.3 ps). Wider junctions, wider or narrower
switches and PMOS-only switches left the spread of the fine range against
the coarse step over the corners where it was.

4. Bench
--------

``rx/dcdl_segment.py`` builds the stage 1 line (cut after its first two
cells) driven through the gate's output AND, PD1's clock buffer and pd2's
clock on dqs_edge, the four segments, clkbuf_deser on taps a and c, clock
buffers on taps b and d, and pd2's data input on tap d. A probe pulse times
the code changes. Each segment then moves over its codes in an 800 MHz
strobe train with the others held, fine bits switching in the middle of the
loaded node's low half and coarse changes making the new cell before
breaking the old one.

Segment b moves through every code of coarse 0 and 1. The others move
through the ends of each coarse code and the middles of coarse 0 and 1,
segment a also through those of coarse 2 and 3, and b through the middles of
coarse 2 and 3. A code that was not run takes b's profile of its loaded node,
scaled to the segment's own fine range, and every measured middle must agree
with it within 1 ps. The first edge after the start and after a coarse change
takes a spare pulse, because it ran 3 ps slow at tt.

pd2 samples tap_d on every rising dqs_edge, and its input pair leaves tap_d's
load with a memory of its last decision. With pd2 on tap_d, d's own delay at
ss moved by 6.6 ps between the first and the second edge of a code, and by
0.0 ps with pd2's input tied off. Segment d is therefore read on the second
edge of every code, one coarse code a deck, with the others held where tap_d
rises while pd2 is precharged and falls after it has decided, at least 100 ps
from every edge of dqs_edge by the probe's estimate. The bench checks that
distance on every pulse it reads and fails below 50 ps. It also fails when a
code was not run, the delay does not rise from the first code to the last,
a fine range is under a quarter of its coarse step, the last code of a deck
moves by more than 1 ps on its repeat, or a profile check is missed.

5. Results
----------

The table gives the bench on the present cell (``python -m rx.dcdl_segment
--corner CORNER`` on commit e3136ad, runs ``build/segq3-tt``, ``-ss`` and
``-ff``). Steps are in ps, each segment moving alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step, a, b, c, d
     - Least step, a, b, c, d
     - Profile check
     - CPU (s)
   * - tt
     - 9.80, 10.75, 10.77, 10.85
     - 5.45, 5.85, 5.85, 5.88
     - 0.63
     - 482
   * - ss
     - 14.79, 14.60, 14.37, 14.95
     - 8.08, 8.06, 8.07, 7.87
     - 0.73
     - 490
   * - ff
     - 5.33, 5.72, 5.82, 5.50
     - 2.47, 2.01, 2.21, 2.18
     - 0.40
     - 483

The clean-clone CI run of 50c39fa gave the same figures at tt, ss and ff,
and its lanes carried PRBS7 with no error at tt, ss, ff and at 2.0 Gb/s at
tt. At the crossed corners (``make crossed CROSSED_BENCH=dcdl,dcdl_q`` on
3606c0a, runs ``build/crossed-q3``) segment a steps 14.19 ps at most at
ss_cold and b, c and d 15.19 to 15.43 ps, and at ff_hot_low the bench stops
on its settle check (signoff/pending, crossed_segment_ss_cold and
crossed_segment_ff_hot_low).

The next segment moves by 0.36 ps at most when a segment crosses a boundary,
and clk_e and clk_o step by at least 5.91, 8.22 and 2.13 ps at tt, ss and
ff. A copy of the deck at static codes (runs ``build/mend3/k1_*`` and
``final_*``) gave b 272.9 ps at code 0 at ss and 192.6 ps at tt with all
four segments at code 0, a at code 63 440.8 ps at ff, and every boundary
step at 1.37 ps or more at ff_hot_low. The earlier cell of the second attempt met the rows
with less margin at ss (12.87 ps at most, runs ``build/segq2-*``) but took
284.9 ps at code 0 at ss.

The bench runs the probe and 105 pulses of the whole stage 2 a corner, 490
to 510 CPU s in the CI run of 50c39fa against about 175 s for the sweep of
segment b that it replaces (signoff/pending, ci_cpu). The fault
dcdl_q_short_fine_caps runs segment a alone at tt, boundaries only: in that
run its largest boundary step was 9.80 ps clean and 65.36 ps patched, 76 and
79 CPU s.

6. Model
--------

With the buffered cell the model bench first missed row tracking at ss
(58.6 ps on the ramp with 25% reads, run ``build/chk-model-ss``). The fits
timed the segment on the first strobe edge from rest, which ran 8 to 9 ps
slow at coarse 0 and 3, and took coarse 1 and 2 from the path deck's strobe
train, so the table's first coarse step at ss was 114.9 ps against 124.0 ps
for the next. The fine table was stretched to a check at code 1,15 that also
timed the first edge from rest, and came out at 97 to 102% of the coarse
step, where the dcdl bench gives 90 to 97% (92 to 97% at ff).

rx/fits.py now times the front deck and the checks on the second of two
strobe edges. The coarse table comes from the front deck's chain alone
(steps within 2% of each other at tt, ss and ff, as in the dcdl bench). Each
checked segment loads one at the next coarse code, as in that chain, and
coarse 0, whose loads sit on the turn node, takes the fine deck's table
stretched to a check at code 0,15, while coarse 1 to 3 take it stretched to
the check at code 1,15.

7. Open
-------

Row tracking is missed at ss. ``signoff sim signoff/rx.toml model`` on
commit e3136ad gave 32.15 ps at tt and 35.86 ps at ff, and at ss 44.1 ps on
the ramp with 25% reads and 41.1 ps on the 100% read stream, with the
settled grid at 33.5 ps and the reverse ramp at 37.7 ps (runs
``build/chk9-model-*``). The cell before the buffer (commit 1fb7369), fitted
by the present model code (that cell in a checkout of commit 3606c0a, run
``build/old-model-ss``), misses the row at ss too: 47.0 ps on the reverse
ramp, and 36.7, 38.2 and 39.3 ps on the 25% ramp, the stream ramp and the
grid. Its 39.53 ps in the clean-clone run of c94ea3f came from fits that
timed the segments on the first strobe edge from rest (section 6).

In the 25% ramp on the present cell the worst sample, odd at +44.1 ps, falls
at 1.173 V and 61.7 C with stage 2 at base code 8, above the code floor, and
every vote of the ramp was fresh and taken by both stages (trace of the case
on the fit of ``build/chk9-model-ss``, run ``build/exp/base``). With the
segments' drift with supply and temperature halved or set to zero in copies
of that fit, the same case gives 41.4 and 30.3 ps (runs ``build/exp/halfseg``
and ``build/exp/noseg``), so the segments' drift sets most of the loss.

Three cuts of the fixed delay were tried: the first and second attempts of
section 3, and the wider return gate and buffer of the present cell. The
larger cuts broke the boundary steps, because speeding the turn node also
weakens the fine loads on it. Row tracking stays in ``signoff/pending`` at
44.1 ps. Holding it at ss needs the logic to take up the segments' drift,
which is not made here.
