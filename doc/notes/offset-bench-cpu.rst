Offset bench CPU time
=====================

The offset bench (``benches/offset.sp``) costs the number of Newton
iterations times the devices evaluated in each. Its deck holds about 225 PSP
devices (the sampler with both slicers, the 64 tap switches of the ladder, two
clkbuf copies and three deserialiser flip-flops) and about 70 rhigh and rppd
resistors, and device evaluation took 89 % of the analysis time. One run is
one transient of 41 clock cycles at 800 MHz with one decision a cycle for each
slicer, so the CPU goes into the time points of those cycles and into the
number of cycles that the search needs.

The bench now takes two thirds of the iterations that it took before, with
its 30 samples, its rows, its successive approximation, its bisections and
its loads unchanged.

1. Cost before and after
------------------------

Before the change a 20 ps step ceiling bound 1,756 of the 3,927 time points
of the nominal tt run. Every corner of the pad select and clock pulse sources
is a breakpoint, after which ngspice cuts the step to a tenth and takes about
four short steps to recover, and these sources set breakpoints at eight
instants a cycle. The table below gives the ngspice statistics (``rusage``) of the
nominal tt run for each phase of the search, before (commit ea9b0fd) and
after (commit 2b12a87). A phase is counted by clock cycles of the even
slicer.

=============================  ======  ============  ==========  ============  ==========
Phase                          Cycles  Points        Points      Iterations    Iterations
                                       before        after       before        after
=============================  ======  ============  ==========  ============  ==========
Operating point, first cycle   1       137           95          444           327
Trim approximation, cal_en     7       692           470         2,432         1,800
Bisection, calibrated code     8       736           496         2,557         1,888
Bisection, code 0              8       744           502         2,579         1,876
Bisections, codes -32 and +31  18, 16  1,618         967         5,734         3,723
Whole run                      42, 40  3,927         2,530       13,746        9,614
=============================  ======  ============  ==========  ============  ==========

The mismatch samples of section 3 took 13,717 to 13,960 iterations before and
9,189 to 9,563 after, 67 % to 69 % of their own count. The CPU time of a run
carries 10 % to 20 % of scatter from the load on the machine, so seed 1 was
run four times, alternating the two benches, each run alone. The old bench
took 23.7 s and 24.5 s, the new one 15.9 s and 17.5 s (user and system time of
ngspice, kit models included). The nominal runs of ``signoff sim`` took
31.1, 24.6 and 30.3 CPU s before and 19.5, 14.9 and 16.6 CPU s after at tt,
ss and ff, on a machine that was more loaded for the first set. If the
sign-off machine scales as the seed 1 runs did, its 45 CPU s a sample become
about 31 s, and its 30-sample run about 16 CPU minutes.

2. Changes
----------

Four changes were made. Each keeps the bench's sources, loads and search
structure, and the figures they give are compared in section 3.

The table below lists them in the order in which they were applied, with
the iterations that each saved in the nominal tt run.

==================================  =============================================  =================
Change                              Reason                                         Iterations saved
==================================  =============================================  =================
Pad select as an expression         Same 120 ps trapezoid without breakpoints.     11 %
                                    Its edges lie between the sampling edges.
Step ceiling 30 ps (was 20 ps)      The ceiling set most steps. 40 ps moved the    15 %
                                    trim range at ff by 2.3 mV.
Extremes bracketed from the code 0  Eight bisections instead of nine on the same   5 %
trip point to 128 mV beyond it      0.5 mV grid, for two fewer cycles.
abstol 1e-9, vntol 1e-5             No figure moved by more than 2 uV.             3 % (5 % at ss)
==================================  =============================================  =================

The brackets of the calibrated code and of code 0 are unchanged. vref steps
down by 3 mV to 4 mV when cal_en falls and recovers over several cycles, so
the first decisions at the calibrated code are taken while it settles. A first
bracket of +/-16 mV at the calibrated code moved the ff residual by 0.7 mV.
Bisections in pad minus vref, with each level set from the offset that the
previous one gave, ended up to 0.76 mV wide at tt and with contradicting
decisions at ss, so the bisections stay in drive level with the offset
measured at each decision. An extreme bracket centred 96 mV from the
code 0 trip point put the first decision after the code change next to the
trip point, where it read about 2 mV off (tt, sample 9). The bracket that
starts at the code 0 trip point takes that decision 64 mV out.

3. Figures before and after
---------------------------

The nominal runs gave the following worst residuals and trim ranges
(schematic, ``signoff sim`` of bench offset, run folders
``build/signoff/base_CORNER`` at ea9b0fd and ``build/signoff/final_CORNER`` at
2b12a87). The reference column is the old bench with a 5 ps ceiling, reltol
1e-4 and trtol 7 (about 12,400 time points and 39,000 iterations).

======  =================  =================  ==============  ===============  ===============  ==============
Corner  Residual before    Residual after     Residual, ref.  Range before     Range after      Range, ref.
======  =================  =================  ==============  ===============  ===============  ==============
tt      0.547 mV           0.584 mV           0.576 mV        92.36 mV         91.88 mV         91.87 mV
ss      0.635 mV           0.629 mV           0.637 mV        73.24 mV         73.14 mV         73.24 mV
ff      3.224 mV           3.245 mV           2.983 mV        87.20 mV         86.99 mV         85.89 mV
======  =================  =================  ==============  ===============  ===============  ==============

Twelve mismatch samples at tt were run before and after, one ngspice at a
time, each from ``signoff``'s own deck for that sample (the header of
``signoff sim ... --samples 2``, run folder ``build/signoff/base_mc2``, with
the seed set), in run folders ``build/exp/base/sN`` and ``build/exp/final/sN``.
Every sample kept both calibrated codes. The table gives the residual of each
slicer and the trim range (schematic).

======  ===============  ===============  =================  =================  ===============  ===============
Sample  Even before      Even after       Odd before         Odd after          Range before     Range after
======  ===============  ===============  =================  =================  ===============  ===============
1       0.299 mV         0.375 mV         0.583 mV           0.674 mV           91.94 mV         91.40 mV
2       -1.967 mV        -1.958 mV        -1.490 mV          -1.481 mV          91.95 mV         91.85 mV
3       0.240 mV         0.322 mV         -2.745 mV          -2.710 mV          91.89 mV         91.84 mV
4       -1.974 mV        -2.527 mV        -1.496 mV          -1.474 mV          90.92 mV         90.80 mV
5       -1.302 mV        -1.282 mV        0.498 mV           0.596 mV           92.37 mV         91.84 mV
6       0.274 mV         0.327 mV         0.558 mV           0.623 mV           95.94 mV         95.86 mV
7       0.268 mV         0.336 mV         0.563 mV           0.644 mV           91.89 mV         91.79 mV
8       -1.528 mV        -1.695 mV        -1.455 mV          -1.222 mV          94.50 mV         94.22 mV
9       -3.697 mV        -3.671 mV        -1.248 mV          -1.222 mV          96.02 mV         94.29 mV
10      0.265 mV         0.332 mV         0.545 mV           0.624 mV           91.94 mV         91.84 mV
11      0.283 mV         0.340 mV         0.577 mV           0.644 mV           92.03 mV         91.95 mV
12      0.284 mV         0.275 mV         0.577 mV           0.566 mV           94.57 mV         94.15 mV
======  ===============  ===============  =================  =================  ===============  ===============

The worst residual of these samples is sample 9, 3.70 mV before and 3.67 mV
after. Every residual moved by 0.23 mV or less except the even slicer of
sample 4, and every trim range by 0.54 mV or less except sample 9.

4. Figures that moved
---------------------

In sample 4 the even slicer's bisection took its seventh decision about
0.3 mV from the trip point, while vref was still settling after cal_en fell.
The old bench read it low and the new one high, so the bisection ended
0.55 mV lower. The same decision flipped as well with the 30 ps ceiling and
the pulse source for the pad select, and with the expression for the pad
select at a 20 ps ceiling. The reference run read it as the old bench did
(-1.967 mV). A residual therefore
carries about one bisection cell of uncertainty in either bench, and a
comparison of two benches with different time steps can differ by 0.5 mV in
a sample whose last decisions fall this close to the trip point.

The trim range of sample 9 came out at 96.02 mV in the old bench, 94.54 mV
with the 30 ps ceiling and the old brackets and in the reference run, and
94.29 mV in the new bench, so the old figure is the outlier. Reference runs of
samples 1 and 5 gave 91.92 mV and 91.92 mV, where the new bench reads 0.51 mV
low in sample 1 and the old one 0.45 mV high in sample 5. The trim range
therefore carries about 0.5 mV of scatter from the time step in either bench.
The extreme codes are the most sensitive to the time step, because one
integrating node then carries about 130 fF more than the other and the
decision is set by a race between two unequal nodes. At ff the old bench sits
1.3 mV above its reference, the new one 1.1 mV, and with a 40 ps ceiling the
range fell 1.0 mV below it.

The calibrated codes are the figures most exposed to the time step, because a
last approximation step that falls near the trip point decides between two
codes a trim step apart. The reference run at ss agrees with the old bench on
every figure within 0.02 mV, including the odd slicer's code 0, and the new
bench keeps that code. Stopping the transient for each read without a
breakpoint (section 5) turned it into code -1 and the residual into 3.22 mV.

5. Settings measured and not taken
----------------------------------

The following settings were measured on the nominal tt run, and at ff or ss
where noted, against the old bench (13,746 iterations at tt) and were not
taken. Each read stop (``stop when time``) lands on a breakpoint, after which
the step restarts at about 2 ps, so the reads cost about eight time points a
cycle. A stop on a voltage that follows time avoids that and saves 10 % of the
iterations, but it moved a calibrated code.

==========================================  =================  ===============================================
Setting                                     Iterations at tt   Result
==========================================  =================  ===============================================
40 ps ceiling                               10,236             Trim range at ff 2.3 mV low (84.89 mV)
60 ps ceiling                               9,099              Both codes -1, code 0 trip points 0.5 mV lower
80 ps ceiling, trtol 7                      14,163             Both codes -1, residual 3.87 mV
40 ps ceiling, trtol 7                      13,476             Trim range 1.0 mV high
Clock sources without breakpoints, 30 ps    8,609              Trim range 1.0 mV high
KLU                                         unchanged          Factor time unchanged (1,308 equations)
Calibrated code +/-16 mV, code 0 +/-32 mV   two cycles fewer   Residual 0.7 mV off at ff, code 0 offsets
                                                               1.4 mV and 1.9 mV off at ss
Reads stopped on a voltage, no breakpoint   8,638              Odd code -1 at ss, residual 3.22 mV
==========================================  =================  ===============================================

About 63 of the 225 PSP devices never switch in the bench (the ladder's tap
switches) and cost as much as the others, because the kit's PSP model is
evaluated at every iteration and OSDI devices are never bypassed. They belong
to the vref_ladder cell, which sign-off substitutes into the deck, and they
stay. The third deserialiser flip-flop on q_odd never clocks in the bench and
costs about 5 % of the device time, but it is the deserialiser's load and
stays as well.
