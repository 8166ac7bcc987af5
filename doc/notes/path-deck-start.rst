Start of the strobe path deck
=============================

1. Cause
--------

The path deck of the fits (``path_deck`` in ``rx/fits.py``) found its
operating point by dynamic gmin stepping, with the fallbacks of
``OP_FALLBACKS``, over the whole deck: the bench DRAM drivers, both strobe
channels, the pads and about 1,500 transistors. On channels of the channel's
own form other than the sign-off one, with a longer ladder or with a lossless
line section added at the pad, design review finding RC-11 reports that this
start stopped at the first time point ("timestep too small" at the ESD diode
of a pad, with NaN node voltages), also with gmin stepping, so the lane could
not run. The lane deck itself starts from ``uic`` and was not affected.

The start depends on the whole matrix, so a change of the channel can move
it anywhere. Scratch runs of the old path deck at tt on the present cells
(schematic) did start on ladders of 21 to 40 sections and on lines of 10 to
80 ps and 30 to 60 ohm at the pad, so that stop was not seen again here. Two
other failures were seen in the same runs:

- On a ladder of 40 sections the front deck, which keeps its operating point
  start, ran, but its gate never passed the strobe edge at any of its three
  conditions. This is its stimulus, not its start: a single strobe pulse
  from a long preamble level raised the pad differential to only 91 mV
  through that channel, and the receiver gave a 120 ps runt. The gate's
  state at the start was open, and starting it closed (``.ic``) gave the
  same result, and on the sign-off channel the same figures to 0.001 ps.
- A 5 ps line at the pad, half the path deck's step ceiling, stopped at
  4.7 ns with "timestep too small" at the pad's ESD diode, from either
  start. The channel's form puts its lossless delay behind the ladder, with
  a delay well above the step ceiling, and the boards here keep to that.

2. Fix
------

The path deck now starts from ``uic``, as the lane deck does, after an idle
lead-in of 3 ns (was 0.6 ns) with both strobe legs low. With the legs low no
current flows in the channels, so every channel node and line starts at its
DC level of zero, whatever the channel. The gate starts closed
(``.ic v(gate_open)=0``) and opens during the lead-in, because it is armed
from the start.

Against the operating point start on the sign-off channel at tt, the figures
of the deck moved by the amounts in the table below (scratch run of the old
deck against the path deck of run ``build/signoff/lane-tt``, tree of
7117fab). Lead-ins of 2, 3 and 5 ns gave every figure within 0.02 ps of each
other, so the rest is the changed step sequence, well inside the deck's 1 ps
accuracy at its 10 ps step ceiling (doc/notes/model-fits.rst).

=====================  =======  =======  ======
Figure (ps)            Before   After    Change
=====================  =======  =======  ======
receiver and gate      344.186  344.172  -0.013
line at 4/15           820.642  820.736  +0.094
PD1 clock buffer       137.464  137.523  +0.059
tap clock buffer       139.482  139.452  -0.030
segment a              171.513  171.572  +0.059
segment b              267.413  267.426  +0.013
segment c              372.711  372.713  +0.002
segment d              497.480  497.535  +0.055
=====================  =======  =======  ======

The lane at tt on the sign-off board trained the same codes as before and
gave the same figures (doc/lane_board.rst).

The front deck keeps its operating point start, which found its operating
point by source stepping on every channel tried, the two other boards of
doc/lane_board.rst included. Its complement leg sits at the preamble level
from the start, so its channel carries a DC current and has no start at
zero. A front deck from ``uic`` with both legs low and the complement raised
2.7 ns ahead of the edge moved the receiver and gate by -11 ps and segment b
by -2.4 ps at tt (scratch runs, schematic). The skin-effect tail of the
complement's channel, which settles over several nanoseconds, explains part
of the receiver's move at most, and the segments' move is not explained, so
that start needs its own study before it can replace the present one.

3. CPU time
-----------

The path deck alone was run from its old and its new start on the sign-off
channel (scratch decks, schematic, the fits' own options). The CPU time in
seconds is given below. The old start at ss failed its gmin stepping and
found its operating point only with the fallback options.

======  =========  =========
Corner  Old start  New start
======  =========  =========
tt      35.8       38.4
ss      110.2      38.4
======  =========  =========

The old runs were made from 19:58 to 20:03 UTC and the new ones from 21:01 to
21:03 UTC on 21 December 2026, on a machine shared with other work. The new
deck's transient is 2.4 ns longer and it has no operating point, so the
fits cost about 3 s more at tt and about 72 s less at ss. At ss the path
deck's figures moved by at most 0.23 ps (the line at 4/15) against the old
start.
