=========================================
Read Receiver Blocks at Crossed Corners
=========================================

1. Corners
==========

The locked sign-off corners pair slow devices with the low supply and the hot
end, and fast devices with the high supply and the cold end, each with its own
passive corner. The receiver must work at any process and passive corner from
1.14 to 1.26 V and from -40 to 105 C, so the block benches are also run at
four crossings that the locked corners leave out. They are listed below. The
passive corner sets the kit's res, cap and hbt libraries together.

==========  =======  ======  ===========  ========
Name        Devices  Supply  Temperature  Passives
==========  =======  ======  ===========  ========
ss_cold     ss       1.14 V  -40 C        wcs
ff_hot_low  ff       1.14 V  105 C        bcs
tt_wcs      tt       1.20 V  27 C         wcs
tt_bcs      tt       1.20 V  27 C         bcs
==========  =======  ======  ===========  ========

VDDQ follows the supply (0.57 V at 1.14 V, 0.6 V at 1.2 V) and the rate is
1.6 Gb/s at every crossing.

2. Runs
=======

The crossings are the four [[corner]] entries of ``crossed/crossed.toml``,
which includes ``signoff/rx.toml`` and adds the block benches that the
receiver configuration does not list. ``signoff validate`` accepts the added
corners, and ``signoff sim`` runs a bench at any of them by name. The file is
kept outside ``signoff/``, so CI never runs it.

``make crossed`` (``crossed/crossed.mk``) runs each block's shortest bench
once at each crossing, with ``--samples 0`` and at most two runs at a time,
in ``build/crossed/BENCH-CORNER``. It writes the printed figures and the
result of every run to ``build/crossed/table.md``. ``CROSSED_COMMIT=REV`` runs
the committed tree of one commit, exported to ``build/crossed/tree``, in
place of the working tree. The benches are listed below.

========  ==========================
Block     Bench
========  ==========================
dqs_rx    ``benches/dqs_rx.sp``
dqs_gate  ``benches/dqs_gate.sp``
dcdl      ``rx/dcdl_bench.py``
dcdl_q    ``benches/dcdl_q.sp``
dcdl_edge ``benches/dcdl_edge.sp``
clkbuf    ``benches/clkbuf.sp``
pd2       ``benches/pd2.sp``
deser     ``benches/deser.sp``
sampler   ``benches/sampler.sp``
offset    ``benches/offset.sp``
========  ==========================

A run passes when the bench ran to its end with a value for every figure it
prints, when every row of the specification on its figures is met, and when
its own checks hold. The rows on these benches are residual offset, trim
range, fine step, monotonicity and range. The residual offset row is judged
on the nominal run, because its 30-sample mismatch run is left out. The
checks are given in the table below.

========  ==============================================================
Bench     Check
========  ==============================================================
dqs_rx    idle output below half the supply
dqs_gate  11, 19 and 11 gated edges in the three reads, no pulse under
          400 ps
dcdl_q    four segments at the lowest code within one strobe period
          (1,250 ps), and at the highest code beyond it
dcdl_edge 10 edges into the line and none lost while all fifteen fine
          bits step nine times
deser     four words, none wrong or missing
sampler   no wrong decision in either slicer
========  ==============================================================

A run fails when a figure misses, and it is an error when the bench gave no
figures (an ngspice error, a bench's own error exit or a time-out). Only
errors and stopped runs make ``make crossed`` fail.

Every figure below comes from the schematic. The runs were made on
21 December 2026 between 04:04 and 04:45 UTC, each on the tree of one commit
exported with ``CROSSED_COMMIT``. Commit b0b2e3b served dqs_rx, dqs_gate,
pd2, deser, sampler and offset, and commit 927d201 served dcdl and dcdl_q.
The clkbuf figures come from a later run, named in section 3.5. No bench, cell, script or RTL file that these runs use differs
between the two commits, and 927d201 holds the cells as committed at 04:25.

The delay lines were run again on the cells of commit e5edb84, whose
segment has junction fine loads (doc/notes/dcdl-q-monotonic.rst) and whose
stage 1 fine capacitors have the kit's sizes, with the dcdl_edge bench added.
Those runs were made on 21 December 2026 from 22:22 to 22:42 UTC with
``make crossed CROSSED_BENCH=dcdl,dcdl_q,dcdl_edge`` (runs
``build/crossed-final``), and sections 3.3, 3.4 and 3.5 give their figures.
The dcdl and dcdl_q benches were run again on the tree of commit 3606c0a,
whose dcdl_q has the output buffer of commit e3136ad and whose dcdl bench
moves each stage 2 segment alone in a strobe train as the lane places it
(doc/notes/dcdl-q-own-step.rst), on 23 December 2026 from 04:11 to 04:50
UTC with ``make crossed CROSSED_BENCH=dcdl,dcdl_q`` (runs
``build/crossed-q3``). Sections 3.3 and 3.4 give their figures.

An earlier dcdl run at ss_cold was made from 09:01 to 09:11 UTC on the tree
of commit b928063 (run ``build/h4-crossed/dcdl-ss_cold``). Its fine loads hold
their capacitor nodes at vss while off, and its ret0 capacitors are resized,
as the note on the delay-line operating point at ss_cold describes. The dcdl
figures at ff_hot_low and tt_wcs come from the line of 927d201, before that
change.

3. Results
==========

3.1 Strobe receiver
-------------------

The dqs_rx bench drives both strobe legs at pad level (0 to 360 mV, 150 ps
edges, 40 ohm and 200 fF a leg) into the receiver, loaded by the strobe gate.
Its figures at each crossing are given below.

==================================  ========  ==========  =======  =======
Figure                               ss_cold  ff_hot_low   tt_wcs   tt_bcs
==================================  ========  ==========  =======  =======
delay, pad crossing to output (ps)     212.9       190.3    189.5    185.3
duty cycle at the gate input (%)       52.10       50.59    50.87    50.76
output with the strobe idle (V)     0.000326      0.0252  0.00445  0.00558
supply current (uA)                    389.6       515.3    490.9    514.7
result                                  pass        pass     pass     pass
==================================  ========  ==========  =======  =======

3.2 Strobe gate
---------------

The dqs_gate bench passes an isolated read, a seamless pair and a second
isolated read with len = 10 through dqs_rx into the gate. The table below
gives the gated edges of each read and the gate's timing.

=================================  =======  ==========  ======  ======
Figure                             ss_cold  ff_hot_low  tt_wcs  tt_bcs
=================================  =======  ==========  ======  ======
gated edges, first isolated read        11          11      11      11
gated edges, seamless pair              19          19      19      19
gated edges, second isolated read       11          11      11      11
shortest gated pulse (ps)            659.2       635.8   641.3   639.9
pulses under 400 ps                      0           0       0       0
arm to open (ps)                     493.6       327.9   365.1   365.4
last gated fall to open fall (ps)    57.06       31.31   35.93   35.40
supply current (uA)                  72.98       78.77   79.35   79.31
result                                pass        pass    pass    pass
=================================  =======  ==========  ======  ======

3.3 Delay line, stage 1 and the segment in a train
--------------------------------------------------

The dcdl bench measures the coarse codes at fine code 0 and the fine profile
of one coarse code, builds all 512 delays from them, and checks many codes
directly. It then moves each segment of stage 2 over its codes in a strobe
train with the other three held. The ranges and steps are held to the rows
of the specification (range at least 700 ps, every step above 0 and at most
15 ps, in both stages), as the table below shows.

========================================  =========  ==========  =========  =========
Figure                                    ss_cold    ff_hot_low  tt_wcs     tt_bcs
========================================  =========  ==========  =========  =========
range, first to last code (ps)            4,989                  3,557      3,557
largest step (ps)                         13.26                  8.74       8.74
smallest step (ps)                        7.14                   0.561      0.561
largest coarse boundary step (ps)         12.33                  3.54       3.54
delay at the first code (ps)              337.7                  245.2      245.2
delay at the last code (ps)               5,327                  3,803      3,803
largest direct code against the sum (ps)  1.54                   0.480      0.480
segment, largest step (ps)                15.43                  10.85      10.85
segment a, largest step (ps)              14.19                  9.80       9.80
segment, smallest step (ps)               8.14                   5.45       5.45
segment, fine range against coarse step   0.89-0.94              0.90-0.94  0.90-0.94
segment b delay, code 0 to 63 (ps)        261-819                193-591    193-591
result                                    fail       error       pass       pass
========================================  =========  ==========  =========  =========

At ss_cold segments b, c and d step 15.19, 15.32 and 15.43 ps at most, over
the 15 ps, and segment a 14.19 ps, against 30.3 ps before the output buffer.
At ff_hot_low the bench stopped on its own settle check: segment a at code
63 moved 1.29 ps on its repeat against the bench's 1 ps, so the run gave no
figures. The first edge after the deck's jump of seven codes comes short,
as doc/notes/dcdl-q-settle-ff-hot-low.rst shows. Both stand in ``signoff/pending`` (crossed_segment_ss_cold and
crossed_segment_ff_hot_low).

3.4 Delay line, stage 2 segment from rest
-----------------------------------------

The dcdl_q bench steps one segment through its 64 codes, between two equal
segments and with a clkbuf on its tap, timing the first edge from rest.
Stage 2 has a lock point only when four segments at code 0 fit in one strobe
period (1,250 ps) and four at code 63 reach past it. The figures are given
below.

=============================  =======  ==========  =======  =======
Figure                         ss_cold  ff_hot_low   tt_wcs   tt_bcs
=============================  =======  ==========  =======  =======
segment delay at code 0 (ps)     272.4       183.0    199.3    199.3
segment delay at code 63 (ps)    832.2       550.8    597.6    597.6
largest step (ps)                17.10        6.36    11.21    11.21
smallest step (ps)                2.31       -0.17     2.65     2.65
codes run                           64          64       64       64
result                            pass        pass     pass     pass
=============================  =======  ==========  =======  =======

The first edge from rest is slower than an edge in a train at some coarse
codes, so this bench steps back at a boundary at ff_hot_low where the train
does not (signoff/pending, segment_first_edge). No row is judged on it.

3.5 Edges across fine-code steps
--------------------------------

The dcdl_edge bench passes ten strobe periods through the gate's AND into
the whole line at coarse cell 4, with its clkbuf and a dcdl_q segment as
loads, while all fifteen fine bits step nine times at instants spread over
the output tail. It entered 10 edges and lost none at every crossing.

3.6 Clock buffer
----------------

The clkbuf bench drives the line output and taps a and c as a segment's
return gate drives its tap. PD1's clkbuf, clkbuf_deser on the two taps, PD1,
a data sampler at the lane's pad swing and one deserialiser are placed
behind them. The skews are those of the buffers alone, and the hold figures
give the time from a deserialiser register's clock to the change of the
slicer output it takes. These runs were made with ``signoff sim
crossed/crossed.toml clkbuf --corner CORNER`` on commit 61af754, after the
runs of section 2, and their figures are given below.

=====================================  =======  ==========  ======  ======
Figure                                 ss_cold  ff_hot_low  tt_wcs  tt_bcs
=====================================  =======  ==========  ======  ======
clk_e less clk_pd1 (ps)                   0.11        0.08    0.09    0.09
clk_o less clk_e (ps)                     0.01        0.00    0.00    0.00
PD1 clkbuf delay (ps)                    172.9       118.3   128.1   128.1
deserialiser clock after clk_e (ps)      132.5        93.7   100.5   100.5
hold, even register (ps)                 528.4       299.6   362.6   347.0
hold, odd register (ps)                  310.3       165.6   209.6   194.7
deserialiser clock supply (uA)             981        1091    1068    1068
result                                    pass        pass    pass    pass
=====================================  =======  ==========  ======  ======

3.7 Stage 2 phase detector
--------------------------

The pd2 bench measures clock to q with d well ahead of the clock, and finds
the decision instant of a rising and of a falling d edge by bisection of its
skew to the clock. A positive instant means that a d edge up to that much
after the clock edge is still taken. The figures are given below.

================================  =======  ==========  ======  ======
Figure                            ss_cold  ff_hot_low  tt_wcs  tt_bcs
================================  =======  ==========  ======  ======
clock to q (ps)                     334.3       215.6   236.6   236.6
decision instant, rising d (ps)     19.56       14.72   16.23   16.23
decision instant, falling d (ps)    48.41       34.89   39.14   39.14
supply current (uA)                 42.52       46.16   45.26   45.26
result                               pass        pass    pass    pass
================================  =======  ==========  ======  ======

3.8 Deserialiser
----------------

The deser bench runs deser with rx_deser2 in d_cosim at N1 = 2 over three
reads at the shortest gap, and compares every word. The figures are given
below.

============================================  =======  ==========  ======  ======
Figure                                        ss_cold  ff_hot_low  tt_wcs  tt_bcs
============================================  =======  ==========  ======  ======
words delivered                                     4           4       4       4
wrong words                                         0           0       0       0
missing words                                       0           0       0       0
last word of a read to the next opening (ps)    1,894       2,059   2,026   2,026
supply current (uA)                             116.3       124.8   126.1   126.1
energy (pJ/bit)                                0.0829      0.0889  0.0946  0.0946
result                                           pass        pass    pass    pass
============================================  =======  ==========  ======  ======

3.9 Data sampler
----------------

The sampler bench drives a PRBS7 pattern from the pad through dq_pad into
the preamplifier and both slicers, and measures the preamplifier's gain and
bandwidth in an AC run. dq_sampler is simulated from the extraction of its
drawn layout here and in the offset bench, because crossed/crossed.toml
includes signoff/rx.toml. The figures are given below.

===================================  =======  ==========  ======  ======
Figure                               ss_cold  ff_hot_low  tt_wcs  tt_bcs
===================================  =======  ==========  ======  ======
preamplifier gain                       1.97        2.02    2.07    2.07
preamplifier bandwidth (GHz)            1.78        2.15    1.83    2.19
preamplifier output common mode (V)    0.153       0.279   0.211   0.245
bits compared                             36          36      36      36
wrong decisions, even slicer               0           0       0       0
wrong decisions, odd slicer                0           0       0       0
preamplifier current (mA)              0.262       0.705   0.357   0.505
sampler current (mA)                    1.20        1.46    1.38    1.43
clock input capacitance (fF)           29.05       29.52   29.16   29.06
result                                  pass        pass    pass    pass
===================================  =======  ==========  ======  ======

3.10 Offset and trim
--------------------

The offset bench calibrates both slicers through cal_en, then finds the trip
points at the calibrated code, at code 0 and at both extreme codes, all
referred to the pad. The figures are given below.

==================================  =======  ==========  ======  ======
Figure                              ss_cold  ff_hot_low  tt_wcs  tt_bcs
==================================  =======  ==========  ======  ======
calibrated code, even                    -1          -1      -1      -1
calibrated code, odd                     -1          -1      -1      -1
offset at code 0, even (mV)           -1.96       -1.65   -1.25   -1.76
offset at code 0, odd (mV)            -1.94       -1.65   -1.24   -1.76
worst residual after trim (mV)         1.78        2.34    2.60    1.98
trim range, smaller direction (mV)    73.05       79.77   87.45   75.45
result                                 pass        pass    pass    pass
==================================  =======  ==========  ======  ======

The sampler and offset figures above come from a run on commit d723efa
(22 December 2026, ``make crossed CROSSED_BENCH=sampler,offset``), with the
drawn dq_sampler extracted and the slicer's widened reset and clock
inverter. The clock input capacitance doubled against the earlier schematic
run (14.4 to 15.6 fF), with the larger clock inverter and its wiring.

4. Failures and margins
=======================

Every bench but one ran to its end at every crossing. At ss_cold segments
b, c and d of stage 2 step 15.19 to 15.43 ps, each moving alone in a strobe
train, against the 15 ps of segment_fine_step and of each segment's row,
where segment a now steps 14.19 ps. Their fine range is 89 to 94% of the
coarse step there. At ff_hot_low the dcdl bench stopped on its own settle
check at segment a's last code (1.29 ps against 1 ps), so that crossing has
no delay-line figure from the present cell. Both are listed in
signoff/pending (crossed_segment_ss_cold and crossed_segment_ff_hot_low),
and the locked corners meet every stage 2 row.

On the line of 927d201 the dcdl bench gave no figure at ss_cold, because the
operating point of its first deck did not converge. The capacitor nodes of
the fine loads floated while the loads were off. With the nodes held at vss
the bench ran at ss_cold and met all three rows.

The figures nearest to a row of the specification, or to the strobe period
that stage 2 must span, are given below.

=======================================  ==========  =========  ============
Figure                                   Crossing    Value      Limit
=======================================  ==========  =========  ============
offset trim range                        ss_cold     73.1 mV    45 mV min
worst residual offset, nominal run       tt_wcs      2.60 mV    10 mV max
dcdl largest step                        ss_cold     13.3 ps    15 ps max
dcdl smallest step                       tt_wcs      0.56 ps    above 0
dcdl range                               tt_wcs      3,557 ps   700 ps min
segment largest step, in a train         ss_cold     15.4 ps    15 ps max
segment smallest step, in a train        tt_wcs      5.45 ps    above 0
four dcdl_q segments at code 0           ss_cold     1,090 ps   1,250 ps max
four dcdl_q segments at code 63          ff_hot_low  2,203 ps   1,250 ps min
=======================================  ==========  =========  ============

The strobe and clock blocks are slowest at ss_cold, where
PD1's clkbuf takes 172.9 ps, pd2 334.3 ps from clock to q, dqs_rx 212.9 ps and the
gate 493.6 ps from arm to open.

The two typical crossings differ only in benches that hold the kit's passive
devices (dq_pad, vref_ladder, dq_sampler and the bias resistor of dqs_rx).
The largest differences are in the sampler, with a preamplifier bandwidth of
1.83 GHz at tt_wcs against 2.19 GHz at tt_bcs and a current of 0.357 against
0.505 mA, and in the trim range (87.4 against 75.5 mV). pd2 and deser give
the same figures at both, and clkbuf the same delays and skews, its hold
figures following the sampler.

5. Runs not made
================

Every bench has run at every crossing, and the dcdl bench gave no figures
at ff_hot_low (section 4). The delay-line benches dcdl and dcdl_q ran on
commit 3606c0a, and dcdl_edge on e5edb84, before the segment's output
buffer. The sampler and offset benches ran on commit d723efa with the
extracted dq_sampler. The other benches but the clock buffer ran on commit
b0b2e3b, and none of their cells or decks has changed since. The clock
buffer was not rerun after the slicer's clock inverter was widened, which
loads clkbuf more. The clock buffer ran on commit
61af754, whose clkbuf and clkbuf_deser differ from the later ones in
comments only.

The 30-sample mismatch run of the offset bench was not run at any crossing.
