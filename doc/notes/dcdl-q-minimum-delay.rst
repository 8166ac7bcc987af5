dcdl_q minimum delay at the slow corner
=======================================

Stage 2 locks four equal dcdl_q segments to one strobe period, searching up
from the lowest code. With the first segment the four took 1,430 ps at their
lowest code at the slow corner, against the 1,250 ps period, so stage 2 had
no lock point and the lane stopped before its transistor run. At the typical
corner the four took 1,009 ps, which left no lock point at 2.0 Gb/s (a
1,000 ps period).

1. Cause
--------

The fixed path of the first segment was four gates: the turn and return gates
of cell 0 and the two inverters of an output tail that carried the fine loads
(8 on the return node, 7 on the first inverter output). In a three-segment
run at tt (one segment measured between two equal ones, each tap loaded by a
clkbuf, gear integration with a 2 ps ceiling) the rising edge took 43 ps in the
turn gate, 76 ps in the return gate, 78 ps in the first tail inverter and
55 ps in the second, 252 ps in all. Both loaded nodes were slow even with every
fine load off, because each carried the drains of its transmission gates and
the next stage, and the tail added two gates that only buffered them.

2. Fix
------

The tail is removed. Cell 0 returns straight onto the segment output, and the
15 fine loads sit on that node, so the fixed path is two gates. Cell 0 is
sized for the output load (the next segment, a clkbuf and the fine loads),
while cells 1 to 3 stay small because they only set the coarse step. The
falling edge is kept within about 10 ps of the rising one at code 0, so the
duty cycle survives four segments.

Two details set the fine range against the coarse step over the corners.
With a narrow switch (0.3 um) the fine range fell about 6% further behind the
coarse step at ss than at ff, and it was the switch resistance that moved, not
the capacitor. The transmission gate is therefore 0.55 um wide. The capacitor
is a PMOS with its n-well at vss, whose value over the lower half of the swing
is a few percent higher at ss than at ff and partly offsets the rest. The
fine range of coarse position 0 is also about 8% larger than that of the
others, because the turn gate of cell 0 feels the slower input edge of a
fully loaded previous segment more than the forward gate does. The capacitors
are sized so that this range still ends below the first coarse step at ff.
A first sizing with 0.82 um capacitors stepped back by 0.3 ps at the first
coarse boundary at ss, and the capacitors were narrowed to 0.65 um.

3. Results
----------

The segment has 147 transistors (151 before). The table below gives the
delay of one segment with its real loads from ``benches/dcdl_q.sp``, run by
``signoff sim`` at each corner with a development configuration that adds
the bench to ``signoff/rx.toml``, on the schematic with estimated wire loads. The plan asks for 290 ps or less at the lowest code at
ss, 205 ps or less at tt, and 340 ps or more at the highest code at ff.

=======  ===========  ============  ===========  ==========  ==========
Corner   Lowest code  Highest code  Fine step    Worst step  Least step
         (ps)         (ps)          (ps)         (ps)        (ps)
=======  ===========  ============  ===========  ==========  ==========
tt       187.8        594.5         6.1 to 6.7   13.7        5.5
ss       265.3        844.0         8.5 to 9.3   24.1        8.4
ff       132.9        424.0         4.4 to 4.8   10.3        4.3
=======  ===========  ============  ===========  ==========  ==========

The delay rises at every one of the 64 codes at all three corners, and the
largest steps are at the coarse boundaries. The fine range of coarse position
0 is the largest, so the first boundary sets the margin at ff, where the step
from code 15 to 16 is 5.3 ps. At ss the fine range is a few percent smaller
against the coarse step than at ff, so the boundaries after positions 1 and 2
take steps of 24.1 ps (code 31 to 32) and 20.8 ps (code 47 to 48), about
three fine steps.

4. Stage 2 lock
---------------

The stage 2 search of the lane (``lock_stage2`` in ``rx/lane.py``, four
segments with their clkbufs and pd2 at the lane's tolerances, one deck at a
time) was run alone with the new segment. At ss and 1.6 Gb/s the four
segments take 981.7 ps at code 0, and the search locks at code 9 with
1,241.6 ps against the 1,250 ps period (3 runs, 42 CPU s). At tt and
2.0 Gb/s it locks at code 14 with 1,005.4 ps against the 1,000 ps period
(4 runs, 50 CPU s). The whole lane was not run with the new segment.
